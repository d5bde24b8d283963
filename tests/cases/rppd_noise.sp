Lone rppd noise against 4kTR

.lib MODELS/cornerRES.lib res_typ
.temp 27

vsrc  top 0 dc 0 ac 1
xres  top out 0 rppd w=0.5u l=19.2u
rload out 0 1e12 noisy=0

* Twin at 1 V for its resistance
vprobe probe 0 dc 1
xtwin  probe 0 0 rppd w=0.5u l=19.2u

.control
set num_threads=1
op
print v(out)
noise v(out) vsrc lin 3 10k 30k
setplot noise1
let density = onoise_spectrum[1]
print density
setplot op1
let resistance = -1 / i(vprobe)
print resistance
.endc
.end
