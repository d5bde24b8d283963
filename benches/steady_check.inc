* Check the start from the operating point, up to quiet_to
* A start that missed the settled state drifts at shp, and a switch left without its boost
* has less than vdd - 0.5 V of gate drive after the first strobe. Either voids the run,
* because the undefined vector op_failed is an ngspice error.
meas tran quiet_first find v(shp) at=10n
meas tran quiet_last find v(shp) at=$&quiet_to
meas tran quiet_gate find v(xdut.xhold.gate) at=$&quiet_to
meas tran quiet_vdd find v(vdd) at=$&quiet_to
let op_drift_mv = (quiet_last - quiet_first) * 1e3
let op_gate_v = quiet_gate - quiet_last
print op_drift_mv
print op_gate_v
if abs(op_drift_mv) > 0.5 | op_gate_v < quiet_vdd - 0.5
  echo "error: shp drifted or the sampling switch lost its boost after the start from the operating point"
  let op_check = op_failed
end
