* Klostrip tail cancellation

.subckt tailcancel pout pref vtail outp outn trim0 trim1 trim2 vbn vbp vdd vss

* Bias pair A from a degenerated replica
xm_rep   vga vga rep vdd sg13_hv_pmos w=4u l=2u
xr_rep   vdd rep vss rppd w=1u l=37.365u b=1 ps=0.18u       ; 20 k, 0.2 V at 10 uA
xm_repn  vga vbn vss vss sg13_hv_nmos w=2u l=2u
xm_rep_cap vdd vga vdd vdd sg13_hv_pmos w=24u l=12u ng=2   ; 1.2 to 1.3 pF in inversion, holds the gate line against kicks
xr_srca_p vdd sa_p vss rppd w=4u l=18.245u b=1 ps=0.18u     ; 2.67 k, degeneration lowers the source noise by a third
xr_srca_n vdd sa_n vss rppd w=4u l=18.245u b=1 ps=0.18u
xm_srca_p xa_p vga sa_p vdd sg13_hv_pmos w=30u l=2u ng=2   ; 75 uA, Ic 45 uA plus 30 uA folded, which covers the clamped overload
xm_srca_n xa_n vga sa_n vdd sg13_hv_pmos w=30u l=2u ng=2
xm_tla    ta vbn vss vss sg13_hv_nmos w=18u l=2u ng=2     ; 90 uA for both sides

* Pair A with its zero and pole
xq_a_p1 xa_p pout ea_p vss npn13G2 Nx=1                    ; Ic 45 uA in four devices, because Nx does not average the Vbe mismatch
xq_a_p2 xa_p pout ea_p vss npn13G2 Nx=1
xq_a_p3 xa_p pout ea_p vss npn13G2 Nx=1
xq_a_p4 xa_p pout ea_p vss npn13G2 Nx=1
xq_a_n1 xa_n pref ea_n vss npn13G2 Nx=1
xq_a_n2 xa_n pref ea_n vss npn13G2 Nx=1
xq_a_n3 xa_n pref ea_n vss npn13G2 Nx=1
xq_a_n4 xa_n pref ea_n vss npn13G2 Nx=1
xr_ea_p ea_p ta vss rppd w=4u l=26.615u b=3 ps=0.18u       ; 7.8 k a side, gA near 1/16.5 k with re, wide for matching
xr_ea_n ea_n ta vss rppd w=4u l=26.615u b=3 ps=0.18u
xr_za   ea_p za vss rppd w=2u l=32.99u b=3 ps=0.18u         ; 18 k, with the capacitors below the 60 ns pole

* Trim the zero and pole of pair A
* The capacitance is 0.64 + 0.09 times the trim code of 3.1 pF (zero at 105 ns at code 4).
* The steps are half again the code's own, because the second integrator's pole hardly
* scales and this stage's larger step keeps the gain at the ends of the code range.
xc_za_base za ea_n cap_cmim w=36.56u l=36.56u               ; 2.0 pF
xc_za_seg0 za za_s0 cap_cmim w=13.71u l=13.71u             ; 0.28 pF
xc_za_seg1 za za_s1 cap_cmim w=19.39u l=19.39u             ; 0.56 pF
xc_za_seg2 za za_s2 cap_cmim w=27.42u l=27.42u             ; 1.13 pF
xm_za_trim0 za_s0 za_g0 ea_n vss sg13_hv_nmos w=5u l=0.45u
xm_za_trim1 za_s1 za_g1 ea_n vss sg13_hv_nmos w=10u l=0.45u
xm_za_trim2 za_s2 za_g2 ea_n vss sg13_hv_nmos w=20u l=0.45u ng=2  ; gate at 0.9 of the pin

* Scale the pins for the zero's switches to 0.9 of vdd
* The emitters sit at ground until the bias arrives and dip 0.08 mV below it after the
* supply ramp, which put 3.6001 V across a gate driven by the pin at 3.6 V.
xr_za_g0_top trim0 za_g0 vss rhigh w=0.5u l=4.695u b=3     ; 55 k
xr_za_g0_bottom za_g0 vss vss rhigh w=0.5u l=18.78u b=7    ; 500 k
xr_za_g1_top trim1 za_g1 vss rhigh w=0.5u l=4.695u b=3
xr_za_g1_bottom za_g1 vss vss rhigh w=0.5u l=18.78u b=7
xr_za_g2_top trim2 za_g2 vss rhigh w=0.5u l=4.695u b=3
xr_za_g2_bottom za_g2 vss vss rhigh w=0.5u l=18.78u b=7

* Derive the cascode rail from the emitters
xr_rail_p ea_p rail vss rhigh w=0.5u l=22.49u b=3          ; 300 k, light load on the emitter network
xr_rail_n ea_n rail vss rhigh w=0.5u l=22.49u b=3

* Fold pair A into the output loads
xm_csa_p outp rail xa_p xa_p sg13_hv_pmos w=40u l=1u ng=2  ; wide, so Vce is near one Vsg at low overdrive
xm_csa_n outn rail xa_n xa_n sg13_hv_pmos w=40u l=1u ng=2

