* Klostrip first integrator

.subckt integrator inp inn outp outn trim0 trim1 trim2 vbn vbp vdd vss

* Bias the input pair
xm_src_p sp vbp vdd vdd sg13_hv_pmos w=16u l=2u          ; 40 uA a side
xm_src_n sn vbp vdd vdd sg13_hv_pmos w=16u l=2u

* Degenerated input pair
* The wells sit on vdd, so the body effect lifts the sources by 0.2 V (slow_cold) to
* 0.5 V (fast_hot). The common level of the tail stage's outputs spreads by more than
* 0.1 V with mismatch, and a low one put the pair in triode at fast_hot.
xm_in_p outn inp sp vdd sg13_hv_pmos w=80u l=1u ng=4  ; wide, so 1/gm is a small part of the degeneration
xm_in_n outp inn sn vdd sg13_hv_pmos w=80u l=1u ng=4
xr_s    sp sn vss rppd w=1u l=17.865u b=4 ps=0.18u        ; 24.5 k (94.4 um straight), gain near 1.6 with 1/gm and gmb

* Integrate on the loads
* Each load is two series halves, so that the layout can interleave them. The halves are
* 0.045 um a stripe shorter than 57.7 um of straight stripe each would give, which pays for the
* second pair of heads and keeps each load at 30.5 k.
xr_l_p0 outp l_p_mid vss rppd w=1u l=18.345u b=2 ps=0.18u  ; 30.5 k with xr_l_p1, outputs near 1.2 V to keep the next pair out of triode at full scale
xr_l_p1 l_p_mid vss vss rppd w=1u l=18.345u b=2 ps=0.18u
xr_l_n0 outn l_n_mid vss rppd w=1u l=18.345u b=2 ps=0.18u
xr_l_n1 l_n_mid vss vss rppd w=1u l=18.345u b=2 ps=0.18u

* Trim the pole
* The segments add 0.09, 0.19 and 0.36 pF to 77 fF (0.44 pF at code 4, sized for 100 ns
* peaking of the drawn channel, whose wiring adds about 77 fF to each output here and
* slows the tail stage's outputs and shp). They step the pole by about half again the code's own,
* because the hold capacitor in the second integrator's pole does not scale.
* The gates take the pins through dividers to 0.9 of vdd: the outputs sit at ground until
* the bias arrives and dip 0.2 mV below it after the supply ramp, which put 3.6002 V
* across a gate driven by the pin at 3.6 V.
xc_l_base outp outn cap_cmim w=7u l=7u                    ; 77 fF
xc_l_seg0 outp l_s0 cap_cmim w=7.6u l=7.6u                  ; 88 fF
xc_l_seg1 outp l_s1 cap_cmim w=11.22u l=11.22u              ; 0.19 pF
xc_l_seg2 outp l_s2 cap_cmim w=15.48u l=15.48u              ; 0.36 pF
xm_l_trim0 l_s0 l_g0 outn vss sg13_hv_nmos w=2.5u l=0.45u
xm_l_trim1 l_s1 l_g1 outn vss sg13_hv_nmos w=5u l=0.45u
xm_l_trim2 l_s2 l_g2 outn vss sg13_hv_nmos w=10u l=0.45u
xr_l_g0_top trim0 l_g0 vss rhigh w=0.5u l=4.695u b=3       ; 55 k
xr_l_g0_bottom l_g0 vss vss rhigh w=0.5u l=18.78u b=7      ; 500 k
xr_l_g1_top trim1 l_g1 vss rhigh w=0.5u l=4.695u b=3
xr_l_g1_bottom l_g1 vss vss rhigh w=0.5u l=18.78u b=7
xr_l_g2_top trim2 l_g2 vss rhigh w=0.5u l=4.695u b=3
xr_l_g2_bottom l_g2 vss vss rhigh w=0.5u l=18.78u b=7

.ends integrator
