Klostrip tail: residual of the two-exponential chamber current

.include ../circuits/channel.spice
.include setup.inc
.include steady.inc

* Equal charge in a 10 ns and a 1 us part, so the slow amplitude is 1 percent of the fast
.param qtail = {range_hi*75f + (1-range_hi)*200f}
.param vtstep = 0.1
.param ctail = {qtail/2/vtstep}
.csparam tquiet = {tquiet}

* One strobe after the operating point charges the boost capacitor, as the first strobe after power-up does
vstrobe  strobe_src 0 pwl(0 0 0.2u 0 0.202u {vdd} 1.2u {vdd} 1.202u 0)
rstrobe  strobe_src strobe 50

* Stepped RC network into the input
vchamber ch_src 0 pwl(0 0 {tquiet} 0 {tquiet+1n} {vtstep})
rsource  ch_src ch 50
rfast    ch fast {10n/ctail}
cfast    fast in {ctail}
rslow    ch slow {1u/ctail}
cslow    slow in {ctail}

* Keep only what the figures read
.save v(shp) v(vdd) v(xdut.xhold.gate)

* Let the step grow to 20 ns while the low range settles. The tighter truncation error
* keeps the pulse as accurate as fixed 2 ns steps.
.options trtol=0.3
.tran 2n {tquiet+4u} 0 20n
.control
run
let quiet_to = tquiet - 10n
.include steady_check.inc

let tail_start = tquiet
print tail_start
linearize v(shp)
wrdata tail_shp.txt v(shp)
.endc
.end
