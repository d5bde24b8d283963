Klostrip pulse: gain and peaking time

.include ../circuits/channel.spice
.include setup.inc

* Charge of half full scale through the 1 pF injection capacitor
.param qinj = {range_hi*75f + (1-range_hi)*200f}
.param vstep = {qinj/1p}

vdd      vdd 0 {vdd}
ib       vdd ibias 10u
vrange   range_hi 0 {range_hi*vdd}
vtailpin vtail 0 {vtail_frac*vdd}
vstrobe  strobe_src 0 0
rstrobe  strobe_src strobe 50
vinj     inj_src 0 pwl(0 0 200n 0 201n {vstep})
rinj     inj_src inj 50
cinj     inj in 1p
cdet     in 0 150p
cout     out 0 50p
xdut     in shp out range_hi vtail strobe ibias vdd 0 channel

.tran 0.5n 1.2u
.control
run
meas tran base avg v(shp) from=100n to=195n
meas tran top max v(shp) from=200n to=1.2u
meas tran top_at max_at v(shp) from=200n to=1.2u
let gain_mv_fc = (top - base)*1e3/(qinj*1e15)
let tpeak_ns = (top_at - 200.5n)*1e9
print base
print gain_mv_fc
print tpeak_ns
.endc
.end
