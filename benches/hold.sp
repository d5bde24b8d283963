Klostrip hold: held step against the shaper peak after 10 us

.include ../circuits/channel.spice
.include setup.inc

* A full-scale pulse for the first pass, then 10, 50 and 100 percent of full scale
.param qfull = {range_hi*150f + (1-range_hi)*400f}
.param vunit = {qfull/1p}
.param fs = {range_hi*0.75 + (1-range_hi)*0.8}
.csparam fs = {fs}

* Strobe delay after each injection, found by the first pass
.param tpk = 100n

vdd      vdd 0 {vdd}
ib       vdd ibias 10u
vrange   range_hi 0 {range_hi*vdd}
vtailpin vtail 0 {vtail_frac*vdd}

* Strobes: first, pedestal, repeated pedestal, then one at the peak of each pulse
vstrobe  strobe_src 0 pwl(0 0
+  2u 0 2.002u {vdd} 12.5u {vdd} 12.502u 0
+  14u 0 14.002u {vdd} 24.5u {vdd} 24.502u 0
+  26u 0 26.002u {vdd} 36.5u {vdd} 36.502u 0
+  {40u+tpk} 0 {40.002u+tpk} {vdd} 50.5u {vdd} 50.502u 0
+  {53u+tpk} 0 {53.002u+tpk} {vdd} 63.5u {vdd} 63.502u 0
+  {66u+tpk} 0 {66.002u+tpk} {vdd} 76.5u {vdd} 76.502u 0)
rstrobe  strobe_src strobe 50
vinj     inj_src 0 pwl(0 0 1u 0 1.001u {vunit} 40u {vunit} 40.001u {1.1*vunit}
+                      53u {1.1*vunit} 53.001u {1.6*vunit} 66u {1.6*vunit} 66.001u {2.6*vunit})
rinj     inj_src inj 50
cinj     inj in 1p
cdet     in 0 150p
cout     out 0 50p
xdut     in shp out range_hi vtail strobe ibias vdd 0 channel

.control
* First pass finds the peak of a full-scale pulse
tran 1n 1.6u
meas tran first_top_at max_at v(shp) from=1u to=1.6u
let delay = first_top_at - 1.0005u
alterparam tpk = $&delay
reset

tran 2n 77u
meas tran ped_first find v(out) at=12u
meas tran ped find v(out) at=24u
meas tran ped_again find v(out) at=36u
let ped_first_mv = (ped_first - ped) * 1e3
let ped_repeat_mv = (ped_again - ped) * 1e3
let tpk_ns = delay * 1e9
print tpk_ns
print ped_first_mv
print ped_repeat_mv

let worst = 0
let pulse = 0
while pulse < 3
  let start = 40u + pulse*13u
  let from = start - 100n
  let upto = start + 1u
  let read = start + delay + 10u
  meas tran base avg v(shp) from=$&from to=$&start
  meas tran top max v(shp) from=$&start to=$&upto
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
