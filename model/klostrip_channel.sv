// Klostrip channel model
`timescale 1ns / 1ps

module klostrip_channel #(
    parameter real PRE_RF = 100.0e3,
    parameter real PRE_TAU_F = 100.0e-9,
    parameter real PRE_TAU_R = 5.0e-9,
    parameter real PRE_TAU_R2 = 1.0e-9,
    parameter real PRE_TAU_ZERO = 500.0e-9,
    parameter real PRE_TAU_POLE = 520.0e-9,
    parameter real PRE_CLAMP = 0.25,
    parameter real NOISE_I = 0.0,
    parameter real NOISE_E = 0.0,
    parameter real C_IN = 151.0e-12,
    parameter integer SEED = 1,
    parameter real TAIL_GAIN = 1.0,
    parameter real TAIL_TAU_ZERO = 105.0e-9,
    parameter real TAIL_TAU_POLE = 60.0e-9,
    parameter real TAIL_TAU_B = 505.0e-9,
    parameter real TAIL_WEIGHT = 0.5,
    parameter real TAIL_TAU_OUT = 5.0e-9,
    parameter real INT1_GAIN = 2.0,
    parameter real INT1_TAU = 65.0e-9,
    parameter real INT1_TAU_OUT = 2.0e-9,
    parameter real INT2_GAIN = 2.0,
    parameter real INT2_TAU = 65.0e-9,
    parameter real INT2_TAU_OUT = 2.0e-9,
    parameter SHP_CURVE = "",
    parameter real SHP_BASE = 0.8,
    parameter real HOLD_PEDESTAL = 0.0,
    parameter real HOLD_DROOP = 0.0,
    parameter real HOLD_TAU_TRACK = 2.0e-9
) (
    input logic tick,
    input real dt,
    input real i_in,
    input logic strobe,
    input logic noise_on,
    output real shp,
    output real out
);

  real pre, tail, int1;

  klostrip_preamp #(
      .RF(PRE_RF), .TAU_F(PRE_TAU_F), .TAU_R(PRE_TAU_R), .TAU_R2(PRE_TAU_R2),
      .TAU_ZERO(PRE_TAU_ZERO), .TAU_POLE(PRE_TAU_POLE), .CLAMP(PRE_CLAMP),
      .NOISE_I(NOISE_I), .NOISE_E(NOISE_E), .C_IN(C_IN), .SEED(SEED)
  ) preamp (
      .tick(tick), .dt(dt), .i_in(i_in), .noise_on(noise_on), .v_out(pre)
  );

  klostrip_tailcancel #(
      .GAIN(TAIL_GAIN), .TAU_ZERO(TAIL_TAU_ZERO), .TAU_POLE(TAIL_TAU_POLE),
      .TAU_B(TAIL_TAU_B), .WEIGHT(TAIL_WEIGHT), .TAU_OUT(TAIL_TAU_OUT)
  ) tailcancel (
      .tick(tick), .dt(dt), .v_in(pre), .v_out(tail)
  );

  klostrip_integrator #(
      .GAIN(INT1_GAIN), .TAU(INT1_TAU), .TAU_OUT(INT1_TAU_OUT)
  ) integrator (
      .tick(tick), .dt(dt), .v_in(tail), .v_out(int1)
  );

  klostrip_integrator #(
      .GAIN(INT2_GAIN), .TAU(INT2_TAU), .TAU_OUT(INT2_TAU_OUT), 
      .BASE(SHP_BASE), .CURVE(SHP_CURVE)
  ) integrator_se (
      .tick(tick), .dt(dt), .v_in(int1), .v_out(shp)
  );

  klostrip_trackhold #(
      .PEDESTAL(HOLD_PEDESTAL), .DROOP(HOLD_DROOP), .TAU_TRACK(HOLD_TAU_TRACK)
  ) trackhold (
      .tick(tick), .dt(dt), .shp(shp), .strobe(strobe), .out(out)
  );

endmodule
