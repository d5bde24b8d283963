// Klostrip track-and-hold model
`timescale 1ns / 1ps

module klostrip_trackhold #(
    parameter real PEDESTAL = 0.0,     // held step less shp at the strobe, V
    parameter real DROOP = 0.0,        // slope of the held value, V/s
    parameter real TAU_TRACK = 2.0e-9  // switch on the hold capacitor, s
) (
    input logic tick,
    input real dt,
    input real shp,
    input logic strobe,      // high holds
    output real out
);

  real hold_node = 0.0;
  logic holding = 1'b0;
  real step = 0.0;
  real a_track;

  // Follow shp in track; at the strobe take the pedestal, then droop
  always @(tick) begin
    if (dt != step) begin
      step = dt;
      a_track = 1.0 - $exp(-step / TAU_TRACK);
    end
    if (!strobe) begin
      hold_node <= hold_node + (shp - hold_node) * a_track;
      holding <= 1'b0;
    end else if (!holding) begin
      hold_node <= hold_node + PEDESTAL;
      holding <= 1'b1;
    end else begin
      hold_node <= hold_node + DROOP * dt;
    end
  end

  // The output switch closes in hold, so out keeps the last sample in track
  always @(tick) if (holding) out <= hold_node;

  initial out = 0.0;

endmodule
