// Klostrip preamplifier model
`timescale 1ns / 1ps

module klostrip_preamp #(
    parameter real RF = 100.0e3,       // DC transimpedance, V/A
    parameter real TAU_F = 100.0e-9,   // feedback pole Rf Cf, s
    parameter real TAU_R = 5.0e-9,     // closed-loop rise, two real poles, s
    parameter real TAU_R2 = 1.0e-9,
    parameter real TAU_ZERO = 500.0e-9, // doublet of the loop's finite gain, s
    parameter real TAU_POLE = 520.0e-9,
    parameter real CLAMP = 0.25,       // largest excursion of the feedback node, V
    parameter real NOISE_I = 0.0,      // parallel noise current, A/rtHz
    parameter real NOISE_E = 0.0,      // series noise voltage, V/rtHz
    parameter real C_IN = 150.0e-12,   // capacitance at the input, F
    parameter integer SEED = 1
) (
    input logic tick,
    input real dt,           // step, s
    input real i_in,         // current into in, A
    input logic noise_on,
    output real v_out        // pref - pout, V
);

  real v_fb = 0.0;
  real e_last = 0.0;
  real step = 0.0;
  real i_low = 0.0;
  real v_rise = 0.0;
  real a_f, a_r, a_r2, a_pole, noise_scale;
  integer seed = SEED;

  // Draw a unit normal sample from the seeded sequence
  function real normal();
    real u1, u2;
    u1 = ($unsigned($random(seed)) + 1.0) / 4294967297.0;
    u2 = ($unsigned($random(seed)) + 1.0) / 4294967297.0;
    return $sqrt(-2.0 * $ln(u1)) * $cos(6.283185307179586 * u2);
  endfunction

  // Take the loop's share of the charge above the doublet, integrate on Cf, drained by Rf,
  // then rise with the loop
  always @(tick) begin
    real i_total, i_held, e_now, v_next;
    if (dt != step) begin
      step = dt;
      a_f = 1.0 - $exp(-step / TAU_F);
      a_r = 1.0 - $exp(-step / TAU_R);
      a_r2 = 1.0 - $exp(-step / TAU_R2);
      a_pole = 1.0 - $exp(-step / TAU_POLE);
      noise_scale = $sqrt(0.5 / step);
    end
    i_total = i_in;
    if (noise_on) begin
      e_now = NOISE_E * noise_scale * normal();
      i_total = i_total + NOISE_I * noise_scale * normal() + C_IN * (e_now - e_last) / step;
      e_last = e_now;
    end
    i_low = i_low + (i_total - i_low) * a_pole;
    i_held = i_total * TAU_ZERO / TAU_POLE + i_low * (1.0 - TAU_ZERO / TAU_POLE);
    v_next = v_fb + (RF * i_held - v_fb) * a_f;
    if (v_next > CLAMP) v_next = CLAMP;
    v_fb <= v_next;
    v_rise <= v_rise + (v_fb - v_rise) * a_r;
    v_out <= v_out + (v_rise - v_out) * a_r2;
  end

  initial v_out = 0.0;

endmodule
