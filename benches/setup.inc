* Klostrip bench settings

* Defaults for runs by hand; the sign-off runner appends its own vdd and range_hi
.param vdd = 3.3
.param range_hi = 1

* Tail setting, chosen once at typical and held at every corner
.param vtail_frac = 0.45

* First signal after the supply ramp, once the replica filter has settled
.param tsettle = 50u
