* Check the start from the operating point over the 2.5 us up to quiet_to
* The operating point leaves the boost path's floating nodes at their DC levels, which
* can move shp until the first strobe has charged the boost capacitor, so the window
* starts after that strobe. A start that missed the settled state drifts at shp, and a
* switch left without its boost has less than 0.75 of vdd as gate drive (0.84 to 0.88
* with its boost, 0.69 without). Either voids the run, because the undefined vector
* op_failed is an ngspice error.
let quiet_from = quiet_to - 2.5u
meas tran quiet_first find v(shp) at=$&quiet_from
meas tran quiet_last find v(shp) at=$&quiet_to
meas tran quiet_gate find v(xdut.xhold.gate) at=$&quiet_to
meas tran quiet_vdd find v(vdd) at=$&quiet_to
let op_drift_mv = (quiet_last - quiet_first) * 1e3
let op_gate_v = quiet_gate - quiet_last
print op_drift_mv
print op_gate_v
if abs(op_drift_mv) > 0.5 | op_gate_v < 0.75 * quiet_vdd
  echo "error: shp drifted or the sampling switch lost its boost after the start from the operating point"
  let op_check = op_failed
end
