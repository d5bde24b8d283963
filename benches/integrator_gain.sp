Klostrip first integrator: differential DC gain

.include ../circuits/channel.spice
.include setup.inc

* Supply, bias block and trim pins at the unit code
vdd      vdd 0 {vdd}
ib       vdd ibias 10u
vtrim0   trim0 0 {trim0_bit*vdd}
vtrim1   trim1 0 {trim1_bit*vdd}
vtrim2   trim2 0 {trim2_bit*vdd}
xbias    ibias vbn vbp vcas vdd 0 bias

* Inputs at the tail stage's nominal common output level, split by vdiff
.param vcommon = 0.92
vcommon  common 0 {vcommon}
vdiff    diff 0 0
einp     inp common diff 0 0.5
einn     inn common diff 0 -0.5
xdut     inp inn outp outn trim0 trim1 trim2 vbn vbp vdd 0 integrator

.control
dc vdiff -10m 10m 10m

* Take the gain over 20 mV and the levels at zero
let out = v(outp) - v(outn)
let gain = (out[2] - out[0]) / 0.02
let offset_mv = out[1] * 1e3
let out_common = (v(outp)[1] + v(outn)[1]) / 2
print gain
print offset_mv
print out_common
.endc
.end
