// Klostrip integrator model
`timescale 1ns / 1ps

module klostrip_integrator #(
    parameter real GAIN = 2.0,         // V/V at DC
    parameter real TAU = 65.0e-9,      // integration constant, s
    parameter real TAU_OUT = 2.0e-9,   // output pole, s
    parameter real BASE = 0.0,         // output at rest, V
    parameter real CEILING = 10.0      // largest excursion above BASE, V
) (
    input logic tick,
    input real dt,
    input real v_in,
    output real v_out        // BASE plus the shaped signal
);

  real v_int = 0.0;
  real v_sig = 0.0;
  real step = 0.0;
  real a_int, a_out;

  always @(tick) begin
    if (dt != step) begin
      step = dt;
      a_int = 1.0 - $exp(-step / TAU);
      a_out = 1.0 - $exp(-step / TAU_OUT);
    end
    v_int <= v_int + (GAIN * v_in - v_int) * a_int;
    v_sig <= v_sig + (v_int - v_sig) * a_out;
  end

  // Limit the excursion at the output stage's ceiling
  always @(v_sig) v_out = BASE + ((v_sig > CEILING) ? CEILING : v_sig);

  initial v_out = BASE;

endmodule
