* Two-level circuit for the probe generator

.subckt pair inp inn outp outn tail vss
xq_p outp inp tail vss npn13G2 Nx=2      ; sized for the test only
xq_n outn inn tail vss npn13G2 Nx=2
.ends pair

.subckt channel in shp out range_hi vtail strobe ibias vdd vss
xpair in vtail inner shp emit vss pair
xq_top vdd ibias emit vss npn13G2 Nx=1
xm1 inner strobe vss vss sg13_hv_nmos w=1u l=1u
.ends channel
