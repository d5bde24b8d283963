// Klostrip tail-cancellation model
`timescale 1ns / 1ps

module klostrip_tailcancel #(
    parameter real GAIN = 1.0,          // pair A's gain at DC, V/V
    parameter real TAU_ZERO = 105.0e-9, // pair A's emitter zero, s
    parameter real TAU_POLE = 60.0e-9,  // pair A's emitter pole, s
    parameter real TAU_B = 505.0e-9,    // pair B's input filter, s
    parameter real WEIGHT = 0.5,        // pair B against pair A, set by vtail
    parameter real TAU_OUT = 5.0e-9     // collector pole, s
) (
    input logic tick,
    input real dt,
    input real v_in,
    output real v_out
);

  real a_low = 0.0;
  real b_low = 0.0;
  real step = 0.0;
  real a_pole, a_b, a_out;

  // Pair A's lead-lag less the weighted, filtered pair B, through the collector pole
  always @(tick) begin
    real pair_a, pair_b;
    if (dt != step) begin
      step = dt;
      a_pole = 1.0 - $exp(-step / TAU_POLE);
      a_b = 1.0 - $exp(-step / TAU_B);
      a_out = 1.0 - $exp(-step / TAU_OUT);
    end
    a_low = a_low + (v_in - a_low) * a_pole;
    b_low = b_low + (v_in - b_low) * a_b;
    pair_a = GAIN * (v_in * TAU_ZERO / TAU_POLE + a_low * (1.0 - TAU_ZERO / TAU_POLE));
    pair_b = GAIN * WEIGHT * b_low;
    v_out <= v_out + (pair_a - pair_b - v_out) * a_out;
  end

  initial v_out = 0.0;

endmodule
