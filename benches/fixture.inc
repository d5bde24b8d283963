* Klostrip bench fixture

* Supply ramp, reference current and static pins
vdd      vdd 0 pwl(0 0 1u {vdd})
ib       vdd ibias 10u
vrange   range_hi 0 pwl(0 0 1u {range_hi*vdd})
vtailpin vtail 0 pwl(0 0 1u {vtail_frac*vdd})
vtrim0   trim0 0 pwl(0 0 1u {trim0_bit*vdd})
vtrim1   trim1 0 pwl(0 0 1u {trim1_bit*vdd})
vtrim2   trim2 0 pwl(0 0 1u {trim2_bit*vdd})

* Strip, output load and the channel
cdet     in 0 150p
cout     out 0 50p
xdut     in shp out range_hi trim0 trim1 trim2 vtail strobe ibias vdd 0 channel
