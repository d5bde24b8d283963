* Klostrip bench settings

* Defaults for runs by hand; the sign-off runner appends its own vdd and range_hi
.param vdd = 3.3
.param range_hi = 1

* Time-constant trim code, 0 to 7 for a scale of 0.76 + 0.06 times the code; 4 is the unit code
.param trim_code = 4
.param trim0_bit = {trim_code - 2*floor(trim_code/2)}
.param trim1_bit = {floor(trim_code/2) - 2*floor(trim_code/4)}
.param trim2_bit = {floor(trim_code/4)}

* Tail setting, chosen once at typical and held at every corner
.param vtail_frac = 0.45

* First signal after the supply ramp. The replica filter settles to 0.1 percent of full
* scale in about 72 us at slow_cold, so earlier signals see the baseline drift.
.param tsettle = 80u

* First signal after a start from the operating point. The operating point is taken in the
* high range, where it converges at every corner and sample, and the low range is then
* switched in at once, so its runs wait 35 us more for the replica filter.
.param tquiet = {5u + 35u*(1-range_hi)}
