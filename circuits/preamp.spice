* Klostrip charge-sensitive preamplifier

.subckt preamp in pout pref range_hi trim0 trim1 trim2 vbn vbp vcas vdd vss

* Select the range
xrange range_hi range_lo switch_supply vdd vss preamp_range

* Invert the trim code for the switches that short Rf segments
xtrim trim0 trim1 trim2 trim0_b trim1_b trim2_b switch_supply vss preamp_trim

* Close the main loop
xcascode_bias pcas vbn vdd vss preamp_cascode_bias
xstage in pfb range_lo gclamp pcas vbn vbp vcas vdd vss preamp_stage
xfeedback pfb in range_lo trim0_b trim1_b trim2_b vss preamp_feedback
xout pfb pout pcas vbp vdd vss preamp_follower

* Build the reference from the replica loop
xreplica replica_in replica_pfb pcas vbn vbp vcas vdd vss preamp_replica_stage
xreplica_feedback replica_pfb replica_in range_lo trim0_b trim1_b trim2_b vss preamp_replica_feedback
xfilter replica_pfb replica_filtered vdd vss preamp_filter
xref replica_filtered pref pcas vbp vdd vss preamp_follower

* Set the clamp level from the replica
xclamp_bias replica_pfb gclamp vbn vbp vdd vss preamp_clamp_bias

.ends preamp


* Input stage from in to pfb
.subckt preamp_stage in pfb range_lo gclamp pcas vbn vbp vcas vdd vss

* Input fingers
xq_in1 coll in vss vss npn13G2 Nx=10        ; 125 uA a finger, near the noise optimum for 150 pF
xq_in2 coll in vss vss npn13G2 Nx=10
xq_in3 coll in vss vss npn13G2 Nx=10
xq_in4 coll in vss vss npn13G2 Nx=10
xq_in5 coll in vss vss npn13G2 Nx=10
xq_in6 coll in vss vss npn13G2 Nx=10
xq_in7 coll in vss vss npn13G2 Nx=10
xq_in8 coll in vss vss npn13G2 Nx=10

* Hold the collectors
xm_cas hz vcas coll vss sg13_hv_nmos w=384u l=1u ng=16     ; Vce 0.83 to 0.97 V, l=1u for output resistance
xc_vcas vss vcas vss vss sg13_hv_nmos w=160u l=8.2u ng=5  ; 5.4 pF at slow_cold, the cascode's Cgd would otherwise kick the shared rail by 5 percent of hz, in 32 um fingers for LU.b

* Load
xr_load vdd load_src vss rppd w=8u l=5u                    ; 0.17 V degeneration at 1 mA
xm_load load_drain vbp load_src load_src sg13_hv_pmos w=800u l=2u ng=40  ; 1 mA from the unit gate line, 2u like the unit
xm_load_cas hz pcas load_drain load_drain sg13_hv_pmos w=400u l=1u ng=20

* Set the dominant pole
xc_hz hz vss cap_cmim w=20u l=20u                          ; 0.6 pF, crossover near 32 MHz in the high range

* Add pole capacitance in the low range
xc_hz_low hz hz_low cap_cmim w=30u l=30u                   ; 1.35 pF, keeps the crossover with 2.5 times Cf
xm_hz_switch hz_low range_lo vss vss sg13_hv_nmos w=20u l=0.45u ng=2

* Drive pfb; a folded resistor gives the kit PCell's stripe length l and bends b, so that
* the model's length (b+1) l + (1.08 w + ps) b equals the straight one's
xm_follower vdd hz pfb vss sg13_hv_nmos w=192u l=0.45u ng=16  ; short and wide for a low Vgs, so the load keeps its headroom
xr_follower_sink pfb vss vss rppd w=8u l=8.77u b=7 ps=0.18u ; 4.3 k, 200 uA, no bias line for pfb to kick

* Clamp the excursion below the baseline
xm_clamp vdd gclamp pfb vss sg13_hv_nmos w=240u l=1u ng=10  ; ten fingers of the reference diode, 100 uA at 0.25 V down

.ends preamp_stage


