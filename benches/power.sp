Klostrip power: quiescent supply power after a supply ramp

.include ../circuits/channel.spice
.include setup.inc

vdd      vdd 0 pwl(0 0 1u {vdd})
ib       vdd ibias 10u
vrange   range_hi 0 pwl(0 0 1u {range_hi*vdd})
vtailpin vtail 0 pwl(0 0 1u {vtail_frac*vdd})
vstrobe  strobe_src 0 0
rstrobe  strobe_src strobe 50
cdet     in 0 150p
cout     out 0 50p
xdut     in shp out range_hi vtail strobe ibias vdd 0 channel

.tran 10n 50u uic
.control
run
meas tran supply_a avg i(vdd) from=40u to=50u
let supply_v = v(vdd)[length(v(vdd)) - 1]
let power_mw = -supply_a * supply_v * 1e3
print supply_v
print power_mw
.endc
.end
