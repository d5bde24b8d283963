Klostrip tail-cancellation DC gain from pout against pref to the outputs

.include ../circuits/channel.spice
.include setup.inc

* Feed the supplies, bias block, pins and preamplifier as the channel does
vdd      vdd 0 {vdd}
ib       vdd ibias 10u
vrange   range_hi 0 {range_hi*vdd}
vtrim0   trim0 0 {trim0_bit*vdd}
vtrim1   trim1 0 {trim1_bit*vdd}
vtrim2   trim2 0 {trim2_bit*vdd}
vtailpin vtail 0 {vtail_frac*vdd}
xbias    ibias vbn vbp vcas vdd 0 bias
xpre     in level_out level range_hi trim0 trim1 trim2 vbn vbp vcas vdd 0 preamp
cdet     in 0 150p
cpout    level_out 0 0.3p

* Drive the stage differentially about the preamplifier's own pref, so that its
* inputs sit where the channel holds them at every corner
vdiff    diff 0 0
epos     pout level diff 0 0.5
eneg     pref level diff 0 -0.5
xdut     pout pref vtail outp outn trim0 trim1 trim2 vbn vbp vdd 0 tailcancel

* Start near the preamplifier's operating point, as its own bench does
.options gmin=1e-11
.nodeset v(in)=0.73 v(xpre.replica_in)=0.73 v(xpre.pfb)=0.85 v(xpre.replica_pfb)=0.85 v(xpre.pcas)={vdd - 1.75} v(xpre.gclamp)=1.6
.nodeset v(xpre.xstage.hz)=1.68 v(xpre.xreplica.hz)=1.68

* Sweep 10 mV either way, well inside the stage's linear range
.dc vdiff -10m 10m 1m
.control
run
let out = v(outp) - v(outn)
meas dc out_low find out at=-10m
meas dc out_high find out at=10m
meas dc out_zero find out at=0
meas dc level_v find v(level) at=0
meas dc outp_v find v(outp) at=0
* The stage inverts, so the gain is taken from outn less outp
let gain = (out_low - out_high) / 20m
let offset_mv = out_zero * 1e3
print gain
print offset_mv
print level_v
print outp_v
.endc
.end
