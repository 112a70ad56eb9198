`timescale 1ns / 1ps

// Self-checking bench for stackcap_ctrl around a discrete-time plant
module ctrl_tb;

  localparam real PERIOD = 50.0;
  localparam real VIN    = 1.2;
  localparam real VREF   = 0.6;
  localparam real COUT   = 1e-9;

  // Plant settings
  // A toggle of one segment moves VOUT a fraction of the way to its no-load
  // level, which gives about 10 mV at 0.6 V for the nominal power train.
  real segment_fraction;
  real load_current;
  real vout;

  logic clk_source = 1'b0;
  logic en = 1'b0;
  logic below = 1'b0;
  logic gate_latched;
  logic clk;

  logic [3:0] phase;
  logic run, stage12, clamp, clock_on, ready;

  int failures = 0;
  int edges = 0;
  int fires = 0;

  stackcap_ctrl dut (.*);

  always #(PERIOD / 2) clk_source = ~clk_source;

  // Input clock gate of the macro
  // An unknown clock_on is taken as open, which is the power-up case that needs
  // the clock. With clock_on low every register is already at rest.
  always_latch
    if (!clk_source) gate_latched = (clock_on !== 1'b0) | en;

  assign clk = clk_source & gate_latched;

  always @(negedge clk) edges++;

  // Plant
  logic [3:0] last_phase = 4'd0;

  always @(negedge clk_source) begin
    vout = vout - load_current * PERIOD * 1e-9 / COUT;
    #1;
    if (run) begin
      real target;
      target = stage12 ? VIN * 5.0 / 8.0 : VIN / 2.0;
      for (int i = 0; i < 4; i++)
        if (phase[i] != last_phase[i]) vout = vout + segment_fraction * (target - vout);
      if (phase != last_phase) fires++;
    end
    last_phase = phase;
  end

  always @(posedge clk_source) #5 below = (vout < VREF);

  // Checks
  task automatic check(input bit condition, input string message);
    if (!condition) begin
      failures++;
      $display("FAIL at %0t ns: %s", $time, message);
    end
  endtask

  task automatic wait_edges(input int count);
    repeat (count) @(negedge clk_source);
  endtask

  function automatic int segments();
    return 1 + dut.active[1] + dut.active[2] + dut.active[3];
  endfunction

  // Wake from power-down and check the sequence edge by edge
  task automatic wake_and_check(input string name);
    int start, run_edge, clamp_edges, toggle_misses, waited;
    logic [3:0] previous;

    @(negedge clk_source);
    #7 en = 1'b1;
    start = edges;
    waited = 0;
    while (!run && waited < 40) begin
      @(negedge clk_source);
      #2;
      waited++;
    end
    run_edge = edges - start;
    check(run_edge == 9, $sformatf("%s: run rose %0d edges after EN, expected 9 (5 to qualify EN, 4 of precharge)", name, run_edge));
    check(clamp && !stage12, $sformatf("%s: start-up must clamp V2 with S1 and S2 off", name));

    clamp_edges = 0;
    toggle_misses = 0;
    while (clamp && clamp_edges < 40) begin
      previous = phase;
      @(negedge clk_source);
      #2;
      if (phase != ~previous) toggle_misses++;
      clamp_edges++;
    end
    check(clamp_edges == 16, $sformatf("%s: start-up lasted %0d clocks, expected 16", name, clamp_edges));
    check(stage12 && run, $sformatf("%s: S1 and S2 must run after start-up", name));
    check(toggle_misses == 0, $sformatf("%s: %0d start-up clocks without a toggle of every segment", name, toggle_misses));

    toggle_misses = 0;
    while (dut.state == 3'b010) begin
      previous = phase;
      @(negedge clk_source);
      #2;
      if (dut.state == 3'b010 && phase != ~previous) toggle_misses++;
    end
    check(toggle_misses == 0, $sformatf("%s: full firing skipped a clock", name));

    waited = 0;
    while (!ready && waited < 400) begin
      @(negedge clk_source);
      waited++;
    end
    check(ready, $sformatf("%s: READY did not rise within 400 clocks of full firing", name));
  endtask

  // Run in regulation and count changes of the segment count
  task automatic regulate_and_check(input string name, input int clocks, input int expected_segments);
    int changes, last_segments, start_fires;
    real vmin, vmax, vsum;
    changes = 0;
    vmin = 10.0;
    vmax = -10.0;
    vsum = 0.0;
    last_segments = segments();
    start_fires = fires;
    repeat (clocks) begin
      @(negedge clk_source);
      #3;
      if (segments() != last_segments) changes++;
      last_segments = segments();
      vmin = (vout < vmin) ? vout : vmin;
      vmax = (vout > vmax) ? vout : vmax;
      vsum += vout;
      check(ready && run, $sformatf("%s: left regulation", name));
    end
    $display("%s: segments %0d, changes %0d, fire density %.2f, vout mean %.4f V, ripple %.1f mV",
             name, segments(), changes, real'(fires - start_fires) / clocks, vsum / clocks,
             (vmax - vmin) * 1e3);
    check(segments() == expected_segments, $sformatf("%s: settled at %0d segments, expected %0d", name, segments(), expected_segments));
    check(changes == 0, $sformatf("%s: segment count changed %0d times in steady load", name, changes));
    check(vsum / clocks > 0.59 && vsum / clocks < 0.62, $sformatf("%s: output mean %.4f V out of range", name, vsum / clocks));
  endtask

  // Drop EN and check power-down
  task automatic power_down_and_check(input string name);
    int waited, idle_edges;
    @(negedge clk_source);
    #11 en = 1'b0;
    waited = 0;
    while (clock_on && waited < 20) begin
      @(negedge clk);
      #1;
      if (clock_on) check(run || dut.state != 3'b000, $sformatf("%s: OFF reached with clock_on still high", name));
      waited++;
    end
    check(!clock_on, $sformatf("%s: clock_on still high %0d clocks after EN fell", name, waited));
    check(waited <= 6, $sformatf("%s: power-down took %0d clocks", name, waited));
    check(!run && !stage12 && !clamp && !ready, $sformatf("%s: a switch is still closed in power-down", name));
    check(phase == 4'd0, $sformatf("%s: phase registers not reset", name));
    check(dut.decision_count == 4'd0 && dut.fire_count == 4'd0 && dut.sequence_count == 4'd0 && dut.en_count == 2'd0,
          $sformatf("%s: counters not reset previous the clock stopped", name));
    idle_edges = edges;
    wait_edges(20);
    check(edges == idle_edges, $sformatf("%s: the clock kept running in power-down", name));
  endtask

  // EN pulses shorter than two clocks at several offsets from the falling edge
  task automatic glitch_low_in_regulation(input string name);
    real widths[5] = '{10.0, 30.0, 50.0, 75.0, 95.0};
    real offsets[3] = '{3.0, 20.0, 40.0};
    foreach (widths[w]) foreach (offsets[o]) begin
      @(negedge clk_source);
      #(offsets[o]) en = 1'b0;
      #(widths[w]) en = 1'b1;
      repeat (8) begin
        @(negedge clk_source);
        #2;
        check(run && ready && stage12, $sformatf("%s: %.0f ns low pulse at +%.0f ns left regulation", name, widths[w], offsets[o]));
      end
    end
  endtask

  task automatic glitch_high_in_power_down(input string name);
    real widths[5] = '{10.0, 30.0, 50.0, 75.0, 95.0};
    real offsets[3] = '{3.0, 20.0, 40.0};
    int idle_edges;
    foreach (widths[w]) foreach (offsets[o]) begin
      @(negedge clk_source);
      #(offsets[o]) en = 1'b1;
      #(widths[w]) en = 1'b0;
      repeat (8) begin
        @(negedge clk_source);
        #2;
        check(dut.state == 3'b000 && !run, $sformatf("%s: %.0f ns high pulse at +%.0f ns woke the controller", name, widths[w], offsets[o]));
      end
      check(!clock_on, $sformatf("%s: clock_on stayed high after a %.0f ns pulse", name, widths[w]));
      idle_edges = edges;
      wait_edges(4);
      check(edges == idle_edges, $sformatf("%s: clock did not stop after a %.0f ns pulse", name, widths[w]));
    end
  endtask

  // Three clocks of EN low must be acted on
  task automatic long_low_pulse(input string name);
    @(negedge clk_source);
    #5 en = 1'b0;
    #(3 * PERIOD) en = 1'b1;
    wait_edges(3);
    check(!ready, $sformatf("%s: a low pulse of three clocks was ignored", name));
  endtask

  initial begin
    if ($test$plusargs("vcd")) begin
      $dumpfile("build/ctrl/ctrl_tb.vcd");
      $dumpvars(0, ctrl_tb.dut);
    end

    segment_fraction = 0.0625;
    load_current = 200e-6;
    vout = 0.0;

    // Power-up with EN low
    wait_edges(6);
    check(!run && !clock_on && !ready, "power-up with EN low must end in power-down");

    // Nominal wake at 200 uA
    wake_and_check("wake 200uA");
    regulate_and_check("regulate 200uA", 1600, 2);

    glitch_low_in_regulation("glitch low");
    regulate_and_check("after glitches", 320, 2);

    long_low_pulse("long low pulse");
    wait_edges(60);
    check(ready, "recovery after a long low pulse: READY not back");

    power_down_and_check("power-down");
    glitch_high_in_power_down("glitch high");

    // Light load, one segment
    load_current = 20e-6;
    vout = 0.3;
    wake_and_check("wake 20uA");
    regulate_and_check("regulate 20uA", 1600, 1);
    power_down_and_check("power-down 20uA");

    // Weak power train, four segments needed
    load_current = 200e-6;
    segment_fraction = 0.019;
    vout = 0.0;
    wake_and_check("wake weak");
    regulate_and_check("regulate weak", 1600, 4);

    // Load step within regulation
    load_current = 20e-6;
    segment_fraction = 0.0625;
    wait_edges(400);
    regulate_and_check("step to 20uA", 800, 1);
    load_current = 200e-6;
    wait_edges(400);
    regulate_and_check("step to 200uA", 800, 2);
    power_down_and_check("power-down after steps");

    // Start from unknown and illegal states
    en = 1'b1;
    vout = 0.5;
    force dut.state = 3'b101;
    force dut.fire_count = 4'b1011;
    force dut.phase = 4'b0110;
    #(PERIOD);
    release dut.state;
    release dut.fire_count;
    release dut.phase;
    wait_edges(2);
    check(dut.state != 3'b101, "illegal state 101 was kept");
    wait_edges(40);
    check(run, "from an illegal state with EN high the controller did not wake");
    wait_edges(400);
    check(ready, "from an illegal state with EN high READY did not rise");
    regulate_and_check("regulate after illegal start", 320, 2);

    en = 1'b0;
    force dut.state = 3'bx;
    force dut.en_count = 2'bx;
    force dut.active = 3'bx;
    #(PERIOD);
    release dut.state;
    release dut.en_count;
    release dut.active;
    wait_edges(10);
    check(!run && !clock_on && phase == 4'd0, "from an unknown state with EN low the controller did not reach power-down");

    $display("failures = %0d", failures);
    $finish;
  end

  // Run-time limit
  initial begin
    #2ms;
    $display("FAIL: run-time limit reached");
    $display("failures = %0d", failures + 1);
    $finish;
  end

endmodule
