Klostrip channel: power-up to a held sample

.include ../circuits/channel.spice
.include setup.inc

* 75 fC in the high range, strobe 99 ns after the charge
.param qsig = 75f
.param tstrobe = 99n

vdd      vdd 0 pwl(0 0 1u {vdd})
ib       vdd ibias 10u
vrange   range_hi 0 pwl(0 0 1u {vdd})
vtailpin vtail 0 pwl(0 0 1u {vtail_frac*vdd})

* Early strobe, settling, first strobe, pedestal strobe, signal strobe
vstrobe  strobe_src 0 pwl(0 0
+  5u 0 5.002u {vdd} 6u {vdd} 6.002u 0
+  62u 0 62.002u {vdd} 63u {vdd} 63.002u 0
+  66u 0 66.002u {vdd} 76.5u {vdd} 76.502u 0
+  {80u+tstrobe} 0 {80.002u+tstrobe} {vdd} 92u {vdd} 92.002u 0)
rstrobe  strobe_src strobe 50
vinj     inj_src 0 pwl(0 0 80u 0 80.001u {qsig/1p})
rinj     inj_src inj 50
cinj     inj in 1p
cdet     in 0 150p
cout     out 0 50p
xdut     in shp out range_hi vtail strobe ibias vdd 0 channel

.tran 5n 92u uic
.control
run
meas tran early find v(out) at=5.9u
meas tran early_shp find v(shp) at=4.9u
meas tran base_settle find v(shp) at=60u
meas tran base_before find v(shp) at=79.9u
meas tran ped find v(out) at=76u
meas tran held find v(out) at=90.1u
meas tran top max v(shp) from=80u to=81u
let early_mv = (early - early_shp) * 1e3
let drift_mv = (base_before - base_settle) * 1e3
let peak_mv = (top - base_before) * 1e3
let held_mv = (held - ped) * 1e3
print early_mv
print drift_mv
print peak_mv
print held_mv
wrdata channel_wave.txt v(shp) v(out)
.endc
.end
