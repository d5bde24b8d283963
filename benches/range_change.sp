Klostrip range change: baseline settling and 400 fC pulses after a switch to the low range

.include ../circuits/channel.spice
.include setup.inc

* Switch from the high to the low range once the channel has settled
.param tchange = {tsettle}
.param qpulse = 400f
.csparam tchange = {tchange}
.csparam qpulse = {qpulse}

* Supply, reference current, tail pin and loads as in the fixture, with a range pin that switches
vdd      vdd 0 pwl(0 0 1u {vdd})
ib       vdd ibias 10u
vrange   range_hi 0 pwl(0 0 1u {vdd} {tchange} {vdd} {tchange+10n} 0)
vtailpin vtail 0 pwl(0 0 1u {vtail_frac*vdd})
vtrim0   trim0 0 pwl(0 0 1u {trim0_bit*vdd})
vtrim1   trim1 0 pwl(0 0 1u {trim1_bit*vdd})
vtrim2   trim2 0 pwl(0 0 1u {trim2_bit*vdd})
cdet     in 0 150p
cout     out 0 50p
xdut     in shp out range_hi trim0 trim1 trim2 vtail strobe ibias vdd 0 channel

* Track throughout, 400 fC at 20, 50 and 200 us after the switch
vstrobe  strobe_src 0 0
rstrobe  strobe_src strobe 50
vinj     inj_src 0 pwl(0 0 {tchange+20u} 0 {tchange+20.001u} {qpulse/1p}
+                      {tchange+50u} {qpulse/1p} {tchange+50.001u} {2*qpulse/1p}
+                      {tchange+200u} {2*qpulse/1p} {tchange+200.001u} {3*qpulse/1p})
rinj     inj_src inj 50
cinj     inj in 1p

.control
let stop = tchange + 203u
tran 10n $&stop 0 uic
wrdata range_change_shp.txt v(shp)
print tchange
.endc
.end
