Klostrip hold: held step against the shaper peak after 10 us

.include ../circuits/channel.spice
.include setup.inc
.include fixture.inc

* A full-scale pulse in track for the first pass, then 10, 50 and 100 percent of full scale
.param qfull = {range_hi*150f + (1-range_hi)*400f}
.param vunit = {qfull/1p}
.param fs = {range_hi*0.75 + (1-range_hi)*0.8}
.param t0 = {tsettle}
.csparam fs = {fs}
.csparam tsettle = {tsettle}

* Strobe delay after each injection, found by the first pass
.param tpk = 100n

* Strobes: first, pedestal, repeated pedestal, then one at the peak of each pulse
vstrobe  strobe_src 0 pwl(0 0
+  {t0-12u} 0 {t0-11.998u} {vdd} {t0-1.5u} {vdd} {t0-1.498u} 0
+  {t0} 0 {t0+2n} {vdd} {t0+10.5u} {vdd} {t0+10.502u} 0
+  {t0+12u} 0 {t0+12.002u} {vdd} {t0+22.5u} {vdd} {t0+22.502u} 0
+  {t0+24u+tpk} 0 {t0+24.002u+tpk} {vdd} {t0+35.5u} {vdd} {t0+35.502u} 0
+  {t0+37u+tpk} 0 {t0+37.002u+tpk} {vdd} {t0+48.5u} {vdd} {t0+48.502u} 0
+  {t0+50u+tpk} 0 {t0+50.002u+tpk} {vdd} {t0+61.5u} {vdd} {t0+61.502u} 0)
rstrobe  strobe_src strobe 50
vinj     inj_src 0 pwl(0 0 {t0-16u} 0 {t0-15.999u} {vunit} {t0+24u} {vunit} {t0+24.001u} {1.1*vunit}
+                      {t0+37u} {1.1*vunit} {t0+37.001u} {1.6*vunit} {t0+50u} {1.6*vunit} {t0+50.001u} {2.6*vunit})
rinj     inj_src inj 50
cinj     inj in 1p

.control
* First pass: the peak of a full-scale pulse, in track before the first strobe
let first_from = tsettle - 16u
let first_to = tsettle - 15u
tran 2n $&first_to 0 uic
meas tran first_top_at max_at v(shp) from=$&first_from to=$&first_to
let delay = first_top_at - first_from - 0.5n
set delay = "$&delay"
alterparam tpk = $delay
reset

let stop = tsettle + 61.6u
tran 2n $&stop 0 uic
let at_first = tsettle - 2u
let at_ped = tsettle + 10u
let at_again = tsettle + 22u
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
  let start = tsettle + 24u + pulse*13u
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
