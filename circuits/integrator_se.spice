* Klostrip second integrator, single-ended

.subckt integrator_se inp inn shp trim0 trim1 trim2 vbn vbp vdd vss

* Bias the input pair
xm_src_p sp vbp vdd vdd sg13_hv_pmos w=64u l=4u ng=4     ; 80 uA a side, long for matching
xm_src_n sn vbp vdd vdd sg13_hv_pmos w=64u l=4u ng=4

* Degenerated input pair
* The wells sit on vdd, so the body effect lifts the sources by 0.2 V (slow_cold) to
* 0.45 V (fast_hot) and keeps the pair out of triode at the top of a pulse at shp.
xm_in_p md inp sp vdd sg13_hv_pmos w=80u l=1u ng=4       ; wide, so 1/gm is a small part of the degeneration
xm_in_n shp inn sn vdd sg13_hv_pmos w=80u l=1u ng=4
xr_s    sp sn vss rppd w=1u l=25.5u                      ; 6.74 k, sets the gain into the 16.8 k load with gmb, so the drawn channel sits near 5.0 mV/fC

* Mirror one side onto the output
xm_mir_in  md md mi vss sg13_hv_nmos w=32u l=4u ng=4     ; large, the mirror offset reaches shp directly
xm_mir_out shp md mo vss sg13_hv_nmos w=32u l=4u ng=4
xr_mir_in  mi vss vss rppd w=2u l=28.5u                  ; 3.7 k, degeneration halves the mirror noise
xr_mir_out mo vss vss rppd w=2u l=28.5u

* Set the baseline and integrate on the hold capacitor
* The track-and-hold's 2 pF hold capacitor sits on shp in track, so the load
* resistor is sized against it, and no capacitor is added because the drawn wiring
* on shp gives about 0.1 pF. The pole is not trimmed, and the first integrator's
* larger steps make up for it.
xm_base shp vbp vdd vdd sg13_hv_pmos w=19u l=2u          ; 47.5 uA into the load, 0.8 V baseline
xr_l    shp vss vss rppd w=1u l=20.655u b=2 ps=0.18u     ; 16.8 k (64.5 um straight), 35 ns with 2.1 pF

.ends integrator_se
