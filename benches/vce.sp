Klostrip vce: largest Vce and reverse Vbe of every npn13G2, largest gate voltage of every MOS

.include ../circuits/channel.spice
.include setup.inc
.include fixture.inc

* One, two and ten times full scale, each sampled at its peak
.param qfull = {range_hi*150f + (1-range_hi)*400f}
.param vunit = {qfull/1p}
.param t0 = {tsettle}
.param tend = {tsettle+9u}
.csparam tend = {tend}

vstrobe  strobe_src 0 pwl(0 0
+  {t0+100n} 0 {t0+102n} {vdd} {t0+1.5u} {vdd} {t0+1.502u} 0
+  {t0+3.1u} 0 {t0+3.102u} {vdd} {t0+4.5u} {vdd} {t0+4.502u} 0
+  {t0+6.1u} 0 {t0+6.102u} {vdd} {t0+7.5u} {vdd} {t0+7.502u} 0)
rstrobe  strobe_src strobe 50
vinj     inj_src 0 pwl(0 0 {t0} 0 {t0+1n} {vunit} {t0+3u} {vunit} {t0+3.001u} {3*vunit}
+                      {t0+6u} {3*vunit} {t0+6.001u} {13*vunit})
rinj     inj_src inj 50
cinj     inj in 1p

* Raise gmin tenfold, as the other benches do, and allow 50 Newton iterations a time point.
* With every block extracted and the defaults, the power-up stalled at 11 us on the tail
* stage's output clamp at slow_cold in the high range (timestep too small), and the larger
* iteration limit alone did not help.
.options itl4=50 gmin=1e-11

.control
tran 5n $&tend 0 uic
.include vce_probes.inc
.endc
.end
