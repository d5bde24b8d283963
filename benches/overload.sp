Klostrip overload: 75 fC hits at 2, 5 and 20 us after a 1.5 pC hit in the high range

.include ../circuits/channel.spice
.include setup.inc
.include fixture.inc

* Reference hit, then the overload and the three hits after it
.param t0 = {tsettle}
.param tover = {tsettle+10u}
.param qhit = 75f
.param qover = 1.5p
.csparam t0 = {t0}
.csparam tover = {tover}

vstrobe  strobe_src 0 0
rstrobe  strobe_src strobe 50
vinj     inj_src 0 pwl(0 0 {t0} 0 {t0+1n} {qhit/1p}
+                      {tover} {qhit/1p} {tover+1n} {(qhit+qover)/1p}
+                      {tover+2u} {(qhit+qover)/1p} {tover+2.001u} {(2*qhit+qover)/1p}
+                      {tover+5u} {(2*qhit+qover)/1p} {tover+5.001u} {(3*qhit+qover)/1p}
+                      {tover+20u} {(3*qhit+qover)/1p} {tover+20.001u} {(4*qhit+qover)/1p})
rinj     inj_src inj 50
cinj     inj in 1p

.control
let stop = tover + 23u
tran 5n $&stop 0 uic
wrdata overload_shp.txt v(shp)
print t0
print tover
.endc
.end
