`timescale 1ns / 1ps

// ngspice d_cosim wrapper for stackcap_ctrl. ivlng orders the ports of the top
// module by itself, so the controller is seen through one input vector and one
// output vector. The first digital node of each d_cosim list is the leftmost bit.
module stackcap_cosim (
  input  logic [2:0] controls,
  output logic [8:0] status
);

  logic clk, en, below;
  logic [3:0] phase;
  logic run, stage12, clamp, clock_on, ready;

  assign {clk, en, below} = controls;
  assign status = {phase, run, stage12, clamp, clock_on, ready};

  stackcap_ctrl controller (.*);

  // Activity for the power estimate, written to the folder ngspice runs in
  initial begin
    $dumpfile("controller.vcd");
    $dumpvars(0, controller);
  end

endmodule
