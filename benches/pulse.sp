Klostrip pulse: gain and peaking time

.include ../circuits/channel.spice
.include setup.inc
.include steady.inc

* Charge of half full scale through the 1 pF injection capacitor
.param qinj = {range_hi*75f + (1-range_hi)*200f}
.csparam qinj = {qinj}
.csparam tquiet = {tquiet}

* One strobe after the operating point charges the boost capacitor, as the first strobe after power-up does
vstrobe  strobe_src 0 pwl(0 0 0.2u 0 0.202u {vdd} 1.2u {vdd} 1.202u 0)
rstrobe  strobe_src strobe 50
vinj     inj_src 0 pwl(0 0 {tquiet} 0 {tquiet+1n} {qinj/1p})
rinj     inj_src inj 50
cinj     inj in 1p

* Keep only what the figures read
.save v(shp) v(vdd) v(xdut.xhold.gate)

* Let the step grow to 20 ns while the low range settles. The tighter truncation error
* keeps the pulse as accurate as fixed 2 ns steps.
.options trtol=0.3
.tran 2n {tquiet+1.2u} 0 20n
.control
run
let quiet_to = tquiet - 10n
.include steady_check.inc

let from = tquiet - 200n
let upto = tquiet - 10n
let until = tquiet + 1.2u
meas tran base avg v(shp) from=$&from to=$&upto
meas tran top max v(shp) from=$&tquiet to=$&until
meas tran top_at max_at v(shp) from=$&tquiet to=$&until
let gain_mv_fc = (top - base)*1e3/(qinj*1e15)

* Take the peak time where the slope crosses zero, interpolated between the steps
let slope = deriv(v(shp))
let near = top_at - 20n
meas tran top_cross when slope=0 fall=1 from=$&near to=$&until
let tpeak_ns = (top_cross - tquiet - 0.5n)*1e9
print base
print gain_mv_fc
print tpeak_ns
.endc
.end