* Spill the fold current at start-up
* These share the cascode gate, so they conduct only once an output rises past
* the point where its cascode leaves saturation. That happens only while pair A
* carries less than its fold sources deliver, before pout and pref are up.
xm_spill_p vss rail outp outp sg13_hv_pmos w=10u l=1u ng=1 ; holds outp near 1.1 V with the emitters at ground, small to keep its junction off the output pole
xm_spill_n vss rail outn outn sg13_hv_pmos w=10u l=1u ng=1

* Filter the inputs of pair B
xr_lb_p pout bb_p vss rppd w=1u l=37.145u b=19 ps=0.18u    ; 200 k, its noise adds under 1 percent to the ENC
xr_lb_n pref bb_n vss rppd w=1u l=37.145u b=19 ps=0.18u

* Trim the filter of pair B
* The capacitance is 0.76 + 0.06 times the trim code of 1.27 pF across, 505 ns for the
* difference at code 4. The switches sit near pout, 2.0 V at slow_cold, where a 3.0 V gate
* leaves them in moderate inversion, so they are wide enough to stay under 0.2 ns with
* their segments.
xc_lb_base bb_p bb_n cap_cmim w=24.3u l=24.3u             ; 0.89 pF, less half the drawn filter nodes' 140 fF to ground
xc_lb_seg0 bb_p lb_s0 cap_cmim w=7.1u l=7.1u                ; 76 fF
xc_lb_seg1 bb_p lb_s1 cap_cmim w=10.04u l=10.04u            ; 0.15 pF
xc_lb_seg2 bb_p lb_s2 cap_cmim w=14.2u l=14.2u              ; 0.3 pF
xm_lb_trim0 lb_s0 trim0 bb_n vss sg13_hv_nmos w=5u l=0.45u
xm_lb_trim1 lb_s1 trim1 bb_n vss sg13_hv_nmos w=10u l=0.45u
xm_lb_trim2 lb_s2 trim2 bb_n vss sg13_hv_nmos w=20u l=0.45u ng=2

* Bias pair B from the replica of pair A
* The sources share pair A's gate line, so the weight diodes get their fold
* current as soon as pair A's sources conduct. On vbp they started only once
* vbp had settled, which left the weight pair's emitter at ground at power-up.
xr_srcb_p vdd sb_p vss rppd w=4u l=26.115u b=3 ps=0.18u     ; 7.7 k, 0.2 V like the replica, wide for matching
xr_srcb_n vdd sb_n vss rppd w=4u l=26.115u b=3 ps=0.18u
xm_srcb_p xb_p vga sb_p vdd sg13_hv_pmos w=10.4u l=2u      ; 26 uA, Ic 20 uA plus 6 uA folded
xm_srcb_n xb_n vga sb_n vdd sg13_hv_pmos w=10.4u l=2u
xm_tlb    tb vbn vss vss sg13_hv_nmos w=8u l=2u             ; 40 uA

* Pair B
xq_b_p1 xb_p bb_p eb_p vss npn13G2 Nx=1                    ; Ic 20 uA in four devices, because only 6 uA of it reaches the weight diodes
xq_b_p2 xb_p bb_p eb_p vss npn13G2 Nx=1
xq_b_p3 xb_p bb_p eb_p vss npn13G2 Nx=1
xq_b_p4 xb_p bb_p eb_p vss npn13G2 Nx=1
xq_b_n1 xb_n bb_n eb_n vss npn13G2 Nx=1
xq_b_n2 xb_n bb_n eb_n vss npn13G2 Nx=1
xq_b_n3 xb_n bb_n eb_n vss npn13G2 Nx=1
xq_b_n4 xb_n bb_n eb_n vss npn13G2 Nx=1
xr_eb_p eb_p tb vss rppd w=4u l=25.265u b=3 ps=0.18u       ; 7.45 k a side, gB twice the weighted share, wide for matching
xr_eb_n eb_n tb vss rppd w=4u l=25.265u b=3 ps=0.18u

* Derive pair B's cascode rail from its own emitters
* Pair B's inputs are filtered, so its emitters do not follow the difference of
* pout and pref at power-up, and a rail taken from pair A would lift its collectors.
xr_railb_p eb_p railb vss rhigh w=0.5u l=22.53u b=7       ; 600 k, loads the emitters by about 1 percent
xr_railb_n eb_n railb vss rhigh w=0.5u l=22.53u b=7

* Fold pair B into the weight diodes
xm_csb_p db_p railb xb_p xb_p sg13_hv_pmos w=8u l=1u
xm_csb_n db_n railb xb_n xb_n sg13_hv_pmos w=8u l=1u
* Spill pair B's fold current while its emitters are still at ground. Pair B's
* sources start with pair A's, but its bases wait for pout and pref, so its whole
* source current would lift the weight diodes and pair B's collectors.
xm_spill_dp vss railb db_p db_p sg13_hv_pmos w=10u l=1u ng=1  ; off once railb is up, db sits below it
xm_spill_dn vss railb db_n db_n sg13_hv_pmos w=10u l=1u ng=1

