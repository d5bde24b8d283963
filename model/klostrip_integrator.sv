// Klostrip integrator model
`timescale 1ns / 1ps

module klostrip_integrator #(
    parameter real GAIN = 2.0,         // V/V at DC
    parameter real TAU = 65.0e-9,      // integration constant, s
    parameter real TAU_OUT = 2.0e-9,   // output pole, s
    parameter real BASE = 0.0,         // output at rest, V
    parameter CURVE = ""               // file of the output stage's static curve, or linear
) (
    input logic tick,
    input real dt,
    input real v_in,
    output real v_out        // BASE plus the shaped signal
);

  localparam integer POINTS = 512;

  real v_int = 0.0;
  real v_sig = 0.0;
  real step = 0.0;
  real a_int, a_out;
  real linear [0:POINTS-1];
  real bent [0:POINTS-1];
  integer count = 0;

  // Read the static curve: the excursion that a linear stage would give, and the real one
  initial begin
    integer file, found;
    if (CURVE != "") begin
      file = $fopen(CURVE, "r");
      if (file == 0) $fatal(1, "cannot open the output curve %0s", CURVE);
      found = 2;
      while (found == 2 && count < POINTS) begin
        found = $fscanf(file, "%f %f\n", linear[count], bent[count]);
        if (found == 2) begin
          if (count > 0 && linear[count] <= linear[count - 1])
            $fatal(1, "the output curve does not rise at point %0d", count);
          count = count + 1;
        end
      end
      $fclose(file);
      if (count < 2) $fatal(1, "the output curve %0s holds %0d points", CURVE, count);
    end
  end

  always @(tick) begin
    if (dt != step) begin
      step = dt;
      a_int = 1.0 - $exp(-step / TAU);
      a_out = 1.0 - $exp(-step / TAU_OUT);
    end
    v_int <= v_int + (GAIN * v_in - v_int) * a_int;
    v_sig <= v_sig + (v_int - v_sig) * a_out;
  end

  // Bend the excursion by the static curve, flat beyond its last point
  always @(v_sig) begin
    integer low, high, middle;
    if (count < 2 || v_sig <= linear[0]) begin
      v_out = BASE + v_sig;
    end else if (v_sig >= linear[count - 1]) begin
      v_out = BASE + bent[count - 1];
    end else begin
      low = 0;
      high = count - 1;
      while (high - low > 1) begin
        middle = (low + high) / 2;
        if (linear[middle] <= v_sig) low = middle;
        else high = middle;
      end
      v_out = BASE + bent[low] + (bent[high] - bent[low]) * (v_sig - linear[low]) / (linear[high] - linear[low]);
    end
  end

  initial v_out = BASE;

endmodule
