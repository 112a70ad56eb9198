`timescale 1ns / 1ps

// Reset test for stackcap_ctrl: every register starts unknown, EN is the only input that resets, and the core
// loses its state whenever its header is off
module reset_tb;

  localparam real PERIOD = 50.0;

  logic clk = 1'b0;
  logic en = 1'b0;
  logic below = 1'b1;
  logic [3:0] phase;
  logic run, run1, run2, run3, hold3, boost12, boost3, precharge, clock_on, ready;

  int unknown_outputs = 0;
  int samples = 0;
  logic [15:0] noise = 16'hACE1;

  int failures = 0;

  stackcap_ctrl dut (.*);

`include "power_cycle.svh"

  always #(PERIOD / 2) clk = ~clk;

  // Comparator stand-in
  // A fixed-seed LFSR gives a decision pattern that fires a little more than
  // half the time, enough to move through every state.
  always @(posedge clk) begin
    noise <= {noise[14:0], noise[15] ^ noise[13] ^ noise[12] ^ noise[10]};
    #5 below = noise[0] | noise[3];
  end

  task automatic sample_outputs();
    logic [13:0] outputs;
    outputs = {phase, run, run1, run2, run3, hold3, boost12, boost3, precharge, clock_on, ready};
    samples++;
    for (int i = 0; i < 14; i++)
      if ($isunknown(outputs[i])) unknown_outputs++;
  endtask

  task automatic run_and_sample(input int clocks);
    repeat (clocks) begin
      @(negedge clk);
      #2 sample_outputs();
    end
  endtask

  initial begin
    // EN low from power-up
    repeat (4) @(negedge clk);
    #2 sample_outputs();

    // Regulation and EN toggles
    #13 en = 1'b1;
    run_and_sample(300);
    #7 en = 1'b0;
    run_and_sample(20);
    if (dut.power_on || !dut.isolate || phase != 4'd0) begin
      failures++;
      $display("FAIL at %0t ns: the core is still powered 20 clocks after EN fell", $time);
    end

    // Wake after a power gating cycle
    #3 en = 1'b1;
    run_and_sample(120);
    if (!run) begin
      failures++;
      $display("FAIL at %0t ns: no wake after a power gating cycle", $time);
    end
    #19 en = 1'b0;
    #40 en = 1'b1;
    run_and_sample(40);
    #11 en = 1'b0;
    run_and_sample(20);

    $display("reset samples = %0d", samples);
    $display("unknown_outputs = %0d", unknown_outputs);
    $display("power-ups = %0d", power_ups);
    $display("failures = %0d", failures + reset_mismatches + (power_ups < 2));
    $finish;
  end

endmodule
