Klostrip long track: a full-scale hold after 1 ms of track

.include ../circuits/channel.spice
.include setup.inc
.include fixture.inc

* First strobe, pedestal strobe, 1 ms of track, then full scale held at its peak; a second full-scale
* hold after a short track gives the reference
.param qfull = {range_hi*150f + (1-range_hi)*400f}
.param vunit = {qfull/1p}
.param fs = {range_hi*0.75 + (1-range_hi)*0.8}
.param t0 = {tsettle}
.param tlong = {tsettle+15u+1m}
.param tshort = {tlong+14u}
.csparam fs = {fs}
.csparam t0 = {t0}
.csparam tlong = {tlong}
.csparam tshort = {tshort}

* Strobe delay after each injection, found by the first pass
.param tpk = 100n

vstrobe  strobe_src 0 pwl(0 0
+  {t0-3u} 0 {t0-2.998u} {vdd} {t0-0.5u} {vdd} {t0-0.498u} 0
+  {t0+2u} 0 {t0+2.002u} {vdd} {t0+13.5u} {vdd} {t0+13.502u} 0
+  {tlong+tpk} 0 {tlong+0.002u+tpk} {vdd} {tlong+11.5u} {vdd} {tlong+11.502u} 0
+  {tshort+tpk} 0 {tshort+0.002u+tpk} {vdd} {tshort+11.5u} {vdd} {tshort+11.502u} 0)
rstrobe  strobe_src strobe 50
vinj     inj_src 0 pwl(0 0 {t0-6u} 0 {t0-5.999u} {vunit} {tlong} {vunit} {tlong+1n} {2*vunit}
+                      {tshort} {2*vunit} {tshort+1n} {3*vunit})
rinj     inj_src inj 50
cinj     inj in 1p

.control
* First pass: the peak time of a full-scale pulse in track
let first_from = t0 - 6u
let first_to = t0 - 5u
tran 5n $&first_to 0 uic
meas tran first_top_at max_at v(shp) from=$&first_from to=$&first_to
let delay = first_top_at - first_from - 0.5n
set delay = "$&delay"
alterparam tpk = $delay
reset

let stop = tshort + 11.6u
tran 20n $&stop 0 uic
let tpk_ns = $delay * 1e9
print tpk_ns

* Pedestal before the long track, and the boost across the sampling switch at its start and end
let at_ped = t0 + 13u
meas tran ped find v(out) at=$&at_ped
let boost_start = t0 + 20u
let boost_end = tlong - 10n
meas tran gate_start find v(xdut.xhold.gate) at=$&boost_start
meas tran shp_start find v(shp) at=$&boost_start
meas tran gate_end find v(xdut.xhold.gate) at=$&boost_end
meas tran shp_end find v(shp) at=$&boost_end
let boost_sag_mv = ((gate_start - shp_start) - (gate_end - shp_end)) * 1e3
print boost_sag_mv

* Held step against the shaper step, after the long and after the short track
let pulse = 0
while pulse < 2
  let start = tlong + pulse*14u
  let from = start - 200n
  let upto = start - 10n
  let until = start + 1u
  let read = start + $delay + 10u
  meas tran base avg v(shp) from=$&from to=$&upto
  meas tran top max v(shp) from=$&start to=$&until
  meas tran held find v(out) at=$&read
  let error_pct = ((held - ped) - (top - base)) / fs * 100
  if pulse = 0
    let long_err_pct = error_pct
  else
    let short_err_pct = error_pct
  end
  let pulse = pulse + 1
end
print long_err_pct
print short_err_pct
.endc
.end
