* Klostrip channel

.include bias.spice
.include preamp.spice
.include tailcancel.spice
.include integrator.spice
.include integrator_se.spice
.include trackhold.spice

.subckt channel in shp out range_hi trim0 trim1 trim2 vtail strobe ibias vdd vss

xbias     ibias vbn vbp vcas vdd vss bias
xpreamp   in pout pref range_hi trim0 trim1 trim2 vbn vbp vcas vdd vss preamp
xtail     pout pref vtail tail_p tail_n trim0 trim1 trim2 vbn vbp vdd vss tailcancel
xint1     tail_p tail_n int_p int_n trim0 trim1 trim2 vbn vbp vdd vss integrator
xint2     int_p int_n shp trim0 trim1 trim2 vbn vbp vdd vss integrator_se
xhold     shp out strobe vbn vbp vdd vss trackhold

* Bias lines between the blocks, 10 fF each until the array's layout draws them. The
* signal nets between the blocks carry only the blocks' own extracted wiring.
cw_vbn    vbn vss 10f
cw_vbp    vbp vss 10f
cw_vcas   vcas vss 10f

.ends channel
