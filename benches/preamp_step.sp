Klostrip preamp step: charge gain at pout and decay constant

.include ../circuits/channel.spice
.include setup.inc

* Charge of half full scale through the 1 pF injection capacitor, once the
* bias lines and the replica have settled
.param qinj = {range_hi*75f + (1-range_hi)*200f}
.param tstep = {tsettle}
.csparam qinj = {qinj}
.csparam tstep = {tstep}

* Supply ramp, bias block and the preamplifier on the strip capacitance
vdd      vdd 0 pwl(0 0 1u {vdd})
ib       vdd ibias 10u
vrange   range_hi 0 pwl(0 0 1u {range_hi*vdd})
xbias    ibias vbn vbp vcas vdd 0 bias
xdut     in pout pref range_hi vbn vbp vcas vdd 0 preamp
cdet     in 0 150p
cpout    pout 0 0.3p
cpref    pref 0 0.3p

* Charge step with a 1 ns edge
vinj     inj_src 0 pwl(0 0 {tstep} 0 {tstep+1n} {qinj/1p})
rinj     inj_src inj 50
cinj     inj in 1p

.tran 1n {tstep+1u} uic
.control
run
let from = tstep - 200n
let upto = tstep - 10n
let until = tstep + 1u
meas tran base avg v(pout) from=$&from to=$&upto
meas tran base_ref avg v(pref) from=$&from to=$&upto
meas tran low min v(pout) from=$&tstep to=$&until
meas tran low_at min_at v(pout) from=$&tstep to=$&until
let step = base - low
let half = base - step/2
let tail = base - step/(2*exp(1))
meas tran t_half when v(pout)=$&half rise=1 from=$&low_at to=$&until
meas tran t_tail when v(pout)=$&tail rise=1 from=$&low_at to=$&until
let gain_mv_fc = step*1e3/(qinj*1e15)
let tau_ns = (t_tail - t_half)*1e9
let offset_mv = (base - base_ref)*1e3
print base
print offset_mv
print gain_mv_fc
print tau_ns
.endc
.end
