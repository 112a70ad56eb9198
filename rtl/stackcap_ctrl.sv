`timescale 1ns / 1ps

// The stackcap controller in two power domains. The core sits behind a header
// switch that is on while EN or the core's clock_on is high, so in power-down
// only the header's gate drive and a two-flop reset synchroniser stay powered from
// VIN. The core comes up in a random state, so its flops are held in reset until
// the second rising clock edge after the header turns on, and its outputs are
// clamped low until then. cells/power_gate.sp is this always-on part on the
// kit's cells; here it is a model for the benches and the co-simulation.

module stackcap_ctrl (
  input  logic       clk,
  input  logic       en,
  input  logic       below,
  output logic [3:0] phase,
  output logic       run,
  output logic       run1,
  output logic       run2,
  output logic       run3,
  output logic       hold3,
  output logic       boost12,
  output logic       boost3,
  output logic       precharge,
  output logic       clock_on,
  output logic       ready
);

  logic       power_on, reset_n, isolate;
  logic [1:0] reset_sync;
  logic [3:0] core_phase;
  logic       core_run, core_run1, core_run2, core_run3, core_hold3, core_boost12, core_boost3;
  logic       core_precharge, core_clock_on, core_ready;

  // Header enable
  assign power_on = en || clock_on;

  // Reset synchroniser
  // It releases the core on a rising edge, half a clock away from the falling
  // edges on which every core register switches, so recovery and removal have
  // 25 ns each way. Its clock stops once the core is released, so it draws
  // nothing in regulation; the gated clock can only be cut short after the
  // rising edge that set the second stage.
  logic sync_clock;

  assign sync_clock = clk && isolate;

  always_ff @(posedge sync_clock or negedge power_on)
    if (!power_on) reset_sync <= 2'b00;
    else           reset_sync <= {reset_sync[0], 1'b1};

  assign reset_n = reset_sync[1];
  assign isolate = !reset_sync[1];

  stackcap_core core (
    .clk, .reset_n, .en, .below,
    .phase(core_phase), .run(core_run), .run1(core_run1), .run2(core_run2), .run3(core_run3),
    .hold3(core_hold3), .boost12(core_boost12), .boost3(core_boost3), .precharge(core_precharge),
    .clock_on(core_clock_on), .ready(core_ready)
  );

  // Isolation clamps
  assign phase     = core_phase & {4{!isolate}};
  assign run       = core_run && !isolate;
  assign run1      = core_run1 && !isolate;
  assign run2      = core_run2 && !isolate;
  assign run3      = core_run3 && !isolate;
  assign hold3     = core_hold3 && !isolate;
  assign boost12   = core_boost12 && !isolate;
  assign boost3    = core_boost3 && !isolate;
  assign precharge = core_precharge && !isolate;
  assign clock_on  = core_clock_on && !isolate;
  assign ready     = core_ready && !isolate;

endmodule

// The stackcap controller core wakes the power train stage by stage, regulates it by
// pulse-density modulation and puts it back to power-down when EN falls. On every
// falling clock edge in regulation each active segment toggles its phase if the
// comparator found VOUT below VREF, and at the end of each window of decisions the
// segment count moves on the share of fires; a run of four or five fires in a
// row adds a segment, and each further pair of fires in the run another. At
// light load, with one segment and a sparse window, the window logic stops and
// only the fire path and the EN synchroniser run, until a run of three or four
// fires brings it back. Only the first EN synchroniser stage, the first stage of
// the ripple decision counter (holding its count at light load) and two
// clock-gate latches see every clock.
// The rest sits in gated groups: segment 0's phase and the fire tally on fires
// and tally clears, the other segments' phases behind a second gate that opens
// only while one of them runs, and the control registers on wake steps, EN
// changes and segment-count updates. The reset puts every register in its
// power-down state.

module stackcap_core (
  input  logic       clk,
  input  logic       reset_n,
  input  logic       en,
  input  logic       below,
  output logic [3:0] phase,
  output logic       run,
  output logic       run1,
  output logic       run2,
  output logic       run3,
  output logic       hold3,
  output logic       boost12,
  output logic       boost3,
  output logic       precharge,
  output logic       clock_on,
  output logic       ready
);

  // State encoding
  // state[2] is high from PRECHARGE on, which is where boost12 may be raised.
  localparam logic [2:0] OFF       = 3'b000;
  localparam logic [2:0] BOOT      = 3'b001;
  localparam logic [2:0] RAIL1     = 3'b011;
  localparam logic [2:0] RAIL2     = 3'b010;
  localparam logic [2:0] PRECHARGE = 3'b110;
  localparam logic [2:0] ALIGN     = 3'b111;
  localparam logic [2:0] SETTLE    = 3'b101;
  localparam logic [2:0] REGULATE  = 3'b100;

  localparam int BOOT_CLOCKS      = 4;
  localparam int RAIL_CLOCKS      = 8;
  localparam int UNBOOSTED_FIRES  = 4;
  localparam int PRECHARGE_CLOCKS = 127;

  logic       en_meta, en_sync;
  logic [2:0] state, state_next;
  logic [1:0] en_count, en_count_next;
  logic [6:0] sequence_count, sequence_count_next;
  logic       counting, counting_next;
  logic [3:1] active, active_next;
  logic [1:0] stable_count, stable_count_next;
  logic [1:0] settle_blocks, settle_blocks_next;
  logic       light, light_next;
  logic       run_next, run2_next, run3_next, hold3_next, boost12_next, boost3_next;
  logic       precharge_next, ready_next, clock_on_next;
  logic [3:0] decision_count;
  logic [3:0] fire_count, fire_count_next;
  logic [3:0] phase_next;

  logic       awake, en_change, going_off, window_end, last_window;
  logic       fire, wake_fire, s3_fire, fast_add, precharge_timeout, fire_clock;
  logic [3:0] fire_mask;
  logic       more, fewer, count_changed;

  // EN synchroniser
  // Only the first stage sees every clock. It samples on the rising edge, so it
  // has half a clock to settle and changes half a clock clear of the gated
  // clocks. The second stage sits in the control group, which is clocked
  // whenever the two stages differ.
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) en_meta <= 1'b0;
    else          en_meta <= en;

  // EN qualification
  // EN is acted on at the third consecutive synchronised sample that disagrees
  // with the present state, so a pulse that spans at most two clock edges
  // (any pulse shorter than two clocks) is ignored in both directions.
  assign awake     = (state != OFF);
  assign en_change = (en_sync != awake) && (en_count == 2'd2);
  assign going_off = awake && en_change;

  always_comb begin
    if (en_change)
      en_count_next = 2'd0;
    else if (en_sync != awake)
      en_count_next = en_count + 2'd1;
    else
      en_count_next = 2'd0;
  end

  // Decision counter
  // A ripple counter, so only its first stage sees every clock. It is held clear
  // outside SETTLE and REGULATE by counting, which comes straight from a flop,
  // and by the reset. It counts on the rising edge, half a clock ahead of the
  // decisions, so decision i of a window reads i + 1 and the ripple has settled
  // long before the gated clocks read it.
  logic count_enable;

  assign count_enable = counting && reset_n;

  // At light load the counter holds at 0, where the state was entered.
  always_ff @(posedge clk or negedge count_enable)
    if (!count_enable) decision_count[0] <= 1'b0;
    else               decision_count[0] <= decision_count[0] ^ !light;

  for (genvar i = 1; i < 4; i++) begin : ripple
    always_ff @(negedge decision_count[i-1] or negedge count_enable)
      if (!count_enable) decision_count[i] <= 1'b0;
      else               decision_count[i] <= ~decision_count[i];
  end

  assign last_window = (decision_count == 4'd0);
  assign window_end  = counting && !light && (decision_count[1:0] == 2'd0)
                    && ((state == SETTLE) || last_window);

  // Fire decision
  // The wake fires every segment on every clock, except on the decision that
  // ends the output precharge, whether VOUT has reached VREF or time is up.
  // Regulation fires the active segments on every decision below VREF.
  always_comb begin
    wake_fire = 1'b0;
    s3_fire   = 1'b0;
    case (state)
      RAIL1, RAIL2, ALIGN: wake_fire = 1'b1;
      PRECHARGE:           wake_fire = below && !precharge_timeout;
      SETTLE, REGULATE:    s3_fire   = below;
      default:             ;
    endcase
    if (going_off) begin
      wake_fire = 1'b0;
      s3_fire   = 1'b0;
    end
  end

  assign fire      = wake_fire || s3_fire;
  assign fire_mask = wake_fire ? 4'b1111 : {active, 1'b1};

  // Run of fires
  // A two-bit count, on the fire clock, of segment 0's falling phase edges in a
  // run of fires, held clear while the decision is above VREF and set back to
  // one by each add. The comparator settles within 15 ns of the rising edge and
  // holds its decision through the low phase, so the clear is released at least
  // 10 ns ahead of the fire clock.
  logic       run_clear_n;
  logic [1:0] run_pairs;

  assign run_clear_n = below && reset_n;

  always_ff @(posedge fire_clock or negedge run_clear_n)
    if (!run_clear_n)                       run_pairs <= 2'd0;
    else if (fast_add)                      run_pairs <= 2'd1;
    else if (phase[0] && run_pairs != 2'd3) run_pairs <= run_pairs + 2'd1;

  // A load step that the present count cannot follow shows as fires on every
  // decision. The first fire after segment 0's second falling edge of a run (the
  // fourth or fifth fire in a row) adds a segment, and so does every second fire
  // after it while the run lasts, so the count reaches four at the eighth or
  // ninth fire. A count that carries the load makes such a run too after a dip
  // that it recovers only over several fires, so a run adds one segment at a
  // time and the windows shed what it added.
  assign fast_add = counting && s3_fire && (run_pairs == 2'd2) && (active != 3'b111);

  // Segment count
  // Evaluated only at a window end. SETTLE uses windows of 4 decisions and
  // REGULATE windows of 16; the decision at the window end is included, so
  // "more than 12 fires" is 13 counted, or 12 and a fire now.
  always_comb begin
    if (state == SETTLE) begin
      more  = (fire_count == 4'd3) && below;
      fewer = (fire_count == 4'd0) || ((fire_count == 4'd1) && !below);
    end else begin
      more  = (fire_count > 4'd12) || ((fire_count == 4'd12) && below);
      fewer = (fire_count < 4'd5) || ((fire_count == 4'd5) && !below);
    end
  end

  always_comb begin
    active_next       = active;
    stable_count_next = stable_count;
    count_changed     = 1'b0;
    if (!counting || going_off) begin
      active_next       = 3'b111;
      stable_count_next = 2'd0;
    end else if (fast_add) begin
      active_next       = {active[2:1], 1'b1};
      count_changed     = 1'b1;
      stable_count_next = 2'd0;
    end else if (window_end) begin
      if (more && active != 3'b111) begin
        active_next   = {active[2:1], 1'b1};
        count_changed = 1'b1;
      end else if (fewer && active != 3'b000) begin
        active_next   = {1'b0, active[3:2]};
        count_changed = 1'b1;
      end
      if (count_changed)
        stable_count_next = 2'd0;
      else if (stable_count != 2'd2)
        stable_count_next = stable_count + 2'd1;
    end
  end

  // Light-load state
  // Entered at a REGULATE window end that finds one segment, fewer than five
  // fires and a count that has held for two windows, so the count has nowhere
  // lower to go. The decision counter and the fire tally then stop, while every
  // decision below VREF still fires at once. The third or fourth fire in a row
  // leaves, with the counter starting a whole window, and the run goes on to
  // add segments if the load needs them.
  logic light_exit;

  assign light_exit = s3_fire && (run_pairs != 2'd0);

  always_comb begin
    light_next = light;
    if (!counting || going_off || light_exit)
      light_next = 1'b0;
    else if (window_end && (state == REGULATE) && (active == 3'b000) && fewer && (stable_count == 2'd2))
      light_next = 1'b1;
  end

  // SETTLE time-out
  // Near the load where one more segment halves the share of fires, the count
  // can cycle between two values in windows of 4 (one segment near 100 uA at
  // ss_cold fires on about 9 clocks in 10, two on fewer than 2 in 4), so it
  // never holds for two windows. SETTLE therefore also ends after its fourth
  // 16-decision block, and REGULATE's wider hysteresis settles the count.
  always_comb begin
    settle_blocks_next = 2'd0;
    if (state == SETTLE)
      settle_blocks_next = settle_blocks + {1'b0, window_end && last_window && settle_blocks != 2'd3};
  end

  // State machine
  // PRECHARGE ends on the first decision above VREF, or after PRECHARGE_CLOCKS
  // when the load takes more than the precharge gives. S3 starts only at an edge
  // after which every phase is 0, because its pair has been held in that
  // position; ALIGN fires once more when the precharge ended on phase 1.
  // Leaving SETTLE waits for a window end on a 16-decision boundary, so the
  // first REGULATE window is a whole one, and for a fire after the precharge or,
  // at no load, a whole second block of decisions above VREF.
  logic precharge_done, settled, regulating;

  assign precharge_timeout = (sequence_count == 7'(PRECHARGE_CLOCKS - 1));
  assign precharge_done    = !below || precharge_timeout;
  assign settled           = window_end && last_window && (stable_count_next == 2'd2 || settle_blocks == 2'd3);
  assign regulating        = boost3 || (sequence_count != 7'd0) || s3_fire || (settle_blocks != 2'd0);

  always_comb begin
    state_next          = state;
    sequence_count_next = 7'd0;
    case (state)
      OFF:
        if (en_change) state_next = BOOT;
      BOOT:
        if (sequence_count == 7'(BOOT_CLOCKS - 1)) state_next = RAIL1;
        else sequence_count_next = sequence_count + 7'd1;
      RAIL1:
        if (sequence_count == 7'(RAIL_CLOCKS - 1)) state_next = RAIL2;
        else sequence_count_next = sequence_count + 7'd1;
      RAIL2:
        if (sequence_count == 7'(RAIL_CLOCKS - 1)) state_next = PRECHARGE;
        else sequence_count_next = sequence_count + 7'd1;
      PRECHARGE:
        if (precharge_done) state_next = (phase == 4'd0) ? SETTLE : ALIGN;
        else sequence_count_next = sequence_count + 7'd1;
      ALIGN:
        state_next = SETTLE;
      SETTLE: begin
        // sequence_count tallies the unboosted S3 fires from here on
        sequence_count_next = sequence_count + {6'd0, s3_fire && !boost3};
        if (settled && regulating) state_next = REGULATE;
      end
      REGULATE: begin
        sequence_count_next = sequence_count + {6'd0, s3_fire && !boost3};
        state_next = REGULATE;
      end
      default:
        state_next = OFF;
    endcase
    if (going_off) begin
      state_next          = OFF;
      sequence_count_next = 7'd0;
    end
  end

  // Outputs
  // The precharge follows the comparator on every clock until S3 starts, so a
  // light load does not carry VOUT far past VREF while the rails build.
  // A boost is raised together with the first fire it applies to: boost12 at
  // the first PRECHARGE decision, boost3 at the fifth S3 fire.
  always_comb begin
    counting_next  = (state_next == SETTLE) || (state_next == REGULATE);
    run_next       = (state_next != OFF) && (state_next != BOOT);
    run2_next      = run_next && (state_next != RAIL1);
    run3_next      = counting_next;
    hold3_next     = run_next && !counting_next;
    precharge_next = ((state_next == BOOT) || (state_next == RAIL1)
                   || (state_next == RAIL2) || (state_next == PRECHARGE)) && below;
    boost12_next   = run2_next && state[2];
    boost3_next    = counting_next
                  && (boost3 || (s3_fire && sequence_count == 7'(UNBOOSTED_FIRES)));
    ready_next     = (state_next == REGULATE);
    clock_on_next  = (state_next != OFF) || en || en_meta || (en_count_next != 2'd0);
  end

  // Phase and fire tally
  // Segment 0's phase and the tally are clocked on a fire, or to clear the tally
  // at a window end or on the way out. Away from those edges the D inputs are
  // built without the decision, so the comparator's output does not ripple into
  // the registers. The other phases are clocked only on fires that move them.
  logic fire_clear, upper_enable;

  assign fire_clear = !counting || window_end || (state_next == OFF);

  always_comb begin
    if (state_next == OFF) begin
      phase_next      = 4'd0;
      fire_count_next = 4'd0;
    end else begin
      phase_next      = phase ^ (fire_mask & {4{fire || !fire_clear}});
      fire_count_next = (fire_clear || light) ? 4'd0 : fire_count + 4'd1;
    end
  end

  assign upper_enable = (fire && fire_mask[1]) || ((state_next == OFF) && (phase[3:1] != 3'd0));

  // Gated register groups
  // A group's gated clock rises at the falling edges of clk on which the group
  // changes, so these registers also switch on the falling edge. In steady
  // regulation the control group changes only at a window end that moves the
  // segment count or its stability tally, on a run of fires, or when EN moves.
  // Any other state clocks it on every edge.
  logic control_enable, fire_enable;
  logic control_clock, upper_clock;

  assign control_enable = (en_meta != en_sync) || (en_sync != awake) || (en_count != 2'd0)
                       || (state != REGULATE) || !boost3 || fast_add || (light && light_exit)
                       || (window_end && (count_changed || stable_count != 2'd2 || light_next));
  assign fire_enable    = fire || ((fire_count != 4'd0) && fire_clear)
                       || ((state_next == OFF) && (phase != 4'd0));

  stackcap_clock_gate control_gate (.clk, .enable(control_enable), .gated(control_clock));
  stackcap_clock_gate fire_gate    (.clk, .enable(fire_enable),    .gated(fire_clock));
  stackcap_pulse_gate upper_gate   (.clk(fire_clock), .enable(upper_enable), .gated(upper_clock));

  // Power-down state, which is also the reset state
  always_ff @(posedge control_clock or negedge reset_n)
    if (!reset_n) begin
      en_sync        <= 1'b0;
      state          <= OFF;
      en_count       <= 2'd0;
      sequence_count <= 7'd0;
      counting       <= 1'b0;
      active         <= 3'b111;
      stable_count   <= 2'd0;
      settle_blocks  <= 2'd0;
      light          <= 1'b0;
      run            <= 1'b0;
      run2           <= 1'b0;
      run3           <= 1'b0;
      hold3          <= 1'b0;
      boost12        <= 1'b0;
      boost3         <= 1'b0;
      precharge      <= 1'b0;
      ready          <= 1'b0;
      clock_on       <= 1'b0;
    end else begin
      en_sync        <= en_meta;
      state          <= state_next;
      en_count       <= en_count_next;
      sequence_count <= sequence_count_next;
      counting       <= counting_next;
      active         <= active_next;
      stable_count   <= stable_count_next;
      settle_blocks  <= settle_blocks_next;
      light          <= light_next;
      run            <= run_next;
      run2           <= run2_next;
      run3           <= run3_next;
      hold3          <= hold3_next;
      boost12        <= boost12_next;
      boost3         <= boost3_next;
      precharge      <= precharge_next;
      ready          <= ready_next;
      clock_on       <= clock_on_next;
    end

  assign run1 = run;

  always_ff @(posedge fire_clock or negedge reset_n)
    if (!reset_n) begin
      phase[0]   <= 1'b0;
      fire_count <= 4'd0;
    end else begin
      phase[0]   <= phase_next[0];
      fire_count <= fire_count_next;
    end

  always_ff @(posedge upper_clock or negedge reset_n)
    if (!reset_n) phase[3:1] <= 3'd0;
    else          phase[3:1] <= phase_next[3:1];

endmodule

// Clock gate for falling-edge registers. The latch is open while clk is high and
// holds through the low phase, so the gated clock rises exactly at the falling
// edges of clk where the enable was high.
module stackcap_clock_gate (
  input  logic clk,
  input  logic enable,
  output logic gated
);

  logic enable_latched;

  always_latch
    if (clk) enable_latched = enable;

  assign gated = ~clk & enable_latched;

endmodule

// Clock gate on a gated clock's pulses. The latch is open while the incoming
// clock is low and holds through its pulse, so it switches only on fires.
module stackcap_pulse_gate (
  input  logic clk,
  input  logic enable,
  output logic gated
);

  logic enable_latched;

  always_latch
    if (!clk) enable_latched = enable;

  assign gated = clk & enable_latched;

endmodule
