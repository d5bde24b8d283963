* Klostrip bias distribution

.subckt bias ibias vbn vbp vcas vdd vss

* NMOS reference from the bench current
xm_ref   ibias ibias vss vss sg13_hv_nmos w=4u l=4u     ; 10 uA like the 2/2 unit, four times its area for matching
xr_fn    ibias vbn vss rhigh w=0.5u l=23u b=3             ; 250 k, with xc_fn a 2.5 us filter on the shared gate line
xm_cfn   vss vbn vss vss sg13_hv_nmos w=100u l=25u ng=4 ; 10 pF gate capacitor, about 0.4 V above threshold at every corner

* PMOS reference
xm_pn    vbp_raw vbn vss vss sg13_hv_nmos w=4u l=4u     ; 10 uA, large because every vbp current and the shp baseline follow it
xm_pref  vbp_raw vbp_raw vdd vdd sg13_hv_pmos w=8.4u l=4u ; four times the unit area for matching, and 5 percent wider because the 2u units carry that much more at the same Vsg
xr_fp    vbp_raw vbp vss rhigh w=0.5u l=23u b=3           ; 250 k filter, so the 100:1 load mirrors carry no reference noise
xm_cfp   vdd vbp vdd vdd sg13_hv_pmos w=500u l=5u ng=15 ; 10 pF to vdd, so vbp follows supply steps; Vsg 1.25 V or more, l=5u keeps its channel resistance and noise on the load line small

* Cascode rail, one Vbe and one Vgs above ground
xm_pc    vcas vbp vdd vdd sg13_hv_pmos w=4u l=2u        ; 10 uA
xm_cd    vcas vcas vcas_b vss sg13_hv_nmos w=2u l=2u    ; Vgs at 10 uA
xq_cd    vcas_b vcas_b vss vss npn13G2 Nx=1             ; Vbe at 10 uA, Vce equals Vbe
xm_ccas  vss vcas vss vss sg13_hv_nmos w=144u l=12u ng=6 ; 7 pF, holds the rail against cascode gate kicks and slows its rise at power-up

.ends bias
