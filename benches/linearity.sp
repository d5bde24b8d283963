Klostrip linearity: six charges to full scale

.include ../circuits/channel.spice
.include setup.inc
.include steady.inc

* Full-scale charge 150 fC (high) or 400 fC (low), in steps of one sixth, 3 us apart
.param qfull = {range_hi*150f + (1-range_hi)*400f}
.param vunit = {qfull/6/1p}
.param fs = {range_hi*0.75 + (1-range_hi)*0.8}
.param t0 = {tquiet}
.csparam qfull = {qfull}
.csparam fs = {fs}
.csparam tquiet = {tquiet}

* One strobe after the operating point charges the boost capacitor, as the first strobe after power-up does
vstrobe  strobe_src 0 pwl(0 0 0.2u 0 0.202u {vdd} 1.2u {vdd} 1.202u 0)
rstrobe  strobe_src strobe 50
vinj     inj_src 0 pwl(0 0 {t0} 0 {t0+1n} {vunit} {t0+3u} {vunit} {t0+3.001u} {3*vunit}
+                      {t0+6u} {3*vunit} {t0+6.001u} {6*vunit} {t0+9u} {6*vunit} {t0+9.001u} {10*vunit}
+                      {t0+12u} {10*vunit} {t0+12.001u} {15*vunit} {t0+15u} {15*vunit} {t0+15.001u} {21*vunit})
rinj     inj_src inj 50
cinj     inj in 1p

* Keep only what the figures read
.save v(shp) v(vdd) v(xdut.xhold.gate)

* Let the step grow to 50 ns between the pulses, so that the base window of 190 ns
* before a pulse still holds three points (with 100 ns steps its measure failed at tt).
* The tighter truncation error keeps the pulses as accurate as fixed 2 ns steps. Against
* 20 ns the figure moved by up to 0.015 % FS at tt, the bench's numerical floor (design
* notes, The cost of CI).
.options trtol=0.3
.tran 2n {tquiet+16.5u} 0 50n
.control
run
let quiet_to = tquiet - 10n
.include steady_check.inc

let lin_fs = fs
print lin_fs
let step = 0
while step < 6
  let start = tquiet + step*3u
  let from = start - 200n
  let upto = start - 10n
  let until = start + 1u
  meas tran base avg v(shp) from=$&from to=$&upto
  meas tran top max v(shp) from=$&start to=$&until
  let step = step + 1
  let amplitude = top - base
  let charge_fc = qfull*1e15*step/6
  echo "lin_q$&step = $&charge_fc"
  echo "lin_a$&step = $&amplitude"
end
.endc
.end
