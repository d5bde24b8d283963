* Klostrip track-and-hold

.subckt trackhold shp out strobe vbn vbp vdd vss

* Supply the timing logic and the boost path from a rail 7 percent below vdd
* Every gate then stays within the supply, because the edge kicks of up to 0.1 V beyond
* a rail land inside that margin. A divider of one material keeps the ratio at every corner.
xr_logic_top     vdd vdd_logic vss rhigh w=0.5u l=15u           ; 41 k
xr_logic_bottom  vdd_logic vss vss rhigh w=0.5u l=200u          ; 545 k, 6 uA at 3.6 V
xm_logic_cap     vss vdd_logic vss vss sg13_hv_nmos w=100u l=20u ng=5  ; about 10 pF, carries the boost recharge

* Scale the strobe pin to the logic rail
xr_strobe_top    strobe strobe_in vss rhigh w=0.5u l=15u         ; 41 k
xr_strobe_bottom strobe_in vss vss rhigh w=0.5u l=200u           ; 545 k

* Buffer the strobe
xm_s1n  strobe_b strobe_in vss vss sg13_hv_nmos w=1u l=0.45u
xm_s1p  strobe_b strobe_in vdd_logic vdd_logic sg13_hv_pmos w=2u l=0.45u
xm_s2n  hold strobe_b vss vss sg13_hv_nmos w=0.5u l=1u     ; slow fall, so xm_goff's channel charge drains to vss
xm_s2p  hold strobe_b vdd_logic vdd_logic sg13_hv_pmos w=4u l=0.45u

* Delay the late hold phase
xm_d1n  delay_a hold vss vss sg13_hv_nmos w=1u l=2u       ; weak pull-down sets the delay
xm_d1p  delay_a hold vdd_logic vdd_logic sg13_hv_pmos w=2u l=0.45u
xc_d1   delay_a vss cap_cmim w=10u l=10u                  ; 150 fF
xm_d2n  delay_b delay_a vss vss sg13_hv_nmos w=1u l=0.45u
xm_d2p  delay_b delay_a vdd_logic vdd_logic sg13_hv_pmos w=2u l=0.45u

* Form late hold and the track enable
xm_l1n  late_b hold late_x vss sg13_hv_nmos w=2u l=0.45u
xm_l2n  late_x delay_b vss vss sg13_hv_nmos w=2u l=0.45u
xm_l1p  late_b hold vdd_logic vdd_logic sg13_hv_pmos w=2u l=0.45u
xm_l2p  late_b delay_b vdd_logic vdd_logic sg13_hv_pmos w=2u l=0.45u
xm_l3n  late late_b vss vss sg13_hv_nmos w=2u l=0.45u      ; holds late against xm_bot's gate-drain coupling
xm_l3p  late late_b vdd_logic vdd_logic sg13_hv_pmos w=2u l=0.45u
* Take the track enable from the strobe pin itself, so that xm_pass is blocked
* before the gate is pulled down. It rises once hold has fallen, while late still
* grounds the bottom plate, so that pass_g discharges to vss and not into the floating pair.
xm_t1p  track_x strobe_in vdd_logic vdd_logic sg13_hv_pmos w=4u l=0.45u
xm_t2p  track hold track_x vdd_logic sg13_hv_pmos w=4u l=0.45u
xm_t1n  track strobe_in vss vss sg13_hv_nmos w=1u l=0.45u
xm_t2n  track hold vss vss sg13_hv_nmos w=1u l=0.45u

* Charge the boost capacitor
xc_boost  boost_top boost_bot cap_cmim w=26u l=26u        ; 1 pF, about 10 times the gate node
xm_top    boost_top gate vdd_logic boost_top sg13_hv_pmos w=2u l=1u ; also refills the top plate in track once it sags a Vt below the rail
xm_bot    boost_bot late vss vss sg13_hv_nmos w=6u l=0.45u ; holds the bottom plate while the gate first charges

* Boost the switch gate in track
xm_pass   gate pass_g boost_top boost_top sg13_hv_pmos w=2u l=0.45u
xm_pgp    pass_g track vdd_logic boost_top sg13_hv_pmos w=1u l=0.45u
xm_pgt    pass_g gate boost_top boost_top sg13_hv_pmos w=1u l=1u   ; weak, overridden by xm_pgn when track starts
xm_pgn    pass_g track boost_bot vss sg13_hv_nmos w=2u l=0.45u
xm_in     boost_bot gate shp vss sg13_hv_nmos w=2u l=0.45u

* Pull the gate down in hold
xm_gcas   gate vdd_logic gate_x vss sg13_hv_nmos w=6u l=0.45u       ; cascode keeps Vds under the rail
xm_goff   gate_x hold vss vss sg13_hv_nmos w=12u l=1u         ; long, to cut the boost leak in track

* Sample onto the hold capacitor
xm_sw     held gate shp vss sg13_hv_nmos w=4u l=0.45u         ; 0.4 k on, 0.8 ns with the hold capacitor
xc_hold   held vss cap_cmim w=36.5u l=36.5u                   ; 2 pF

* Bias the follower
* Mirror from vbn through a wide local diode, because a source on vbp leaves
* saturation at slow_cold above about 1.2 V on the hold node. vbp is unused.
xm_ref    mirror vbn vss vss sg13_hv_nmos w=2u l=2u
xm_mdio   mirror mirror vdd vdd sg13_hv_pmos w=20u l=2u ng=2   ; wide, so the source needs little Vsd at slow_cold
xm_msrc   follow mirror vdd vdd sg13_hv_pmos w=180u l=2u ng=18 ; 90 uA, 9 times the reference

* Buffer the held value
xm_fol    vss held follow follow sg13_hv_pmos w=100u l=1u ng=10  ; Vsg 0.96 V at slow_cold, gain 0.998 with the well on its source

* Connect the follower to the output in late hold
xm_out    follow late_b out vdd sg13_hv_pmos w=10u l=0.45u        ; up to 2.7 k, 0.14 us with 50 pF

.ends trackhold
