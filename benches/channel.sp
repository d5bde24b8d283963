Klostrip channel: power-up to a held sample

.include ../circuits/channel.spice
.include setup.inc
.include fixture.inc

* 75 fC in the high range 12 us after the pedestal, strobe 99 ns after the charge
.param qsig = 75f
.param t0 = {tsettle}
.param tstrobe = 99n
.csparam tsettle = {tsettle}
.csparam tstrobe = {tstrobe}

* Early strobe, settling, first strobe, pedestal strobe, signal strobe. The early
* strobe comes once the chain is up but long before the replica filter has settled.
vstrobe  strobe_src 0 pwl(0 0
+  30u 0 30.002u {vdd} 33u {vdd} 33.002u 0
+  {t0-4u} 0 {t0-3.998u} {vdd} {t0-3u} {vdd} {t0-2.998u} 0
+  {t0} 0 {t0+2n} {vdd} {t0+10.5u} {vdd} {t0+10.502u} 0
+  {t0+12u+tstrobe} 0 {t0+12.002u+tstrobe} {vdd} {t0+22.5u} {vdd} {t0+22.502u} 0)
rstrobe  strobe_src strobe 50
vinj     inj_src 0 pwl(0 0 {t0+12u} 0 {t0+12.001u} {qsig/1p})
rinj     inj_src inj 50
cinj     inj in 1p

* Let the step grow to 20 ns while the channel powers up, settles or holds. The tighter
* truncation error keeps the pulse and the strobe edges as accurate as fixed 2 ns steps:
* against them the held step at tt moved by 0.1 % in a quarter of the time (design notes,
* The cost of CI).
.options trtol=0.3
.tran 2n {tsettle+22.3u} 0 20n uic
.control
run
let at_settle = tsettle - 10u
let at_ped = tsettle + 10u
let start = tsettle + 12u
let before = start - 10n
let until = start + 1u
let at_held = start + tstrobe + 10u
meas tran early_shp find v(shp) at=29.99u
meas tran early_held find v(xdut.xhold.held) at=32.9u
meas tran early_out find v(out) at=32.9u
meas tran base_settle find v(shp) at=$&at_settle
meas tran base_before find v(shp) at=$&before
meas tran ped find v(out) at=$&at_ped
meas tran held find v(out) at=$&at_held
meas tran top max v(shp) from=$&start to=$&until
let early_held_mv = (early_held - early_shp) * 1e3
let early_out_v = early_out
let drift_mv = (base_before - base_settle) * 1e3
let peak_mv = (top - base_before) * 1e3
let held_mv = (held - ped) * 1e3
print early_held_mv
print early_out_v
print drift_mv
print peak_mv
print held_mv
wrdata channel_wave.txt v(shp) v(out)
.endc
.end
