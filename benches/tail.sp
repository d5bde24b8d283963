Klostrip tail: residual of the two-exponential chamber current

.include ../circuits/channel.spice
.include setup.inc

* Equal charge in a 10 ns and a 1 us part, so the slow amplitude is 1 percent of the fast
.param qtail = {range_hi*75f + (1-range_hi)*200f}
.param vtstep = 0.1
.param ctail = {qtail/2/vtstep}

vdd      vdd 0 {vdd}
ib       vdd ibias 10u
vrange   range_hi 0 {range_hi*vdd}
vtailpin vtail 0 {vtail_frac*vdd}
vstrobe  strobe_src 0 0
rstrobe  strobe_src strobe 50

* Stepped RC network into the input
vchamber ch_src 0 pwl(0 0 1u 0 1.001u {vtstep})
rsource  ch_src ch 50
rfast    ch fast {10n/ctail}
cfast    fast in {ctail}
rslow    ch slow {1u/ctail}
cslow    slow in {ctail}

cdet     in 0 150p
cout     out 0 50p
xdut     in shp out range_hi vtail strobe ibias vdd 0 channel

.control
tran 1n 5u
let tail_start = 1u
print tail_start
wrdata tail_shp.txt v(shp)
.endc
.end
