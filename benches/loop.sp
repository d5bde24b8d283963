Klostrip loop: preamplifier and replica loop gain, full-scale pulse

.include ../circuits/channel.spice

.include setup.inc
.param charge={150f*range_hi + 400f*(1 - range_hi)}

vdd vdd 0 {vdd}
vrange range_hi 0 {range_hi*vdd}
vtrim0 trim0 0 {trim0_bit*vdd}
vtrim1 trim1 0 {trim1_bit*vdd}
vtrim2 trim2 0 {trim2_bit*vdd}

* Main loop, opened between pfb and the feedback network
.subckt loop_main pfb feedback vdd range_hi trim0 trim1 trim2
ibias vdd ibias 10u
xbias ibias vbn vbp vcas vdd 0 bias
xrange range_hi range_lo switch_supply vdd 0 preamp_range
xtrim trim0 trim1 trim2 trim0_b trim1_b trim2_b switch_supply 0 preamp_trim
xcascode_bias pcas vbn vdd 0 preamp_cascode_bias
xstage in pfb range_lo gclamp pcas vbn vbp vcas vdd 0 preamp_stage
xfeedback feedback in range_lo trim0_b trim1_b trim2_b 0 preamp_feedback
xout pfb pout pcas vbp vdd 0 preamp_follower
xreplica replica_in replica_pfb pcas vbn vbp vcas vdd 0 preamp_replica_stage
xreplica_feedback replica_pfb replica_in range_lo trim0_b trim1_b trim2_b 0 preamp_replica_feedback
xfilter replica_pfb replica_filtered vdd 0 preamp_filter
xref replica_filtered pref pcas vbp vdd 0 preamp_follower
xclamp_bias replica_pfb gclamp vbn vbp vdd 0 preamp_clamp_bias
cdetector in 0 150p
cpout pout 0 0.31p
cpref pref 0 0.31p
.ends loop_main

* Replica loop, opened the same way
.subckt loop_replica pfb feedback vdd range_hi trim0 trim1 trim2
ibias vdd ibias 10u
xbias ibias vbn vbp vcas vdd 0 bias
xrange range_hi range_lo switch_supply vdd 0 preamp_range
xtrim trim0 trim1 trim2 trim0_b trim1_b trim2_b switch_supply 0 preamp_trim
xcascode_bias pcas vbn vdd 0 preamp_cascode_bias
xreplica in pfb pcas vbn vbp vcas vdd 0 preamp_replica_stage
xreplica_feedback feedback in range_lo trim0_b trim1_b trim2_b 0 preamp_replica_feedback
xfilter pfb replica_filtered vdd 0 preamp_filter
xref replica_filtered pref pcas vbp vdd 0 preamp_follower
xclamp_bias pfb gclamp vbn vbp vdd 0 preamp_clamp_bias
cpref pref 0 0.31p
.ends loop_replica

* Inject a voltage at each break
xmain_v main_v_pfb main_v_fb vdd range_hi trim0 trim1 trim2 loop_main
vinj_main main_v_fb main_v_pfb dc 0 ac 1
xreplica_v replica_v_pfb replica_v_fb vdd range_hi trim0 trim1 trim2 loop_replica
vinj_replica replica_v_fb replica_v_pfb dc 0 ac 1

* Inject a current at each break, in copies of their own
xmain_i main_i_pfb main_i_fb vdd range_hi trim0 trim1 trim2 loop_main
vsense_main main_i_pfb main_i_fb dc 0
iinj_main 0 main_i_pfb dc 0 ac 1
xreplica_i replica_i_pfb replica_i_fb vdd range_hi trim0 trim1 trim2 loop_replica
vsense_replica replica_i_pfb replica_i_fb dc 0
iinj_replica 0 replica_i_pfb dc 0 ac 1

* Closed preamplifier for the pulse, loaded like the next stage
ibias vdd ibias 10u
xbias ibias vbn vbp vcas vdd 0 bias
xdut in pout pref range_hi trim0 trim1 trim2 vbn vbp vcas vdd 0 preamp
cdetector in 0 150p
cpout pout 0 0.3p
cpref pref 0 0.3p
cwire_pout pout 0 10f
cwire_pref pref 0 10f
icharge 0 in pwl(0 0 100n 0 101n {charge/3n} 103n {charge/3n} 104n 0)

.options reltol=1e-4 method=gear gmin=1e-11 gminfactor=3

