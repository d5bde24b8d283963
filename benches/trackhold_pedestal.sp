Klostrip track-and-hold pedestal: held value against shp at the strobe, on the baseline and at full scale

.include ../circuits/channel.spice
.include setup.inc

* Baseline and full scale of shp in the high range, which has the smaller full scale
.param base = 0.8
.param fs = 0.75
.param tfirst = 13u
.param tsecond = 27u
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
vstrobe  strobe_src 0 pwl(0 0 0.5u 0 0.502u {vdd} 11u {vdd} 11.002u 0
+  {tfirst} 0 {tfirst+2n} {vdd} {tfirst+12u} {vdd} {tfirst+12.002u} 0
+  {tsecond} 0 {tsecond+2n} {vdd} {tsecond+12u} {vdd} {tsecond+12.002u} 0)
rstrobe  strobe_src strobe 50

.save v(shp) v(strobe) v(xdut.held) v(out)
.options gmin=1e-11 trtol=0.3

.control
let stop = tsecond + 11.6u
tran 2n $&stop 0 20n

* Pedestal of each sample 10 us after its strobe, where the channel reads it, against shp
* over the 100 ns before the strobe
let from = tfirst - 100n
let read = tfirst + 10u
meas tran input_base avg v(shp) from=$&from to=$&tfirst
meas tran held_base find v(xdut.held) at=$&read
let from = tsecond - 100n
let read = tsecond + 10u
meas tran input_top avg v(shp) from=$&from to=$&tsecond
meas tran held_top find v(xdut.held) at=$&read

* Droop at full scale over 10 us, from the end of the hold-start settling, which takes about 1 us
let early = tsecond + 1.5u
let late = tsecond + 11.5u
meas tran held_top_early find v(xdut.held) at=$&early
meas tran held_top_late find v(xdut.held) at=$&late

let ped_base_mv = (held_base - input_base) * 1e3
let ped_top_mv = (held_top - input_top) * 1e3
let ped_change_pct = (ped_top_mv - ped_base_mv) / (fs * 1e3) * 100
let droop_mv = (held_top_late - held_top_early) * 1e3
print ped_base_mv
print ped_top_mv
print ped_change_pct
print droop_mv
.endc
.end
