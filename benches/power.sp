Klostrip power: quiescent supply power after a supply ramp

.include ../circuits/channel.spice
.include setup.inc
.include fixture.inc

.csparam tsettle = {tsettle}
vstrobe  strobe_src 0 0
rstrobe  strobe_src strobe 50

.tran 10n {tsettle+10u} uic
.control
run
let from = tsettle
let upto = tsettle + 10u
meas tran supply_a avg i(vdd) from=$&from to=$&upto
let supply_v = v(vdd)[length(v(vdd)) - 1]
let supply_ma = -supply_a * 1e3
let power_mw = -supply_a * supply_v * 1e3
print supply_v
print supply_ma
print power_mw
.endc
.end
