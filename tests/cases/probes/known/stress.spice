* Stress probe case with known answers

.subckt channel in shp out range_hi vtail strobe ibias vdd vss
xq_a vdd in shp vss npn13G2 Nx=1
xq_b vdd out strobe vss npn13G2 Nx=1
xm_a vtail range_hi ibias vss sg13_hv_nmos w=1u l=1u
.ends channel
