Klostrip linearity: six charges to full scale

.include ../circuits/channel.spice
.include setup.inc

* Full scale charge 150 fC (high) or 400 fC (low), steps of one sixth, 3 us apart
.param qfull = {range_hi*150f + (1-range_hi)*400f}
.param vunit = {qfull/6/1p}
.param fs = {range_hi*0.75 + (1-range_hi)*0.8}
.csparam qfull = {qfull}
.csparam fs = {fs}

vdd      vdd 0 {vdd}
ib       vdd ibias 10u
vrange   range_hi 0 {range_hi*vdd}
vtailpin vtail 0 {vtail_frac*vdd}
vstrobe  strobe_src 0 0
rstrobe  strobe_src strobe 50
vinj     inj_src 0 pwl(0 0 1u 0 1.001u {vunit} 4u {vunit} 4.001u {3*vunit} 7u {3*vunit} 7.001u {6*vunit}
+                      10u {6*vunit} 10.001u {10*vunit} 13u {10*vunit} 13.001u {15*vunit}
+                      16u {15*vunit} 16.001u {21*vunit})
rinj     inj_src inj 50
cinj     inj in 1p
cdet     in 0 150p
cout     out 0 50p
xdut     in shp out range_hi vtail strobe ibias vdd 0 channel

.control
tran 1n 18.5u
let lin_fs = fs
print lin_fs
let start = 1u
let step = 0
while step < 6
  let from = start + step*3u - 50n
  let upto = start + step*3u
  let until = start + step*3u + 1u
  meas tran base avg v(shp) from=$&from to=$&upto
  meas tran top max v(shp) from=$&upto to=$&until
  let step = step + 1
  let amplitude = top - base
  let charge_fc = qfull*1e15*step/6
  echo "lin_q$&step = $&charge_fc"
  echo "lin_a$&step = $&amplitude"
end
.endc
.end
