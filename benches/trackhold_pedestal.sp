Klostrip track-and-hold pedestal: held value against shp at the strobe, on the baseline and at full scale

.include ../circuits/channel.spice
.include setup.inc

* Baseline and full scale of shp in the high range, which has the smaller full scale
.param base = 0.8
.param fs = 0.75
.param tfirst = 5u
.param tsecond = 11u
.csparam fs = {fs}
.csparam tfirst = {tfirst}
.csparam tsecond = {tsecond}

* Supply, bias block and the block with the channel's 50 pF on out
vdd      vdd 0 {vdd}
ib       vdd ibias 10u
xbias    ibias vbn vbp vcas vdd 0 bias
xdut     shp out strobe vbn vbp vdd 0 trackhold
cout     out 0 50p

* Drive shp as the second integrator does: its level behind the 16.8 k load, with the
* 0.1 pF of the integrator and the channel's 10 fF of wire
vshp     shp_src 0 pwl(0 {base} {tsecond-1.5u} {base} {tsecond-1.49u} {base+fs})
rshp     shp_src shp 16.8k
cshp     shp 0 0.11p

* Strobes through 50 ohm with 2 ns edges, high for hold: the first charges the boost
* capacitor after the operating point, the second samples the baseline and the third full scale.
* The full-scale sample follows one on the baseline, so out moves by full scale in late hold, as
* after a hit in the channel, and the kick of follow through the follower's gate enters its pedestal.
vstrobe  strobe_src 0 pwl(0 0 0.5u 0 0.502u {vdd} 3.5u {vdd} 3.502u 0
+  {tfirst} 0 {tfirst+2n} {vdd} {tfirst+4u} {vdd} {tfirst+4.002u} 0
+  {tsecond} 0 {tsecond+2n} {vdd} {tsecond+4u} {vdd} {tsecond+4.002u} 0)
rstrobe  strobe_src strobe 50

.save v(shp) v(strobe) v(xdut.held) v(out)

.control
* The follower recharges out through the output switch in the first 1 us of hold, and its gate
* carries that kick onto held. Keep the steps at 2 ns or less, because the held charge drifts
* with the step size. At tt the change read 0.125 % FS with 20 ns steps, 0.175 with 2 ns and
* 0.182 with 0.5 ns (signoff sim signoff/trackhold.toml trackhold --corner tt, extracted).
let stop = tsecond + 3.1u
tran 1n $&stop 0 2n

* Pedestal of each sample 3 us after its strobe, once out has settled, against shp over the
* 100 ns before the strobe
let from = tfirst - 100n
let read = tfirst + 3u
meas tran input_base avg v(shp) from=$&from to=$&tfirst
meas tran held_base find v(xdut.held) at=$&read
let from = tsecond - 100n
let read = tsecond + 3u
meas tran input_top avg v(shp) from=$&from to=$&tsecond
meas tran held_top find v(xdut.held) at=$&read

let ped_base_mv = (held_base - input_base) * 1e3
let ped_top_mv = (held_top - input_top) * 1e3
let ped_change_pct = (ped_top_mv - ped_base_mv) / (fs * 1e3) * 100
print ped_base_mv
print ped_top_mv
print ped_change_pct
.endc
.end
