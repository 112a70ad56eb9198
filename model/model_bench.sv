`timescale 1ns / 1ps

// Scenario bench of the macro model: +scenario=regulate, step, wake or quiescent
module model_bench;

  localparam real PERIOD = 50.0;
  localparam int  SAMPLES_PER_CLOCK = 4;
  localparam int  MEAN_SAMPLES = 16 * SAMPLES_PER_CLOCK;
  localparam int  TRACE_SAMPLES = 1 << 18;

  function automatic real setting(input string name, input real typical);
    real value;
    if ($value$plusargs({name, "=%g"}, value)) return value;
    return typical;
  endfunction

  // Settings, counts in clocks
  real en_time_us       = setting("en_time_us", 0.3);
  real clock_limit      = setting("clock_limit", 200000);
  real ready_limit      = setting("ready_limit", 20000);
  real steady_clocks    = setting("steady_clocks", 256);
  real window_fires     = setting("window_fires", 32);
  real window_clocks    = setting("window_clocks", 50);
  real step_low         = setting("step_low", 20e-6);
  real step_high        = setting("step_high", 200e-6);
  real step_clocks      = setting("step_clocks", 2000);
  real after_ready_us   = setting("after_ready_us", 5.0);
  real quiet_delay_clocks    = setting("quiet_delay_clocks", 100);
  real quiet_clocks     = setting("quiet_clocks", 400);

  logic clk = 1'b0;
  logic en = 1'b0;
  logic ready;
  real  vout;

  stackcap_macro macro (.clk, .en, .ready, .vout);

  // The clock edges sit 12.5 ns off the 25 ns grid so that EN never meets one
  initial begin
    #(PERIOD / 4);
    forever #(PERIOD / 2) clk = ~clk;
  end

  // Clock limit
  longint clocks = 0;

  always @(posedge clk) begin
    clocks++;
    if (clocks > clock_limit) $fatal(1, "clock limit of %0.0f clocks reached", clock_limit);
  end

  function automatic int segments();
    return 1 + macro.controller.core.active[1] + macro.controller.core.active[2]
             + macro.controller.core.active[3];
  endfunction

  // Segment count changes
  int  count_changes = 0;
  real count_changed_at = 0.0;

  always @(macro.controller.core.active) begin
    count_changes++;
    count_changed_at = $realtime;
  end

  // Running mean of VOUT over 16 clocks
  // Sampled four times a clock from the model's exact integral of VOUT while
  // sampling is on. The trace keeps the mean at each sample while recording is on.
  real    integral_ring[MEAN_SAMPLES];
  longint samples = 0;
  real    running_mean;
  logic   sampling = 1'b0;

  real  trace[TRACE_SAMPLES];
  real  trace_start;
  int   trace_length = 0;
  logic recording = 1'b0;

  // VOUT and the segment count at every sample, for plots, with +trace=FILE
  string trace_file;
  int    trace_handle = 0;

  initial
    if ($value$plusargs("trace=%s", trace_file)) begin
      trace_handle = $fopen(trace_file, "w");
      if (trace_handle == 0) $fatal(1, "can't write %s", trace_file);
      $fdisplay(trace_handle, "time_us vout segments");
    end

  always begin
    #(PERIOD / SAMPLES_PER_CLOCK);
    if (sampling) begin
      macro.model.update();
      if (trace_handle != 0)
        $fdisplay(trace_handle, "%.4f %.6f %0d", $realtime * 1e-3, macro.model.vout, segments());
      if (samples >= MEAN_SAMPLES)
        running_mean = (macro.model.vout_integral - integral_ring[samples % MEAN_SAMPLES]) / (16.0 * PERIOD * 1e-9);
      integral_ring[samples % MEAN_SAMPLES] = macro.model.vout_integral;
      samples++;
      if (recording) begin
        if (trace_length == TRACE_SAMPLES) $fatal(1, "trace full after %0d samples", trace_length);
        trace[trace_length] = (samples > MEAN_SAMPLES) ? running_mean : -1.0;
        trace_length++;
      end
    end
  end

  task automatic start_trace();
    @(posedge clk);
    #(PERIOD / SAMPLES_PER_CLOCK / 2);
    trace_start = $realtime + PERIOD / SAMPLES_PER_CLOCK / 2;
    trace_length = 0;
    recording = 1'b1;
  endtask

  // Time in us from start_us to the first sample after which the running mean
  // stays within band of target to the end of the trace
  function automatic real settled_after(input real target, input real band, input real start_us);
    int last_outside;
    last_outside = -1;
    for (int i = 0; i < trace_length; i++)
      if (trace[i] < 0.0 || trace[i] > target + band || trace[i] < target - band) last_outside = i;
    if (last_outside == trace_length - 1)
      $fatal(1, "the running mean of VOUT is outside %.4f +- %.4f V at the end of the run", target, band);
    return (trace_start + (last_outside + 1) * PERIOD / SAMPLES_PER_CLOCK) * 1e-3 - start_us;
  endfunction

  // Wake from a discharged macro
  real en_rise_us, ready_us;

  task automatic wake();
    macro.model.set_vout(0.0);
    #(en_time_us * 1e3 - $realtime) en = 1'b1;
    en_rise_us = $realtime * 1e-3;
    while (!ready) begin
      @(posedge clk);
      if (clocks > ready_limit) $fatal(1, "READY did not rise within %0.0f clocks", ready_limit);
    end
    ready_us = $realtime * 1e-3 - en_rise_us;
  endtask

  task automatic wait_steady_count();
    int seen, held;
    seen = count_changes;
    held = 0;
    while (held < steady_clocks) begin
      @(posedge clk);
      held = (count_changes == seen) ? held + 1 : 0;
      seen = count_changes;
    end
  endtask

  // Snapshot right after a rising edge of phase 0, once the model has taken the toggle
  real    charge_mark, energy_mark, load_mark, vout_mark, time_mark, integral_mark;
  real    ratio_mark, parasitic_mark, clock_mark, leakage_mark, precharge_mark, controller_mark;
  longint toggle_mark, clock_mark_count, fire_mark, change_mark;

  task automatic mark();
    macro.model.read_totals(charge_mark, energy_mark, load_mark, vout_mark, toggle_mark,
                            clock_mark_count, fire_mark);
    time_mark       = $realtime * 1e-9;
    integral_mark   = macro.model.vout_integral;
    ratio_mark      = macro.model.ratio_energy;
    parasitic_mark  = macro.model.parasitic_energy;
    clock_mark      = macro.model.clock_energy;
    leakage_mark    = macro.model.leakage_energy;
    precharge_mark  = macro.model.precharge_energy;
    controller_mark = macro.model.controller_energy;
    change_mark     = macro.model.change_count;
  endtask

  task automatic next_rising_fire();
    @(posedge macro.phase[0]);
    #0.002;
  endtask

  // Regulation
  // The window runs from a rising edge of phase 0 to a later one, so it holds
  // whole periods of segment 0, at least window_fires fires and window_clocks clocks.
  task automatic regulate();
    real    charge, energy, load, level, span, cap_energy, mean;
    longint toggles, clock_total, fires;
    int     changes;

    wake();
    wait_steady_count();
    next_rising_fire();
    mark();
    macro.model.clear_extremes();
    changes = count_changes;
    do begin
      next_rising_fire();
      macro.model.read_totals(charge, energy, load, level, toggles, clock_total, fires);
    end while (fires - fire_mark < window_fires || clock_total - clock_mark_count < window_clocks);

    span = $realtime * 1e-9 - time_mark;
    cap_energy = 0.5 * macro.model.cload * (level * level - vout_mark * vout_mark);
    mean = (macro.model.vout_integral - integral_mark) / span;
    $display("vout_mean = %.6f", mean);
    $display("ripple_mv = %.4f", (macro.model.vout_max - macro.model.vout_min) * 1e3);
    $display("efficiency = %.4f", 100.0 * (load - load_mark + cap_energy) / (energy - energy_mark));
    $display("fire_density = %.6f", real'(fires - fire_mark) / real'(clock_total - clock_mark_count));
    $display("segments = %0d", segments());
    $display("segment_changes = %0d", count_changes - changes);
    $display("decision_changes = %0d", macro.model.change_count - change_mark);
    $display("window_us = %.4f", span * 1e6);
    $display("window_fires = %0d", fires - fire_mark);
    $display("start_us = %.4f", time_mark * 1e6);
    $display("ready_us = %.4f", ready_us);
    $display("power_in_uw = %.6f", (energy - energy_mark) / span * 1e6);
    $display("power_out_uw = %.6f", (load - load_mark + cap_energy) / span * 1e6);
    $display("power_ratio_uw = %.6f", (macro.model.ratio_energy - ratio_mark) / span * 1e6);
    $display("power_parasitic_uw = %.6f", (macro.model.parasitic_energy - parasitic_mark) / span * 1e6);
    $display("power_clock_uw = %.6f", (macro.model.clock_energy - clock_mark) / span * 1e6);
    $display("power_controller_uw = %.6f", (macro.model.controller_energy - controller_mark) / span * 1e6);
    $display("power_leakage_uw = %.6f", (macro.model.leakage_energy - leakage_mark) / span * 1e6);
    $display("power_precharge_uw = %.6f", (macro.model.precharge_energy - precharge_mark) / span * 1e6);
  endtask

  // One load of a step: runs step_clocks, traces the running mean and gives the
  // recovery, the later of the running mean settling within 1% of the mean of
  // the last quarter and the last change of the segment count
  real step_recovery_us, step_final_mean;

  task automatic hold_load(input real current, input string name);
    real step_us, quarter_integral, settle_us, count_us;
    int  changes;

    macro.model.set_load(current, 0.0);
    macro.model.clear_extremes();
    step_us = $realtime * 1e-3;
    changes = count_changes;
    start_trace();
    repeat (int'(step_clocks * 3 / 4)) @(posedge clk);
    macro.model.update();
    quarter_integral = macro.model.vout_integral;
    mark();
    repeat (int'(step_clocks / 4)) @(posedge clk);
    macro.model.update();
    recording = 1'b0;
    step_final_mean = (macro.model.vout_integral - quarter_integral) / ($realtime * 1e-9 - time_mark);

    settle_us = settled_after(step_final_mean, 0.01 * step_final_mean, step_us);
    count_us = (count_changes == changes) ? 0.0 : count_changed_at * 1e-3 - step_us;
    if (count_changes != changes && count_changed_at * 1e-9 >= time_mark)
      $fatal(1, "%s: the segment count still moved in the last quarter of the step", name);
    step_recovery_us = (settle_us > count_us) ? settle_us : count_us;
    $display("recovery_%s_us = %.4f", name, step_recovery_us);
    $display("settle_%s_us = %.4f", name, settle_us);
    $display("segments_%s = %0d", name, segments());
    $display("segment_changes_%s = %0d", name, count_changes - changes);
    $display("vout_mean_%s = %.6f", name, step_final_mean);
  endtask

  task automatic step();
    macro.model.set_load(step_low, 0.0);
    wake();
    wait_steady_count();
    sampling = 1'b1;
    repeat (int'(step_clocks / 4)) @(posedge clk);

    hold_load(step_high, "up");
    $display("dip_mv = %.4f", (macro.model.vref - macro.model.vout_min) * 1e3);
    hold_load(step_low, "down");
    $display("overshoot_mv = %.4f", (macro.model.vout_max - macro.model.vref) * 1e3);
  endtask

  // Wake from a discharged macro, to READY and after_ready_us beyond
  task automatic wake_only();
    real target;
    sampling = 1'b1;
    fork
      wake();
      begin
        #(en_time_us * 1e3 - PERIOD / SAMPLES_PER_CLOCK);
        start_trace();
      end
    join
    #(after_ready_us * 1e3);
    recording = 1'b0;
    target = macro.model.vref;
    $display("wake_us = %.4f", settled_after(target, 0.03 * target, en_rise_us));
    $display("ready_us = %.4f", ready_us);
    $display("vout_peak = %.6f", macro.model.vout_max);
    $display("segments = %0d", segments());
  endtask

  // No load, from a wake with no load
  // The window starts quiet_delay_clocks after the count has held, a quarter clock
  // after a rising edge, and holds quiet_clocks whole clocks.
  task automatic quiescent();
    real    charge, energy, load, level, span;
    longint toggles, clock_total, fires;

    macro.model.set_load(0.0, 0.0);
    wake();
    wait_steady_count();
    repeat (int'(quiet_delay_clocks)) @(posedge clk);
    #(PERIOD / 4);
    mark();
    repeat (int'(quiet_clocks)) @(posedge clk);
    #(PERIOD / 4);
    macro.model.read_totals(charge, energy, load, level, toggles, clock_total, fires);

    span = $realtime * 1e-9 - time_mark;
    $display("iq_ua = %.6f", (energy - energy_mark) / span / macro.model.vin * 1e6);
    $display("vout_mean = %.6f", (macro.model.vout_integral - integral_mark) / span);
    $display("window_clocks = %0d", clock_total - clock_mark_count);
    $display("window_fires = %0d", fires - fire_mark);
    $display("decision_changes = %0d", macro.model.change_count - change_mark);
    $display("segments = %0d", segments());
    $display("ready_us = %.4f", ready_us);
    $display("power_clock_uw = %.6f", (macro.model.clock_energy - clock_mark) / span * 1e6);
    $display("power_controller_uw = %.6f", (macro.model.controller_energy - controller_mark) / span * 1e6);
    $display("power_leakage_uw = %.6f", (macro.model.leakage_energy - leakage_mark) / span * 1e6);
    $display("power_parasitic_uw = %.6f", (macro.model.parasitic_energy - parasitic_mark) / span * 1e6);
  endtask

  string scenario;

  initial begin
    if (!$value$plusargs("scenario=%s", scenario)) $fatal(1, "no +scenario given");
    if (scenario == "regulate") regulate();
    else if (scenario == "step") step();
    else if (scenario == "wake") wake_only();
    else if (scenario == "quiescent") quiescent();
    else $fatal(1, "unknown scenario %s", scenario);
    $display("clocks = %0d", clocks);
    if (trace_handle != 0) $fclose(trace_handle);
    $finish;
  end

endmodule
