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
  // With +regulated=N the controller begins in REGULATE with N segments and EN
  // already qualified high, so a bench can start near steady state. The
  // registers are forced for 1 ps and then keep their values, because a
  // released variable holds until its next assignment.
  int segments;

  initial begin
    if ($value$plusargs("regulated=%d", segments)) begin
      if (segments < 1 || segments > 4) begin
        $display("stackcap_cosim: +regulated=%0d is not 1 to 4", segments);
        $finish;
      end
      force controller.en_meta = 1'b1;
      force controller.en_sync = 1'b1;
      force controller.en_count = 2'd0;
      force controller.state = 3'b100;
      force controller.sequence_count = 3'd5;
      force controller.counting = 1'b1;
      force controller.active = 3'((1 << (segments - 1)) - 1);
      force controller.stable_count = 2'd2;
      force controller.fire_count = 4'd0;
      force controller.decision_count = 4'd0;
      force controller.phase = 4'd0;
      force controller.run = 1'b1;
      force controller.run2 = 1'b1;
      force controller.run3 = 1'b1;
      force controller.hold3 = 1'b0;
      force controller.boost12 = 1'b1;
      force controller.boost3 = 1'b1;
      force controller.precharge = 1'b0;
      force controller.ready = 1'b1;
      force controller.clock_on = 1'b1;
      #0.001;
      release controller.en_meta;
      release controller.en_sync;
      release controller.en_count;
      release controller.state;
      release controller.sequence_count;
      release controller.counting;
      release controller.active;
      release controller.stable_count;
      release controller.fire_count;
      release controller.decision_count;
      release controller.phase;
      release controller.run;
      release controller.run2;
      release controller.run3;
      release controller.hold3;
      release controller.boost12;
      release controller.boost3;
      release controller.precharge;
      release controller.ready;
      release controller.clock_on;
      $display("stackcap_cosim: regulated start with %0d segments", segments);
    end
  end

endmodule