* Feedback from pfb to in
* Rf is 0.76 + 0.06 times the trim code of its unit value. The segments sit at the pfb end,
* so the switches' nodes stay near pfb and above ground when an overload pulls in low.
* They run from the smallest at pfb to the largest beside the base, and the base is 0.5 um
* wide, because body capacitance on the node between the segments and the base delays the
* current of Rf, which shortens the decay and raises the step at pout.
.subckt preamp_feedback pfb in range_lo trim0_b trim1_b trim2_b vss

* High range
xc_fb pfb in cap_cmim w=25.8u l=25.8u                      ; 1.0 pF
xr_fb_seg0 pfb fb_a vss rppd w=1u l=10.905u b=1 ps=0.18u  ; 6 k
xr_fb_seg1 fb_a fb_b vss rppd w=1u l=22.585u b=1 ps=0.18u  ; 12 k
xr_fb_seg2 fb_b fb_c vss rppd w=1u l=30.205u b=2 ps=0.18u  ; 24 k
xr_fb_base fb_c in vss rppd w=0.5u l=29.02u b=4 ps=0.18u     ; 75.3 k, centres the decay of the unit code
xm_fb_trim0 pfb trim0_b fb_a vss sg13_hv_nmos w=4u l=0.45u  ; 0.55 k at tt, three are 3.2 percent of the low range's Rf at code 0
xm_fb_trim1 fb_a trim1_b fb_b vss sg13_hv_nmos w=4u l=0.45u
xm_fb_trim2 fb_b trim2_b fb_c vss sg13_hv_nmos w=4u l=0.45u

* Add the low range
xc_fb_low pfb fb_low cap_cmim w=31.6u l=31.6u              ; 1.5 pF
xr_fb_low_seg0 pfb fbl_a vss rppd w=1u l=7.015u b=1 ps=0.18u ; 4 k
xr_fb_low_seg1 fbl_a fbl_b vss rppd w=1u l=14.8u b=1 ps=0.18u ; 8 k
xr_fb_low_seg2 fbl_b fbl_c vss rppd w=1u l=30.37u b=1 ps=0.18u ; 16 k
xr_fb_low_base fbl_c fb_low vss rppd w=0.5u l=23.985u b=3 ps=0.18u ; 50.0 k
xm_fb_low_trim0 pfb trim0_b fbl_a vss sg13_hv_nmos w=4u l=0.45u
xm_fb_low_trim1 fbl_a trim1_b fbl_b vss sg13_hv_nmos w=4u l=0.45u
xm_fb_low_trim2 fbl_b trim2_b fbl_c vss sg13_hv_nmos w=4u l=0.45u
xm_fb_switch fb_low range_lo in vss sg13_hv_nmos w=20u l=0.45u ng=2

.ends preamp_feedback


* Replica of the input stage, one finger at an eighth of the current
.subckt preamp_replica_stage in pfb pcas vbn vbp vcas vdd vss

* Input finger and cascode
xq_in in_c in vss vss npn13G2 Nx=10
xm_cas hz vcas_filtered in_c vss sg13_hv_nmos w=48u l=1u ng=2

* Filter the cascode gate
* With xc_vcas a MOS capacitor the shared vcas rises sooner at power-up, and the replica
* then pulled the tail stage to 1.51 V of Vce at slow_cold. A 0.35 us filter holds it near 1.42 V.
xr_vcas vcas vcas_filtered vss rppd w=0.5u l=40u b=20 ps=0.18u  ; 440 k
xc_vcas vss vcas_filtered vss vss sg13_hv_nmos w=40u l=4.8u ng=2

* Load
xr_load vdd load_src vss rppd w=1u l=1.89u b=1 ps=0.18u    ; eight times the main degeneration, width offset included
xm_load load_drain vbp load_src load_src sg13_hv_pmos w=100u l=2u ng=5
xm_load_cas hz cas_gate load_drain load_drain sg13_hv_pmos w=50u l=1u ng=3

* Keep main-stage kicks on pcas out of the replica
xr_cas_gate pcas cas_gate vss rhigh w=0.5u l=18.78u b=7
xc_cas_gate vdd cas_gate vdd vdd sg13_hv_pmos w=68u l=5.3u ng=2