* Start every copy of the preamplifier near its operating point and raise gmin
* tenfold, because Newton otherwise stalls on the bias block's npn13G2 at some
* corners. The bias lines get no hints: with the larger bias reference, hints on
* them stalled the operating point at fast_hot in the low range. The closed
* preamplifier's inner nodes are named both ways, because the extracted netlist is
* flat (xstage_hz) and ngspice ignores a nodeset on a node that does not exist.
* With the bias block extracted, the gmin steps also shrink by 3 and not by 10 at a
* time, because the coarser steps failed at fast_hot in the low range.
.nodeset v(in)=0.73 v(xdut.replica_in)=0.73 v(xdut.pfb)=0.85 v(xdut.replica_pfb)=0.85 v(xdut.xstage.hz)=1.68 v(xdut.xreplica.hz)=1.68 v(xdut.pcas)={vdd - 1.75} v(xdut.gclamp)=1.6
.nodeset v(xdut.xstage_hz)=1.68 v(xdut.xreplica_hz)=1.68
.nodeset v(xmain_v.in)=0.73 v(xmain_v.replica_in)=0.73 v(main_v_pfb)=0.85 v(xmain_v.replica_pfb)=0.85 v(xmain_v.xstage.hz)=1.68 v(xmain_v.xreplica.hz)=1.68 v(xmain_v.xstage.coll)=0.9 v(xmain_v.pcas)={vdd - 1.75} v(xmain_v.gclamp)=1.6
.nodeset v(xmain_i.in)=0.73 v(xmain_i.replica_in)=0.73 v(main_i_pfb)=0.85 v(xmain_i.replica_pfb)=0.85 v(xmain_i.xstage.hz)=1.68 v(xmain_i.xreplica.hz)=1.68 v(xmain_i.xstage.coll)=0.9 v(xmain_i.pcas)={vdd - 1.75} v(xmain_i.gclamp)=1.6
.nodeset v(xreplica_v.in)=0.73 v(replica_v_pfb)=0.85 v(xreplica_v.xreplica.hz)=1.68 v(xreplica_v.pcas)={vdd - 1.75}
.nodeset v(xreplica_i.in)=0.73 v(replica_i_pfb)=0.85 v(xreplica_i.xreplica.hz)=1.68 v(xreplica_i.pcas)={vdd - 1.75}


.control
set num_threads=1

* Report the operating point
echo "loop: operating point"
op
echo "in_v = $&v(in)"
echo "pout_v = $&v(pout)"
echo "pref_v = $&v(pref)"

* Combine the two injections into each loop gain
echo "loop: loop gain"
ac dec 50 100 10g
let tv_main = -v(main_v_pfb)/v(main_v_fb)
let ix_main = i(vsense_main)
let ti_main = (1 - ix_main)/ix_main
let t_main = (tv_main*ti_main - 1)/(tv_main + ti_main + 2)
let tv_replica = -v(replica_v_pfb)/v(replica_v_fb)
let ix_replica = i(vsense_replica)
let ti_replica = (1 - ix_replica)/ix_replica
let t_replica = (tv_replica*ti_replica - 1)/(tv_replica + ti_replica + 2)

* Take each margin at the last unity-gain crossing
let gain_main = db(t_main)
let phase_main = 180/pi*cph(t_main)
let gain_replica = db(t_replica)
let phase_replica = 180/pi*cph(t_replica)
meas ac fc_main when gain_main=0 fall=last
meas ac phase_at_fc_main find phase_main at=fc_main
meas ac fc_replica when gain_replica=0 fall=last
meas ac phase_at_fc_replica find phase_replica at=fc_replica
let pm_main = phase_at_fc_main - 360*floor(phase_at_fc_main/360) - 180
let pm_replica = phase_at_fc_replica - 360*floor(phase_at_fc_replica/360) - 180
let pm_min = min(pm_main, pm_replica)
let fc_main_mhz = fc_main/1e6
let fc_replica_mhz = fc_replica/1e6
echo "fc_main_mhz = $&fc_main_mhz"
echo "pm_main_deg = $&pm_main"
echo "fc_replica_mhz = $&fc_replica_mhz"
echo "pm_replica_deg = $&pm_replica"
echo "pm_deg = $&pm_min"

* Apply a full-scale charge (150 fC high range, 400 fC low range)
echo "loop: full-scale pulse"
set noinit
tran 0.1n 700n
linearize v(pout)
let drop = v(pout)[950] - v(pout)
meas tran peak max drop from=100n to=400n
meas tran late1 find drop at=200n
meas tran late2 find drop at=300n
let swing_mv = 1000*peak

* Compare the pulse with its own exponential tail, extrapolated back to the
* rising edge. A settled loop stays under the tail and a ringing one overshoots it.
* The tail is read by 300 ns, because at fast corners it has crossed the baseline by 400 ns.
let tau = 100n/ln(late1/late2)
let tail = late1*exp((200n - time)/tau)
let excess = drop - tail
meas tran excess_max max excess from=100n to=200n
let ring = max(100*excess_max/peak, 0)
let tail_ns = tau*1e9
echo "tail_ns = $&tail_ns"
echo "swing_mv = $&swing_mv"
echo "ring_pct = $&ring"
.endc

.end
