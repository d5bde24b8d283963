Klostrip enc: equivalent noise charge, 150 pF, high range

.include ../circuits/channel.spice
.include setup.inc

* Gain per electron from a 10 fC pulse, from the same operating point as the noise
.param qtest = 10f
.csparam qtest = {qtest}

* Strip capacitance, swept by make enc_sweep
.param cstrip = 150p

vdd      vdd 0 {vdd}
ib       vdd ibias 10u
vrange   range_hi 0 {vdd}
vtailpin vtail 0 {vtail_frac*vdd}
vtrim0   trim0 0 {trim0_bit*vdd}
vtrim1   trim1 0 {trim1_bit*vdd}
vtrim2   trim2 0 {trim2_bit*vdd}
vstrobe  strobe_src 0 0
rstrobe  strobe_src strobe 50
vinj     inj_src 0 dc 0 ac 1 pwl(0 0 200n 0 201n {qtest/1p})
rinj     inj_src inj 50
cinj     inj in 1p
cdet     in 0 {cstrip}
cout     out 0 50p
xdut     in shp out range_hi trim0 trim1 trim2 vtail strobe ibias vdd 0 channel

* Start the operating point with the sampling switch on, as in track after a strobe.
* The boost capacitor's charge is not fixed at DC, so the operating point has a second
* state with the boost empty, which leaves the hold capacitor off shp and reads the gain
* high. The hints below do not always hold it, because the operating point of the whole
* channel comes from gmin stepping, so the control block below steps gmin again with
* other factors until the switch is on.
.nodeset v(xdut.xhold.gate)={vdd+0.5} v(xdut.xhold.boost_top)={vdd+0.5} v(xdut.xhold.gate_x)={vdd-0.6}
.nodeset v(xdut.xhold.boost_bot)=0.8 v(xdut.xhold.pass_g)=0.8 v(xdut.xhold.held)=0.8

.control
* Find the operating point with the sampling switch on
foreach factor 10 5 3 20 2 7 15
  option gminfactor=$factor
  op
  let switch_vgs = v(xdut.xhold.gate) - v(shp)
  if switch_vgs > 1
    break
  end
  echo "note: the sampling switch is off at gmin factor $factor, stepping again"
  destroy $curplot
end
print v(in) v(xdut.pout) v(xdut.pref) v(shp)
print switch_vgs

* Void the run if the switch is off anyway, because the figures would not be the channel's
if switch_vgs < 1
  echo "error: the sampling switch is off at every gmin factor tried"
  let op_check = switch_off
end

* Gain from the same settings, so the transient starts from the same operating point
tran 0.5n 1.2u
meas tran gate_start find v(xdut.xhold.gate) at=100n
meas tran shp_start find v(shp) at=100n
if gate_start - shp_start < 1
  echo "error: the transient started with the sampling switch off"
  let op_check = switch_off
end
meas tran base avg v(shp) from=100n to=195n
meas tran top max v(shp) from=200n to=1.2u
let volts_per_e = (top - base) / (qtest / 1.602177e-19)
let uv_per_ke = volts_per_e * 1e9
print uv_per_ke

* Integrate the output noise over the band that the shaper passes
noise v(shp) vinj dec 40 1k 1g 1
let noise_uv = onoise_total * 1e6
let enc_e = onoise_total / tran1.volts_per_e
print noise_uv
print enc_e

* Hand each device's spectrum to the post script
setplot noise1
set filetype=ascii
write noise_spectra.raw
.endc
.end
