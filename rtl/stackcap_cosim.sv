`timescale 1ns / 1ps

// ngspice d_cosim wrapper for stackcap_ctrl. ivlng orders the ports of the top
// module by itself, so the controller is seen through one input vector and one
// output vector. The first digital node of each d_cosim list is the leftmost bit.
module stackcap_cosim (
  input  logic [2:0]  controls,
  output logic [13:0] status
);

  logic clk, en, below;
  logic [3:0] phase;
  logic run, run1, run2, run3, hold3, boost12, boost3, precharge, clock_on, ready;

  assign {clk, en, below} = controls;
  assign status = {phase, run, run1, run2, run3, hold3, boost12, boost3, precharge, clock_on, ready};

  stackcap_ctrl controller (.*);

  // Activity for the OpenSTA cross-check, written to the folder ngspice runs in
  initial begin
    $dumpfile("controller.vcd");
    $dumpvars(0, controller);
  end

  // Regulated start for the converter benches
  // With +regulated=N the controller begins in REGULATE with N segments, EN
  // already qualified high and the core out of reset, so a bench can start near
  // steady state. The registers are forced for 1 ps and then keep their values,
  // because a released variable holds until its next assignment.
  int segments;

  initial begin
    if ($value$plusargs("regulated=%d", segments)) begin
      if (segments < 1 || segments > 4) begin
        $display("stackcap_cosim: +regulated=%0d is not 1 to 4", segments);
        $finish;
      end
      force controller.reset_sync = 2'b11;
      force controller.core.en_meta = 1'b1;
      force controller.core.en_sync = 1'b1;
      force controller.core.en_count = 2'd0;
      force controller.core.state = 3'b100;
      force controller.core.sequence_count = 7'd5;
      force controller.core.counting = 1'b1;
      force controller.core.active = 3'((1 << (segments - 1)) - 1);
      force controller.core.stable_count = 2'd2;
      force controller.core.light = 1'b0;
      force controller.core.fire_count = 4'd0;
      force controller.core.decision_count = 4'd0;
      force controller.core.phase = 4'd0;
      force controller.core.run = 1'b1;
      force controller.core.run2 = 1'b1;
      force controller.core.run3 = 1'b1;
      force controller.core.hold3 = 1'b0;
      force controller.core.boost12 = 1'b1;
      force controller.core.boost3 = 1'b1;
      force controller.core.precharge = 1'b0;
      force controller.core.ready = 1'b1;
      force controller.core.clock_on = 1'b1;
      #0.001;
      release controller.reset_sync;
      release controller.core.en_meta;
      release controller.core.en_sync;
      release controller.core.en_count;
      release controller.core.state;
      release controller.core.sequence_count;
      release controller.core.counting;
      release controller.core.active;
      release controller.core.stable_count;
      release controller.core.light;
      release controller.core.fire_count;
      release controller.core.decision_count;
      release controller.core.phase;
      release controller.core.run;
      release controller.core.run2;
      release controller.core.run3;
      release controller.core.hold3;
      release controller.core.boost12;
      release controller.core.boost3;
      release controller.core.precharge;
      release controller.core.ready;
      release controller.core.clock_on;
      $display("stackcap_cosim: regulated start with %0d segments", segments);
    end
  end

endmodule