xq_d_p1 db_p db_p ed vss npn13G2 Nx=1                      ; eight devices each, because their Vbe mismatch sets the output offset
xq_d_p2 db_p db_p ed vss npn13G2 Nx=1
xq_d_p3 db_p db_p ed vss npn13G2 Nx=1
xq_d_p4 db_p db_p ed vss npn13G2 Nx=1
xq_d_p5 db_p db_p ed vss npn13G2 Nx=1
xq_d_p6 db_p db_p ed vss npn13G2 Nx=1
xq_d_p7 db_p db_p ed vss npn13G2 Nx=1
xq_d_p8 db_p db_p ed vss npn13G2 Nx=1
xq_d_n1 db_n db_n ed vss npn13G2 Nx=1
xq_d_n2 db_n db_n ed vss npn13G2 Nx=1
xq_d_n3 db_n db_n ed vss npn13G2 Nx=1
xq_d_n4 db_n db_n ed vss npn13G2 Nx=1
xq_d_n5 db_n db_n ed vss npn13G2 Nx=1
xq_d_n6 db_n db_n ed vss npn13G2 Nx=1
xq_d_n7 db_n db_n ed vss npn13G2 Nx=1
xq_d_n8 db_n db_n ed vss npn13G2 Nx=1
xr_ed  ed vss vss rppd w=1u l=29.49u b=2 ps=0.18u          ; 24 k, lifts the weight pair off ground

* Subtract weighted pair B at the outputs
xq_w_p1 outp db_p ew vss npn13G2 Nx=1                      ; eight like the diodes
xq_w_p2 outp db_p ew vss npn13G2 Nx=1
xq_w_p3 outp db_p ew vss npn13G2 Nx=1
xq_w_p4 outp db_p ew vss npn13G2 Nx=1
xq_w_p5 outp db_p ew vss npn13G2 Nx=1
xq_w_p6 outp db_p ew vss npn13G2 Nx=1
xq_w_p7 outp db_p ew vss npn13G2 Nx=1
xq_w_p8 outp db_p ew vss npn13G2 Nx=1
xq_w_n1 outn db_n ew vss npn13G2 Nx=1
xq_w_n2 outn db_n ew vss npn13G2 Nx=1
xq_w_n3 outn db_n ew vss npn13G2 Nx=1
xq_w_n4 outn db_n ew vss npn13G2 Nx=1
xq_w_n5 outn db_n ew vss npn13G2 Nx=1
xq_w_n6 outn db_n ew vss npn13G2 Nx=1
xq_w_n7 outn db_n ew vss npn13G2 Nx=1
xq_w_n8 outn db_n ew vss npn13G2 Nx=1
xm_ws  ew wd vss vss sg13_hv_nmos w=4u l=2u

* Hold the outputs near the weight bases
* Pair B's fold current reaches the weight diodes last at start-up, so ew sits at
* ground while the preamplifier settles and pout and pref can differ by 0.7 V.
* Each output is held within one Vsg of its own weight base, and the current
* goes into the opposite diode, because into its own base it would raise its
* own threshold. It biases the weight pair and lifts ew off ground.
xm_hold_p db_n db_p outp outp sg13_hv_pmos w=10u l=1u ng=1   ; under 0.1 uA at the peak of a tenfold overload, small to keep its junction off the output pole
xm_hold_n db_p db_n outn outn sg13_hv_pmos w=10u l=1u ng=1

* Clamp the output difference
* Diode-connected pairs between the outputs conduct only when the outputs are
* about one Vbe apart, which pulses and a tenfold overload never reach (about
* 0.35 V), but pout and pref do at power-up.
xq_clamp_p outp outp outn vss npn13G2 Nx=1
xq_clamp_n outn outn outp vss npn13G2 Nx=1

* Set the weight from vtail
xr_ref_t vdd vref vss rhigh w=0.5u l=22.53u b=7            ; 600 k over 400 k, vref is 0.4 vdd
xr_ref_b vref vss vss rhigh w=0.5u l=19.935u b=5
xm_sts_p st_p vbp vdd vdd sg13_hv_pmos w=2.4u l=2u         ; 6 uA, weight 0.5 with vtail at vref
xm_sts_n st_n vbp vdd vdd sg13_hv_pmos w=2.4u l=2u
xr_st    st_p st_n vss rhigh w=0.5u l=14.99u b=3            ; 200 k, about 0.36 of weight per volt
xm_st_p  vss vtail st_p st_p sg13_hv_pmos w=4u l=1u
xm_st_n  wd vref st_n st_n sg13_hv_pmos w=4u l=1u
xm_wd    wd wd vss vss sg13_hv_nmos w=4u l=2u

* Load the outputs
xr_l_p outp vl vss rppd w=2u l=31.49u b=3 ps=0.18u         ; 17.3 k, stage gain near 1.1, low enough that overload keeps Vce of xq_w under 1.5 V
xr_l_n outn vl vss rppd w=2u l=31.49u b=3 ps=0.18u
xr_cm  vl vss vss rppd w=1u l=19.465u b=1 ps=0.18u          ; 10.6 k, puts the outputs near 1.05 V

.ends tailcancel
