Klostrip bias currents: unit mirror currents and the cascode rail

.include ../circuits/channel.spice
.include setup.inc

* Bench current and the bias block
vdd      vdd 0 {vdd}
ib       vdd ibias 10u
xbias    ibias vbn vbp vcas vdd 0 bias

* Unit mirrors as the blocks draw them, drains at a typical 1 V from their rail
xm_unit_n  sink_n vbn 0 0 sg13_hv_nmos w=2u l=2u
xm_unit_p  source_p vbp vdd vdd sg13_hv_pmos w=4u l=2u
vsink    sink_n 0 1.0
vsource  source_p 0 {vdd - 1.0}

.op
.control
run
let unit_n_ua = -i(vsink) * 1e6
let unit_p_ua = i(vsource) * 1e6
let vcas_v = v(vcas)
print unit_n_ua
print unit_p_ua
print vcas_v
.endc
.end
