Klostrip hold: held step against the shaper peak after 10 us

.include ../circuits/channel.spice
.include setup.inc
.include steady.inc

* A full-scale pulse in track for the first pass, then 10, 50 and 100 percent of full scale
.param qfull = {range_hi*150f + (1-range_hi)*400f}
.param vunit = {qfull/1p}
.param fs = {range_hi*0.75 + (1-range_hi)*0.8}
.param tfirst = {tquiet+9u}
.param t0 = {tfirst+6u}
.csparam fs = {fs}
.csparam tfirst = {tfirst}
.csparam t0 = {t0}

* Strobe delay after each injection, found by the first pass
.param tpk = 100n

* Strobes: first after the operating point, pedestal, repeated pedestal, then one at the
* peak of each pulse. The first also charges the boost capacitor before the first pass.
vstrobe  strobe_src 0 pwl(0 0
+  {tfirst-13.8u} 0 {tfirst-13.798u} {vdd} {tfirst-3.3u} {vdd} {tfirst-3.298u} 0
+  {t0} 0 {t0+2n} {vdd} {t0+10.5u} {vdd} {t0+10.502u} 0
+  {t0+12u} 0 {t0+12.002u} {vdd} {t0+22.5u} {vdd} {t0+22.502u} 0
+  {t0+24u+tpk} 0 {t0+24.002u+tpk} {vdd} {t0+35.5u} {vdd} {t0+35.502u} 0
+  {t0+37u+tpk} 0 {t0+37.002u+tpk} {vdd} {t0+48.5u} {vdd} {t0+48.502u} 0
+  {t0+50u+tpk} 0 {t0+50.002u+tpk} {vdd} {t0+61.5u} {vdd} {t0+61.502u} 0)
rstrobe  strobe_src strobe 50
vinj     inj_src 0 pwl(0 0 {tfirst} 0 {tfirst+1n} {vunit} {t0+24u} {vunit} {t0+24.001u} {1.1*vunit}
+                      {t0+37u} {1.1*vunit} {t0+37.001u} {1.6*vunit} {t0+50u} {1.6*vunit} {t0+50.001u} {2.6*vunit})
rinj     inj_src inj 50
cinj     inj in 1p

* Keep only what the figures read
.save v(shp) v(out) v(vdd) v(xdut.xhold.gate)

* Let the step grow to 50 ns while the channel settles or holds; the base window of 190 ns
* before a pulse still holds three points. The tighter truncation error keeps the pulses and
* strobe edges as accurate as fixed 2 ns steps. Against 20 ns the held error at tt moved by
* under 0.001 % FS (design notes, The cost of CI).
.options trtol=0.3

.control
* First pass: the peak of a full-scale pulse, in track after the first strobe
let first_to = tfirst + 1u
tran 2n $&first_to 0 50n
let quiet_to = tfirst - 10n
.include steady_check.inc
meas tran first_top_at max_at v(shp) from=$&tfirst to=$&first_to

* Take the peak time where the slope crosses zero, interpolated between the steps
let slope = deriv(v(shp))
let near = first_top_at - 20n
meas tran first_cross when slope=0 fall=1 from=$&near to=$&first_to
let delay = first_cross - tfirst - 0.5n
set delay = "$&delay"
alterparam tpk = $delay
reset

let stop = t0 + 61.6u
tran 2n $&stop 0 50n
let quiet_to = tfirst - 10n
.include steady_check.inc
let at_first = tfirst - 3.8u
let at_ped = t0 + 10u
let at_again = t0 + 22u
meas tran ped_first find v(out) at=$&at_first
meas tran ped find v(out) at=$&at_ped
meas tran ped_again find v(out) at=$&at_again
let ped_first_mv = (ped_first - ped) * 1e3
let ped_repeat_mv = (ped_again - ped) * 1e3
let tpk_ns = $delay * 1e9
print tpk_ns
print ped_first_mv
print ped_repeat_mv

* Start below zero, so that a figure never found cannot pass
let worst = -1
let pulse = 0
while pulse < 3
  let start = t0 + 24u + pulse*13u
  let from = start - 200n
  let upto = start - 10n
  let until = start + 1u
  let read = start + $delay + 10u
  meas tran base avg v(shp) from=$&from to=$&upto
  meas tran top max v(shp) from=$&start to=$&until
  meas tran held find v(out) at=$&read
  let pulse = pulse + 1
  let error_pct = abs((held - ped) - (top - base)) / fs * 100
  echo "hold_err$&pulse = $&error_pct"
  if error_pct > worst
    let worst = error_pct
  end
end
let err_pct = worst
print err_pct
.endc
.end
