Klostrip headroom of the integrators at a full-scale pulse

.include ../circuits/channel.spice
.include setup.inc
.include fixture.inc

.param qfull = {range_hi*150f + (1-range_hi)*400f}
.csparam tsettle = {tsettle}

vstrobe  strobe_src 0 0
rstrobe  strobe_src strobe 50
vinj     inj_src 0 pwl(0 0 {tsettle} 0 {tsettle+1n} {qfull/1p})
rinj     inj_src inj 50
cinj     inj in 1p

.tran 2n {tsettle+0.6u} uic
.control
* Save the signal nodes and each device's drain voltage and saturation voltage
save shp xdut.tail_p xdut.tail_n xdut.int_p xdut.int_n
save @n.xdut.xint1.xm_src_p.nsg13_hv_pmos[vds] @n.xdut.xint1.xm_src_p.nsg13_hv_pmos[vdss]
save @n.xdut.xint1.xm_src_n.nsg13_hv_pmos[vds] @n.xdut.xint1.xm_src_n.nsg13_hv_pmos[vdss]
save @n.xdut.xint1.xm_in_p.nsg13_hv_pmos[vds] @n.xdut.xint1.xm_in_p.nsg13_hv_pmos[vdss]
save @n.xdut.xint1.xm_in_n.nsg13_hv_pmos[vds] @n.xdut.xint1.xm_in_n.nsg13_hv_pmos[vdss]
save @n.xdut.xint2.xm_src_p.nsg13_hv_pmos[vds] @n.xdut.xint2.xm_src_p.nsg13_hv_pmos[vdss]
save @n.xdut.xint2.xm_src_n.nsg13_hv_pmos[vds] @n.xdut.xint2.xm_src_n.nsg13_hv_pmos[vdss]
save @n.xdut.xint2.xm_in_p.nsg13_hv_pmos[vds] @n.xdut.xint2.xm_in_p.nsg13_hv_pmos[vdss]
save @n.xdut.xint2.xm_in_n.nsg13_hv_pmos[vds] @n.xdut.xint2.xm_in_n.nsg13_hv_pmos[vdss]
save @n.xdut.xint2.xm_base.nsg13_hv_pmos[vds] @n.xdut.xint2.xm_base.nsg13_hv_pmos[vdss]
save @n.xdut.xint2.xm_mir_in.nsg13_hv_nmos[vds] @n.xdut.xint2.xm_mir_in.nsg13_hv_nmos[vdss]
save @n.xdut.xint2.xm_mir_out.nsg13_hv_nmos[vds] @n.xdut.xint2.xm_mir_out.nsg13_hv_nmos[vdss]
run

* Read the levels at rest and at the peak of shp
let from = tsettle - 200n
let upto = tsettle - 10n
let until = tsettle + 0.5u
meas tran peak_at max_at v(shp) from=$&from to=$&until
foreach node shp xdut.tail_p xdut.tail_n xdut.int_p xdut.int_n
  meas tran rest avg v($node) from=$&from to=$&upto
  meas tran at_peak find v($node) at=$&peak_at
  echo "level $node: rest $&rest V, at the peak $&at_peak V"
end

* Give each device's least margin to saturation over the pulse
let margin = @n.xdut.xint1.xm_src_p.nsg13_hv_pmos[vds] - @n.xdut.xint1.xm_src_p.nsg13_hv_pmos[vdss]
meas tran least min margin from=$&tsettle to=$&until
echo "margin xint1.xm_src_p: $&least V"
let margin = @n.xdut.xint1.xm_src_n.nsg13_hv_pmos[vds] - @n.xdut.xint1.xm_src_n.nsg13_hv_pmos[vdss]
meas tran least min margin from=$&tsettle to=$&until
echo "margin xint1.xm_src_n: $&least V"
let margin = @n.xdut.xint1.xm_in_p.nsg13_hv_pmos[vds] - @n.xdut.xint1.xm_in_p.nsg13_hv_pmos[vdss]
meas tran least min margin from=$&tsettle to=$&until
echo "margin xint1.xm_in_p: $&least V"
let margin = @n.xdut.xint1.xm_in_n.nsg13_hv_pmos[vds] - @n.xdut.xint1.xm_in_n.nsg13_hv_pmos[vdss]
meas tran least min margin from=$&tsettle to=$&until
echo "margin xint1.xm_in_n: $&least V"
let margin = @n.xdut.xint2.xm_src_p.nsg13_hv_pmos[vds] - @n.xdut.xint2.xm_src_p.nsg13_hv_pmos[vdss]
meas tran least min margin from=$&tsettle to=$&until
echo "margin xint2.xm_src_p: $&least V"
let margin = @n.xdut.xint2.xm_src_n.nsg13_hv_pmos[vds] - @n.xdut.xint2.xm_src_n.nsg13_hv_pmos[vdss]
meas tran least min margin from=$&tsettle to=$&until
echo "margin xint2.xm_src_n: $&least V"
let margin = @n.xdut.xint2.xm_in_p.nsg13_hv_pmos[vds] - @n.xdut.xint2.xm_in_p.nsg13_hv_pmos[vdss]
meas tran least min margin from=$&tsettle to=$&until
echo "margin xint2.xm_in_p: $&least V"
let margin = @n.xdut.xint2.xm_in_n.nsg13_hv_pmos[vds] - @n.xdut.xint2.xm_in_n.nsg13_hv_pmos[vdss]
meas tran least min margin from=$&tsettle to=$&until
echo "margin xint2.xm_in_n: $&least V"
let margin = @n.xdut.xint2.xm_base.nsg13_hv_pmos[vds] - @n.xdut.xint2.xm_base.nsg13_hv_pmos[vdss]
meas tran least min margin from=$&tsettle to=$&until
echo "margin xint2.xm_base: $&least V"
let margin = @n.xdut.xint2.xm_mir_in.nsg13_hv_nmos[vds] - @n.xdut.xint2.xm_mir_in.nsg13_hv_nmos[vdss]
meas tran least min margin from=$&tsettle to=$&until
echo "margin xint2.xm_mir_in: $&least V"
let margin = @n.xdut.xint2.xm_mir_out.nsg13_hv_nmos[vds] - @n.xdut.xint2.xm_mir_out.nsg13_hv_nmos[vdss]
meas tran least min margin from=$&tsettle to=$&until
echo "margin xint2.xm_mir_out: $&least V"
.endc
.end
