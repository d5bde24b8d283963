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
xr_s    sp sn vss rppd w=1u l=91.6u                       ; 23.8 k, gain near 1.6 with 1/gm and gmb

* Integrate on the loads
xr_l_p outp vss vss rppd w=1u l=115.4u                     ; 30.5 k, outputs near 1.2 V to keep the next pair out of triode at full scale
xr_l_n outn vss vss rppd w=1u l=115.4u
xc_l   outp outn cap_cmim w=18.7u l=18.7u                  ; 0.53 pF across the outputs, sized for 100 ns peaking with the wells on vdd

.ends integrator
