`timescale 1ns / 1ps

// The stackcap macro as a chip simulation sees it: clock gate, controller and model.
// VOUT is a real output port, and the load is set by plusargs or by macro.model.set_load.
module stackcap_macro (
  input  logic clk,
  input  logic en,
  output logic ready,
  output real  vout
);

  logic       core_clock, below;
  logic [3:0] phase;
  logic       run, run1, run2, run3, hold3, boost12, boost3, precharge, clock_on;

  stackcap_clock_input clock_input (.clk, .en, .clock_on, .gated(core_clock));

  stackcap_ctrl controller (
    .clk(core_clock), .en, .below, .phase, .run, .run1, .run2, .run3, .hold3, .boost12, .boost3,
    .precharge, .clock_on, .ready
  );

  stackcap_model model (
    .clk(core_clock), .phase, .run, .run3, .precharge, .clock_on, .light(controller.core.light), .below, .vout
  );

endmodule

// Input clock gate of the macro, a latch of clock_on or EN that is open while CLK
// is low. An unknown clock_on is taken as open, which is the power-up case that
// needs the clock. With clock_on low every register is already at rest.
module stackcap_clock_input (
  input  logic clk,
  input  logic en,
  input  logic clock_on,
  output logic gated
);

  logic latched;

  always_latch
    if (!clk) latched = (clock_on !== 1'b0) | en;

  assign gated = clk & latched;

endmodule
