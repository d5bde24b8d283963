Klostrip second integrator: shp baseline with its inputs tied

.include ../circuits/channel.spice
.include setup.inc

* Supply, bias block and trim pins at the unit code
vdd      vdd 0 {vdd}
ib       vdd ibias 10u
vtrim0   trim0 0 {trim0_bit*vdd}
vtrim1   trim1 0 {trim1_bit*vdd}
vtrim2   trim2 0 {trim2_bit*vdd}
xbias    ibias vbn vbp vcas vdd 0 bias

* Both inputs at the first integrator's output level, and the hold capacitor on shp
.param vlevel = 1.2
vlevel   level 0 {vlevel}
xdut     level level shp trim0 trim1 trim2 vbn vbp vdd 0 integrator_se
chold    shp 0 2p

.control
op
let base = v(shp)
print base
.endc
.end
