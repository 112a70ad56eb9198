`timescale 1ns / 1ps

// Self-checking bench for stackcap_ctrl around the real-number model of the macro
module ctrl_tb;

  localparam real PERIOD = 50.0;

  logic clk_source = 1'b0;
  logic en = 1'b0;
  logic below;
  logic clk;
  real  vout;

  logic [3:0] phase;
  logic run, run1, run2, run3, hold3, boost12, boost3, precharge, clock_on, ready;

  int failures = 0;
  int edges = 0;

  stackcap_ctrl dut (.*);

  stackcap_clock_input clock_input (.clk(clk_source), .en, .clock_on, .gated(clk));

  // The model runs with its typical parameters unless a case below sets one
  stackcap_model model (.clk, .phase, .run, .run3, .precharge, .clock_on, .light(dut.core.light), .below, .vout);

`include "power_cycle.svh"

  always #(PERIOD / 2) clk_source = ~clk_source;

  always @(negedge clk) edges++;

  // Checks
  function automatic void check(input bit condition, input string message);
    if (!condition) begin
      failures++;
      $display("FAIL at %0t ns: %s", $time, message);
    end
  endfunction

  task automatic wait_edges(input int count);
    repeat (count) @(negedge clk_source);
  endtask

  function automatic int segments();
    return 1 + dut.core.active[1] + dut.core.active[2] + dut.core.active[3];
  endfunction

  // Light-load monitor
  // Counts the clocks spent in the light-load state, and any move of the decision
  // counter during one, which must stand still there.
  int light_clocks = 0;
  int light_counter_moves = 0;
  logic [3:0] count_before;
  logic light_before = 1'b0;

  always @(negedge clk) begin
    if (light_before === 1'b1 && dut.core.light === 1'b1) begin
      light_clocks++;
      if (dut.core.decision_count !== count_before) light_counter_moves++;
    end
    light_before = dut.core.light;
    count_before = dut.core.decision_count;
  end

  // Wake monitor
  // Looks at every falling edge the controller sees, with the outputs before
  // and after it and the decision it took, and checks the wake order.
  int rail1_fires, rail2_fires, precharge_fires, s3_fires, aligned_starts, direct_starts;
  int unboosted_misses, boost_late, early_ready, quiet_decisions;
  logic [3:0] phase_before;
  logic run_before, run2_before, run3_before, hold3_before, boost12_before, precharge_before;
  logic ready_before, below_at_edge;
  logic toggled;
  logic outputs_known = 1'b0;
  logic unknown_start = 1'b0;

  // The values before an edge are those left by the edge before, since every
  // output changes only at a falling edge of clk.
  always @(negedge clk) begin
    below_at_edge = below;
    #2;
    if ((^{phase, run, run1, run2, run3, hold3, boost12, boost3, precharge, ready,
           phase_before, run_before, run2_before, run3_before, hold3_before, boost12_before,
           precharge_before, ready_before}) === 1'bx) begin
      // Only the power-up before EN has first cleared the registers may leave
      // an output unknown, and the forced unknown starts below are left out.
      check(!outputs_known && !unknown_start, "an output is unknown");
    end else begin
      outputs_known = 1'b1;
      toggled = (phase != phase_before);

      // Output relations
      check(run1 == run, "run1 differs from run");
      check(!(run2 && !run1), "run2 without run1");
      check(!(run3 && !run2), "run3 without run2");
      check(!(hold3 && run3), "hold3 and run3 together");
      check(!(boost12 && !run2), "boost12 without run2");
      check(!(boost3 && !run3), "boost3 without run3");
      check(!(precharge && run3), "precharge with S3 running");
      check(!(ready && !run3), "READY without S3 running");
      check(!(toggled && !run && run_before == run), $sformatf("phase toggled with the loops off (%b to %b, run %b %b)", phase_before, phase, run_before, run));

      // Rails: S1 alone, then S2, every segment on every clock, unboosted
      if (!run_before && run) begin
        rail1_fires = 0;
        rail2_fires = 0;
        precharge_fires = 0;
        s3_fires = 0;
        quiet_decisions = 0;
        check(!toggled, "phase toggled on the edge that enabled the loops");
        check(run1 && hold3 && !run2 && !run3 && !boost12,
              "RAIL1 must start with S1 running, S3 held, S2 off and no boost");
      end
      if (run_before && !run2_before && run) begin
        rail1_fires++;
        check(phase == ~phase_before, "RAIL1 clock without a toggle of every segment");
        check(!boost12, "boost12 raised in RAIL1");
      end
      if (run2 && !run2_before && run)
        check(rail1_fires == 8, $sformatf("S2 joined after %0d S1 fires, expected 8", rail1_fires));
      if (run2_before && run2 && !boost12 && !run3) begin
        rail2_fires++;
        check(phase == ~phase_before, "RAIL2 clock without a toggle of every segment");
      end
      if (boost12 && !boost12_before && run2) begin
        check(rail2_fires == 8, $sformatf("boost12 rose after %0d RAIL2 fires, expected 8", rail2_fires));
        check(hold3_before, "boost12 rose after S3 had started");
      end

      // Precharge while the rails build: on exactly after decisions below VREF
      if (run_before && !boost12_before && !run3)
        check(precharge == below_at_edge, "the precharge did not follow the decision while the rails built");

      // Precharge: every decision below VREF fires, the first one above ends it
      if (boost12_before && precharge_before && precharge) begin
        check(below_at_edge, "the precharge went on after a decision above VREF");
        check(phase == ~phase_before, "a precharge decision below VREF did not fire every segment");
        precharge_fires++;
      end
      if (boost12_before && precharge_before && !precharge && run) begin
        check(!below_at_edge, "the precharge ended on a decision below VREF");
        check(!toggled, "the decision that ended the precharge fired");
      end

      // S3 start: hold3 falls only with run3 rising and every phase at 0
      if (hold3_before && !hold3 && run)
        check(run3, "hold3 fell without run3 rising");
      if (run3 && !run3_before) begin
        check(hold3_before && !hold3, "run3 rose without hold3 falling on the same edge");
        check(phase == 4'd0, $sformatf("run3 rose with phase %b", phase));
        check(!precharge_before || !below_at_edge, "S3 started during the precharge");
        if (toggled) aligned_starts++;
        else direct_starts++;
      end

      // First four S3 fires unboosted
      if (run3_before && run3 && toggled) begin
        s3_fires++;
        if (s3_fires <= 4 && boost3) unboosted_misses++;
        if (s3_fires == 5 && !boost3) boost_late++;
      end
      // READY without an S3 fire only after two blocks of decisions above VREF
      if (run3_before && run3 && !below_at_edge && s3_fires == 0) quiet_decisions++;
      if (ready && !ready_before && s3_fires == 0 && quiet_decisions < 32) early_ready++;
    end
    phase_before     = phase;
    run_before       = run;
    run2_before      = run2;
    run3_before      = run3;
    hold3_before     = hold3;
    boost12_before   = boost12;
    precharge_before = precharge;
    ready_before     = ready;
  end

  // Wake from power-down and check the sequence edge by edge
  realtime en_rise;
  real     ready_after_en_us, vout_at_ready;

  task automatic wake_and_check(input string name);
    int start, precharge_edge, run_edge, waited;

    unboosted_misses = 0;
    boost_late = 0;
    early_ready = 0;
    @(negedge clk_source);
    #7 en = 1'b1;
    en_rise = $realtime;
    start = edges;
    waited = 0;
    while (!precharge && waited < 40) begin
      @(negedge clk_source);
      #3;
      waited++;
    end
    precharge_edge = edges - start;
    // one edge more than the wake itself takes, for the core's reset
    check(precharge_edge == 6, $sformatf("%s: precharge rose %0d edges after EN, expected 6", name, precharge_edge));
    check(!run && !run3 && !hold3, $sformatf("%s: a switch runs in BOOT", name));

    while (!run && waited < 40) begin
      @(negedge clk_source);
      #3;
      waited++;
    end
    run_edge = edges - start;
    check(run_edge == 10, $sformatf("%s: run rose %0d edges after EN, expected 10 (4 of BOOT)", name, run_edge));

    waited = 0;
    while (!ready && waited < 600) begin
      @(negedge clk_source);
      waited++;
    end
    check(ready, $sformatf("%s: READY did not rise within 600 clocks of RAIL1", name));
    ready_after_en_us = ($realtime - en_rise) * 1e-3;
    model.update();
    vout_at_ready = model.vout;
    check(rail2_fires == 8, $sformatf("%s: %0d RAIL2 fires, expected 8", name, rail2_fires));
    check(unboosted_misses == 0, $sformatf("%s: %0d of the first four S3 fires boosted", name, unboosted_misses));
    check(boost_late == 0, $sformatf("%s: the fifth S3 fire was not boosted", name));
    check(early_ready == 0, $sformatf("%s: READY rose before a fire or 32 decisions above VREF after the precharge", name));
    $display("%s: %0d precharge fires, READY after %0d S3 fires", name, precharge_fires, s3_fires);
  endtask

  // Segment count from the model's parameters
  // A fire of n segments lifts VOUT by n seg_g (seg_vnl - v_fire) / cload, and a
  // current load I takes I T / cload a clock, so n segments fire on a share
  // I T / (n seg_g (seg_vnl - v_fire)) of the clocks. The fire lands half a clock
  // after a decision below VREF, which puts v_fire about one clock's droop below
  // VREF. A window of 16 decisions drops a segment after 5 fires or fewer and adds
  // one after 13 or more, and a window holds about a fire more or less than the
  // mean. We therefore take a mean of 5.5 or less as a drop, 12.5 or more as an
  // add and 7 to 11 as a hold (either bound is void at one or four segments). A
  // mean in between cannot be predicted and fails, except just above the drop:
  // there the count may hold or fall once more to a count that holds, and both
  // are accepted (alternate_segments).
  function automatic real fire_share(input int count, input real current);
    real droop;
    droop = current * PERIOD * 1e-9 / model.cload;
    return current * PERIOD * 1e-9 / (count * model.seg_g * (model.seg_vnl - (model.vref - droop)));
  endfunction

  int alternate_segments = 0;

  function automatic int settled_segments(input string name, input int start, input real current);
    int count;
    real fires, fewer;
    count = start;
    alternate_segments = 0;
    forever begin
      fires = 16.0 * fire_share(count, current);
      if (count > 1 && fires <= 5.5) count--;
      else if (count < 4 && fires >= 12.5) count++;
      else begin
        if (count > 1 && fires < 7.0) begin
          fewer = 16.0 * fire_share(count - 1, current);
          if (fewer >= 7.0 && fewer <= 11.0) begin
            alternate_segments = count - 1;
            return count;
          end
        end
        check((count == 1 || fires >= 7.0) && (count == 4 || fires <= 11.0),
              $sformatf("%s: %.2f fires a window at %0d segments is too close to a threshold", name, fires, count));
        return count;
      end
    end
  endfunction

  // Run in regulation and count changes of the segment count
  // The mean and ripple come from the model's exact integral and extremes of VOUT.
  real light_share;

  task automatic regulate_and_check(input string name, input int clocks, input int expected_segments);
    int changes, last_segments, start_light;
    longint start_fires;
    real start_integral, start_time, mean, ripple;
    changes = 0;
    start_light = light_clocks;
    last_segments = segments();
    model.clear_extremes();
    start_integral = model.vout_integral;
    start_time = $realtime * 1e-9;
    start_fires = model.fire_count;
    repeat (clocks) begin
      @(negedge clk_source);
      #3;
      if (segments() != last_segments) changes++;
      last_segments = segments();
      check(ready && run3 && boost12 && !hold3 && !precharge, $sformatf("%s: left regulation", name));
    end
    model.update();
    mean = (model.vout_integral - start_integral) / ($realtime * 1e-9 - start_time);
    ripple = (model.vout_max - model.vout_min) * 1e3;
    light_share = real'(light_clocks - start_light) / clocks;
    $display("%s: segments %0d, changes %0d, fire density %.2f, vout mean %.4f V, ripple %.1f mV, light load %.2f",
             name, segments(), changes, real'(model.fire_count - start_fires) / clocks, mean, ripple, light_share);
    if (alternate_segments != 0 && segments() == alternate_segments) begin
      check(changes <= 1, $sformatf("%s: segment count changed %0d times in steady load", name, changes));
    end else begin
      check(segments() == expected_segments,
            $sformatf("%s: settled at %0d segments, expected %0d", name, segments(), expected_segments));
      check(changes == 0, $sformatf("%s: segment count changed %0d times in steady load", name, changes));
    end
    alternate_segments = 0;
    // within 0.6 V +- 3%, and no more than 10 mV low
    check(mean > 0.59 && mean < 0.618, $sformatf("%s: output mean %.4f V out of range", name, mean));
  endtask

  // Light-load state by load
  // One segment with fewer than five fires in 16 stays in the light-load state
  // after its first two windows, and any busier count never enters it.
  task automatic check_light(input string name, input bit expected);
    if (expected)
      check(light_share > 0.9, $sformatf("%s: light-load state on %.2f of the clocks", name, light_share));
    else
      check(light_share == 0.0, $sformatf("%s: light-load state on %.2f of the clocks", name, light_share));
  endtask

  // Step out of the light-load state
  // The third or fourth fire in a row leaves it within 40 clocks, and VOUT stays
  // above the band's floor while the run of fires brings the segments in. The
  // step takes 400 clocks whatever the exit.
  task automatic step_from_light(input string name, input real current);
    int waited;
    check(dut.core.light === 1'b1, $sformatf("%s: not in the light-load state before the step", name));
    model.clear_extremes();
    model.set_load(current, 0.0);
    waited = 0;
    repeat (40) begin
      @(negedge clk_source);
      #3;
      if (dut.core.light) waited++;
    end
    check(!dut.core.light,
          $sformatf("%s: light-load state %b after the step, left after %0d clocks", name, dut.core.light, waited));
    wait_edges(360);
    $display("%s: left the light-load state after %0d clocks, %0d segments, lowest VOUT %.4f V", name, waited,
             segments(), model.vout_min);
    check(model.vout_min > 0.57, $sformatf("%s: VOUT fell to %.4f V", name, model.vout_min));
  endtask

  // Run of fires that the present count carries
  // A dip of VOUT below VREF makes a run of fires that one segment recovers over
  // several fires. The run may add a segment for each pair of fires past the
  // third, but must not bring every segment in, and the windows must shed what
  // it added.
  task automatic dip_and_check(input string name, input real depth);
    int largest, waited;
    model.set_vout(model.vout - depth);
    largest = segments();
    waited = 0;
    repeat (32) begin
      @(negedge clk_source);
      #3;
      if (segments() > largest) largest = segments();
    end
    while (segments() > 1 && waited < 400) begin
      @(negedge clk_source);
      waited++;
    end
    $display("%s: %.0f mV dip, at most %0d segments, back to one after %0d more clocks", name, depth * 1e3,
             largest, waited);
    check(largest <= 2, $sformatf("%s: a run that one segment recovers brought in %0d segments", name, largest));
    check(segments() == 1, $sformatf("%s: %0d segments 400 clocks after the dip", name, segments()));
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
      waited++;
    end
    check(!clock_on, $sformatf("%s: clock_on still high %0d clocks after EN fell", name, waited));
    check(waited <= 6, $sformatf("%s: power-down took %0d clocks", name, waited));
    check({run, run1, run2, run3, hold3, boost12, boost3, precharge, ready} == 9'd0,
          $sformatf("%s: an output other than clock_on is still high in power-down", name));
    check(phase == 4'd0, $sformatf("%s: phase registers not reset", name));
    check(!dut.power_on && dut.isolate, $sformatf("%s: the core's header is still on in power-down", name));
    // the core's counters as the header turned off
    check(powered_down[11:0] == 12'd0 && powered_down[36:30] == 7'd0 && powered_down[38:37] == 2'd0,
          $sformatf("%s: counters not reset before the clock stopped", name));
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
        check(run && ready && run3, $sformatf("%s: %.0f ns low pulse at +%.0f ns left regulation", name, widths[w], offsets[o]));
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
        check((dut.isolate || dut.core.state == 3'b000) && !precharge && !run, $sformatf("%s: %.0f ns high pulse at +%.0f ns woke the controller", name, widths[w], offsets[o]));
      end
      check(!clock_on, $sformatf("%s: clock_on stayed high after a %.0f ns pulse", name, widths[w]));
      check(!dut.power_on, $sformatf("%s: the header stayed on after a %.0f ns pulse", name, widths[w]));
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

  task automatic set_precharge(input real scale);
    model.update();
    model.pre_i0 = 1.1e-3 * scale;
    model.pre_i1 = 0.9e-3 * scale;
  endtask

  // Supply change in power-down
  // The no-load level scales with VIN from its typical 0.745 V at 1.2 V.
  task automatic set_supply(input real level);
    model.update();
    model.vin = level;
    model.seg_vnl = 0.745 * level / 1.2;
  endtask

  real wake_supplies[3] = '{1.08, 1.2, 1.32};
  real wake_loads[5] = '{0.0, 1e-6, 2e-6, 20e-6, 200e-6};

  // Wake from a discharged output at a load and supply
  // READY must rise within 5 us of EN at every load down to none. With no load
  // nothing draws VOUT down after the precharge, so READY then comes from two
  // blocks of decisions above VREF; VOUT is never below the band at READY.
  task automatic wake_at(input real supply, input real current);
    string name;
    name = $sformatf("wake %.2fV %0.0fuA", supply, current * 1e6);
    set_supply(supply);
    model.set_load(current, 0.0);
    model.set_vout(0.0);
    wake_and_check(name);
    check(ready_after_en_us <= 5.0, $sformatf("%s: READY %.2f us after EN", name, ready_after_en_us));
    check(vout_at_ready >= 0.582, $sformatf("%s: VOUT %.4f V at READY", name, vout_at_ready));
    $display("%s: READY %.2f us after EN, VOUT %.4f V", name, ready_after_en_us, vout_at_ready);
    power_down_and_check($sformatf("power-down after %s", name));
  endtask

  initial begin
    int expected;

    if ($test$plusargs("vcd")) begin
      $dumpfile("build/ctrl/ctrl_tb.vcd");
      $dumpvars(0, ctrl_tb.dut);
    end

    aligned_starts = 0;
    direct_starts = 0;
    model.set_load(200e-6, 0.0);
    model.set_vout(0.0);

    // Power-up with EN low
    wait_edges(6);
    check(!run && !clock_on && !ready && !precharge, "power-up with EN low must end in power-down");

    // Nominal wake at 200 uA from a discharged output
    // One segment fires on about 9.4 of 16 clocks and two on 4.7, so the count
    // falls from four to one.
    wake_and_check("wake 200uA");
    expected = settled_segments("200uA", 4, 200e-6);
    regulate_and_check("regulate 200uA", 1600, expected);
    check_light("regulate 200uA", 1'b0);

    dip_and_check("dip 40mV at 200uA", 0.040);
    regulate_and_check("after the dip", 320, expected);

    glitch_low_in_regulation("glitch low");
    regulate_and_check("after glitches", 320, expected);

    long_low_pulse("long low pulse");
    wait_edges(120);
    check(ready, "recovery after a long low pulse: READY not back");

    power_down_and_check("power-down");
    glitch_high_in_power_down("glitch high");

    // Re-wake with the output still charged, light load
    // One segment fires on about one clock in 16
    model.set_load(20e-6, 0.0);
    wake_and_check("re-wake 20uA");
    regulate_and_check("regulate 20uA", 1600, settled_segments("20uA", 4, 20e-6));
    check_light("regulate 20uA", 1'b1);
    check(dut.core.light === 1'b1, "power-down 20uA: not in the light-load state when EN fell");
    power_down_and_check("power-down 20uA");

    // Slow precharge, so the precharge ends on either phase
    for (int k = 0; k < 4; k++) begin
      model.set_load(200e-6, 0.0);
      model.set_vout(0.0);
      set_precharge(0.42 + k * 0.02);
      wake_and_check($sformatf("slow precharge %0d", k));
      regulate_and_check($sformatf("regulate after slow precharge %0d", k), 320, expected);
      power_down_and_check($sformatf("power-down after slow precharge %0d", k));
    end
    set_precharge(1.0);

    // Weak power train, four segments needed
    // At 23 pF a fire of four segments lifts VOUT by 14 mV, so they fire on about
    // 11 of 16 clocks, and three would need 15.
    model.set_load(200e-6, 0.0);
    model.seg_g = 23e-12;
    model.set_vout(0.0);
    wake_and_check("wake weak");
    regulate_and_check("regulate weak", 1600, settled_segments("weak", 4, 200e-6));

    // Load steps within regulation, from four segments down to one and back
    model.set_load(20e-6, 0.0);
    model.seg_g = 110e-12;
    wait_edges(400);
    regulate_and_check("step to 20uA", 800, settled_segments("step to 20uA", 4, 20e-6));
    check_light("step to 20uA", 1'b1);
    step_from_light("light step to 200uA", 200e-6);
    regulate_and_check("step to 200uA", 800, settled_segments("step to 200uA", 1, 200e-6));

    // Light load, one fire in about 160 clocks
    model.set_load(2e-6, 0.0);
    wait_edges(400);
    regulate_and_check("step to 2uA", 1600, settled_segments("step to 2uA", 1, 2e-6));
    check_light("step to 2uA", 1'b1);
    power_down_and_check("power-down after steps");

    check(aligned_starts > 0 && direct_starts > 0,
          $sformatf("S3 started %0d times after an extra fire and %0d times directly; both must occur",
                    aligned_starts, direct_starts));

    // Low supply
    // At 1.08 V one segment lifts VOUT by only 8.9 mV against 10 mV of load a
    // clock, so 200 uA needs two, which fire on about 9 of 16 clocks.
    set_supply(1.08);
    model.set_load(20e-6, 0.0);
    wake_and_check("wake 1.08V 20uA");
    regulate_and_check("regulate 1.08V 20uA", 800, settled_segments("1.08V 20uA", 4, 20e-6));
    model.set_load(200e-6, 0.0);
    wait_edges(400);
    regulate_and_check("regulate 1.08V 200uA", 1600, settled_segments("1.08V 200uA", segments(), 200e-6));
    power_down_and_check("power-down 1.08V");

    // Low supply near the load where one segment fires on about 14 of 16 clocks
    // and two on about 7. In SETTLE's windows of 4 the count can then cycle
    // between one and two, depending on how the fires fall into the windows,
    // so READY must come from SETTLE's time-out. Each load wakes from 0 V.
    for (int load = 136; load <= 152; load += 2) begin
      model.set_load(load * 1e-6, 0.0);
      model.set_vout(0.0);
      wake_and_check($sformatf("wake 1.08V %0duA", load));
      power_down_and_check($sformatf("power-down 1.08V %0duA", load));
    end

    // High supply
    // At 1.32 V one segment lifts VOUT by 25 mV, so it carries 200 uA on about 6 of
    // 16 clocks, and the count falls to one.
    set_supply(1.32);
    wake_and_check("wake 1.32V 200uA");
    wait_edges(200);
    regulate_and_check("regulate 1.32V 200uA", 1600, settled_segments("1.32V 200uA", 4, 200e-6));
    power_down_and_check("power-down 1.32V");
    set_supply(1.2);

    // Wakes at every load from none to full, at each supply
    foreach (wake_supplies[s]) foreach (wake_loads[l]) wake_at(wake_supplies[s], wake_loads[l]);
    set_supply(1.2);

    // Start from unknown states
    // Outputs may be unknown for the first 40 clocks after each forced start.
    en = 1'b1;
    model.set_vout(0.5);
    unknown_start = 1'b1;
    force dut.core.state = 3'bx;
    force dut.core.fire_count = 4'bx;
    force dut.core.phase = 4'bx;
    #(PERIOD);
    release dut.core.state;
    release dut.core.fire_count;
    release dut.core.phase;
    wait_edges(40);
    unknown_start = 1'b0;
    check(run, "from an unknown state with EN high the controller did not wake");
    wait_edges(400);
    check(ready, "from an unknown state with EN high READY did not rise");
    regulate_and_check("regulate after unknown start", 320, expected);

    en = 1'b0;
    unknown_start = 1'b1;
    force dut.core.state = 3'bx;
    force dut.core.en_count = 2'bx;
    force dut.core.active = 3'bx;
    #(PERIOD);
    release dut.core.state;
    release dut.core.en_count;
    release dut.core.active;
    wait_edges(40);
    unknown_start = 1'b0;
    check(!run && !clock_on && phase == 4'd0, "from an unknown state with EN low the controller did not reach power-down");

    check(power_ups >= 8 && reset_mismatches == 0,
          $sformatf("%0d power-ups of the core, %0d left it outside its power-down state", power_ups, reset_mismatches));

    $display("S3 starts: %0d after an extra fire, %0d directly", aligned_starts, direct_starts);
    check(light_counter_moves == 0,
          $sformatf("the decision counter moved on %0d clocks in the light-load state", light_counter_moves));
    $display("light-load clocks %0d, decision counter moves in them %0d", light_clocks, light_counter_moves);
    $display("failures = %0d", failures);
    $finish;
  end

  // Run-time limit
  initial begin
    #3ms;
    $display("FAIL: run-time limit reached");
    $display("failures = %0d", failures + 1);
    $finish;
  end

endmodule