* Drive the replica pfb
xm_follower vdd hz pfb vss sg13_hv_nmos w=24u l=0.45u ng=2
xr_follower_sink pfb vss vss rppd w=1u l=15.39u b=7 ps=0.18u

* Compensate the loop, which has no detector
* The input sits one Vbe up, too low to invert an NMOS, so its capacitor is a PMOS to vdd
xc_in vdd in vdd vdd sg13_hv_pmos w=238u l=4.55u ng=7     ; 4.6 to 4.9 pF, feedback factor 1/23
xc_hz vss hz vss vss sg13_hv_nmos w=80u l=4.8u ng=4        ; 1.6 to 1.7 pF (20 um fingers for LU.b)

.ends preamp_replica_stage


* Replica feedback, eight times Rf, trimmed with it
* Its resistors have the main loop's widths, to keep the ratio over the process.
.subckt preamp_replica_feedback pfb in range_lo trim0_b trim1_b trim2_b vss

xr_fb_seg0 pfb fb_a vss rppd w=1u l=36.305u b=4 ps=0.18u   ; 48 k
xr_fb_seg1 fb_a fb_b vss rppd w=1u l=40.36u b=8 ps=0.18u   ; 96 k
xr_fb_seg2 fb_b fb_c vss rppd w=1u l=40.31u b=17 ps=0.18u  ; 192 k
xr_fb_base fb_c in vss rppd w=0.5u l=40.47u b=28 ps=0.18u  ; 606.4 k, puts pref level with pout at the unit code
xm_fb_trim0 pfb trim0_b fb_a vss sg13_hv_nmos w=1u l=0.45u
xm_fb_trim1 fb_a trim1_b fb_b vss sg13_hv_nmos w=1u l=0.45u
xm_fb_trim2 fb_b trim2_b fb_c vss sg13_hv_nmos w=1u l=0.45u
xc_fb pfb in cap_cmim w=12u l=12u                          ; 0.22 pF, sets the loop zero in both ranges and the crossover with xc_in

* Add the low range
xr_fb_low_seg0 pfb fbl_a vss rppd w=1u l=40.59u b=2 ps=0.18u ; 32 k
xr_fb_low_seg1 fbl_a fbl_b vss rppd w=1u l=40.425u b=5 ps=0.18u ; 64 k
xr_fb_low_seg2 fbl_b fbl_c vss rppd w=1u l=40.33u b=11 ps=0.18u ; 128 k
xr_fb_low_base fbl_c fb_low vss rppd w=0.5u l=41.13u b=18 ps=0.18u ; 403.6 k
xm_fb_low_trim0 pfb trim0_b fbl_a vss sg13_hv_nmos w=1u l=0.45u
xm_fb_low_trim1 fbl_a trim1_b fbl_b vss sg13_hv_nmos w=1u l=0.45u
xm_fb_low_trim2 fbl_b trim2_b fbl_c vss sg13_hv_nmos w=1u l=0.45u
xm_fb_switch fb_low range_lo in vss sg13_hv_nmos w=2u l=0.45u

.ends preamp_replica_feedback


* Replica filter
.subckt preamp_filter pfb filtered vdd vss
xr_filter pfb filtered vss rhigh w=0.5u l=18.78u b=7       ; 500 k
* The filtered level near 0.8 V is too low to invert an NMOS, so the capacitor is a PMOS to vdd
xc_filter vdd filtered vdd vdd sg13_hv_pmos w=170u l=7.72u ng=5 ; 5.6 pF at slow_cold, 2.9 us at tt
.ends preamp_filter


* Output follower, one for pout and one for pref
.subckt preamp_follower in out pcas vbp vdd vss
xm_follower vss in out out sg13_hv_pmos w=40u l=1u ng=4
xm_source source vbp vdd vdd sg13_hv_pmos w=20u l=2u ng=5  ; 50 uA
xm_source_cas out pcas source source sg13_hv_pmos w=20u l=1u  ; keeps pout off the shared gate line
.ends preamp_follower


