Klostrip pulse shapes: delta charge and chamber current at shp

.include ../circuits/channel.spice
.include setup.inc
.include fixture.inc

* Half full scale, first as a delta charge, then 6 us later as the chamber's
* two-exponential current with equal charge in its 10 ns and 1 us parts
.param qhalf = {range_hi*75f + (1-range_hi)*200f}
.param tdelta = {tsettle}
.param tchamber = {tsettle+6u}
.param vtstep = 0.1
.param ctail = {qhalf/2/vtstep}
.csparam tdelta = {tdelta}
.csparam tchamber = {tchamber}

vstrobe  strobe_src 0 0
rstrobe  strobe_src strobe 50

* Delta charge through the 1 pF injection capacitor
vinj     inj_src 0 pwl(0 0 {tdelta} 0 {tdelta+1n} {qhalf/1p})
rinj     inj_src inj 50
cinj     inj in 1p

* Stepped RC network of the tail bench
vchamber ch_src 0 pwl(0 0 {tchamber} 0 {tchamber+1n} {vtstep})
rsource  ch_src ch 50
rfast    ch fast {10n/ctail}
cfast    fast in {ctail}
rslow    ch slow {1u/ctail}
cslow    slow in {ctail}

* Save from 1 us before the delta charge, on a 1 ns grid
.control
let stop = tchamber + 5u
let keep = tdelta - 1u
tran 1n $&stop $&keep uic
let delta_start = tdelta
let chamber_start = tchamber
print delta_start
print chamber_start
linearize v(shp)
wrdata pulse_shapes_shp.txt v(shp)
.endc
.end
