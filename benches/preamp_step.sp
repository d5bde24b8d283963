Klostrip preamp step: charge gain at pout and decay constant

.include ../circuits/channel.spice
.include setup.inc

* Charge of half full scale through the 1 pF injection capacitor, after a quiet
* start from the operating point
.param qinj = {range_hi*75f + (1-range_hi)*200f}
.param tstep = 5u
.csparam qinj = {qinj}
.csparam tstep = {tstep}

* Steady supply, bias block and the preamplifier on the strip capacitance
vdd      vdd 0 {vdd}
ib       vdd ibias 10u
vrange   range_hi 0 {range_hi*vdd}
vtrim0   trim0 0 {trim0_bit*vdd}
vtrim1   trim1 0 {trim1_bit*vdd}
vtrim2   trim2 0 {trim2_bit*vdd}
xbias    ibias vbn vbp vcas vdd 0 bias
xdut     in pout pref range_hi trim0 trim1 trim2 vbn vbp vcas vdd 0 preamp
cdet     in 0 150p
cpout    pout 0 0.3p
cpref    pref 0 0.3p

* Start near the operating point and raise gmin tenfold, as the loop bench does, because
* Newton otherwise stalls at fast_hot in the low range. The inner nodes are named both ways,
* because the extracted netlist is flat and ngspice ignores a nodeset on a missing node.
.options gmin=1e-11
.nodeset v(in)=0.73 v(xdut.replica_in)=0.73 v(xdut.pfb)=0.85 v(xdut.replica_pfb)=0.85 v(xdut.pcas)={vdd - 1.75} v(xdut.gclamp)=1.6
.nodeset v(xdut.xstage.hz)=1.68 v(xdut.xreplica.hz)=1.68 v(xdut.xstage_hz)=1.68 v(xdut.xreplica_hz)=1.68

* Charge step with a 1 ns edge
vinj     inj_src 0 pwl(0 0 {tstep} 0 {tstep+1n} {qinj/1p})
rinj     inj_src inj 50
cinj     inj in 1p

.tran 1n {tstep+1u}
.control
run

* Check the start from the operating point
* A start that missed the settled state drifts at pout, which voids the run, because
* the undefined vector op_failed is an ngspice error. The bound is the channel's 0.5 mV
* at shp over the gain of about 5 after pout.
let quiet_to = tstep - 10n
meas tran quiet_first find v(pout) at=10n
meas tran quiet_last find v(pout) at=$&quiet_to
let op_drift_mv = (quiet_last - quiet_first) * 1e3
print op_drift_mv
if abs(op_drift_mv) > 0.1
  echo "error: pout drifted after the start from the operating point"
  let op_check = op_failed
end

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