* Clamp gate, one clamp-finger Vgs above a level 0.25 V below the baseline
.subckt preamp_clamp_bias replica_pfb gclamp vbn vbp vdd vss
xm_source gclamp vbp vdd vdd sg13_hv_pmos w=4u l=2u
xm_diode gclamp gclamp clamp_src vss sg13_hv_nmos w=24u l=1u  ; one clamp finger at 10 uA, in weak inversion
xr_drop replica_pfb clamp_src vss rppd w=1u l=23.05u b=3 ps=0.18u ; 25 k, 0.25 V at 10 uA
xm_sink clamp_src vbn vss vss sg13_hv_nmos w=4u l=2u ng=2
xc_gclamp vss gclamp vss vss sg13_hv_nmos w=80u l=10.5u ng=4 ; 3.5 pF, holds the gate against the clamp's Cgs (20 um fingers for LU.b)
.ends preamp_clamp_bias


* Load cascode gate
.subckt preamp_cascode_bias pcas vbn vdd vss
xr_drop vdd cas_src vss rppd w=1u l=37.49u b=6 ps=0.18u    ; 0.7 V, splits the headroom between load and cascode
xm_diode cas_src pcas pcas cas_src sg13_hv_pmos w=4u l=1u  ; the cascodes' density at 10 uA
xm_sink pcas vbn vss vss sg13_hv_nmos w=2u l=2u
xc_pcas vdd pcas vdd vdd sg13_hv_pmos w=68u l=12u ng=2
.ends preamp_cascode_bias


* Range select inverter
.subckt preamp_range range_hi range_lo range_supply vdd vss

* Scale the pin and the inverter's supply to 0.91 of vdd
* The range switches' gates then stay within the supply while an overload kicks
* their drains up to 70 mV below ground. One material keeps the ratio at every corner.
xr_in_top range_hi range_in vss rhigh w=0.5u l=4.695u b=3         ; 55 k
xr_in_bottom range_in vss vss rhigh w=0.5u l=18.78u b=7            ; 500 k
xr_supply_top vdd range_supply vss rhigh w=0.5u l=4.695u b=3
xr_supply_bottom range_supply vss vss rhigh w=0.5u l=18.78u b=7

* Invert
xm_p range_lo range_in range_supply range_supply sg13_hv_pmos w=2u l=0.45u
xm_n range_lo range_in vss vss sg13_hv_nmos w=1u l=0.45u

.ends preamp_range


* Trim code inverters
* Each pin is scaled like the range pin, and the inverters run from the range inverter's
* 0.91 of vdd. An overload kicks the switches' gates past the inverters' rails through the
* switches' channels, which from full-swing inverters gave 3.601 V gate to drain at 3.6 V.
.subckt preamp_trim trim0 trim1 trim2 trim0_b trim1_b trim2_b supply vss

* Scale the pins
xr_in0_top trim0 trim0_in vss rhigh w=0.5u l=4.695u b=3           ; 55 k
xr_in0_bottom trim0_in vss vss rhigh w=0.5u l=18.78u b=7          ; 500 k
xr_in1_top trim1 trim1_in vss rhigh w=0.5u l=4.695u b=3
xr_in1_bottom trim1_in vss vss rhigh w=0.5u l=18.78u b=7
xr_in2_top trim2 trim2_in vss rhigh w=0.5u l=4.695u b=3
xr_in2_bottom trim2_in vss vss rhigh w=0.5u l=18.78u b=7

* Invert
xm_p0 trim0_b trim0_in supply supply sg13_hv_pmos w=2u l=0.45u
xm_n0 trim0_b trim0_in vss vss sg13_hv_nmos w=1u l=0.45u
xm_p1 trim1_b trim1_in supply supply sg13_hv_pmos w=2u l=0.45u
xm_n1 trim1_b trim1_in vss vss sg13_hv_nmos w=1u l=0.45u
xm_p2 trim2_b trim2_in supply supply sg13_hv_pmos w=2u l=0.45u
xm_n2 trim2_b trim2_in vss vss sg13_hv_nmos w=1u l=0.45u

.ends preamp_trim
