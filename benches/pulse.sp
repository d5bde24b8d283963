Klostrip pulse: gain and peaking time

.include ../circuits/channel.spice
.include setup.inc
.include fixture.inc

* Charge of half full scale through the 1 pF injection capacitor
.param qinj = {range_hi*75f + (1-range_hi)*200f}
.csparam qinj = {qinj}
.csparam tsettle = {tsettle}

vstrobe  strobe_src 0 0
rstrobe  strobe_src strobe 50
vinj     inj_src 0 pwl(0 0 {tsettle} 0 {tsettle+1n} {qinj/1p})
rinj     inj_src inj 50
cinj     inj in 1p

.tran 2n {tsettle+1.2u} uic
.control
run
let from = tsettle - 200n
let upto = tsettle - 10n
let until = tsettle + 1.2u
meas tran base avg v(shp) from=$&from to=$&upto
meas tran top max v(shp) from=$&tsettle to=$&until
meas tran top_at max_at v(shp) from=$&tsettle to=$&until
let gain_mv_fc = (top - base)*1e3/(qinj*1e15)
let tpeak_ns = (top_at - tsettle - 0.5n)*1e9
print base
print gain_mv_fc
print tpeak_ns
.endc
.end
