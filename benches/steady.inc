* Klostrip bench fixture, started from the operating point

* Steady supplies, reference current and static pins
vdd      vdd 0 {vdd}
ib       vdd ibias 10u
vrange   range_hi 0 pwl(0 {vdd} 100n {range_hi*vdd})
vtailpin vtail 0 {vtail_frac*vdd}
vtrim0   trim0 0 {trim0_bit*vdd}
vtrim1   trim1 0 {trim1_bit*vdd}
vtrim2   trim2 0 {trim2_bit*vdd}

* Strip, output load and the channel
cdet     in 0 150p
cout     out 0 50p
xdut     in shp out range_hi trim0 trim1 trim2 vtail strobe ibias vdd 0 channel

* Raise gmin tenfold, as the loop bench does, because Newton otherwise stalls at fast_hot
* in the low range. Some mismatch samples still stall there, so the range pin starts high.
* With every block extracted, gmin also shrinks by 3 and not by 10 at a time, because the
* coarser steps found no operating point with ff devices at 85 C and 3.0 V.
.options gmin=1e-11 gminfactor=3

* Shunt every node by 10 pS, ten times the configuration's shunt, because some mismatch
* samples at fast_hot otherwise meet a singular matrix at an internal base of the tail
* stage's bipolars in every step towards the operating point.
.options rshunt=1e11
