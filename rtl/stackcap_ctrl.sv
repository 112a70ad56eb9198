`timescale 1ns / 1ps

// The stackcap controller wakes the power train, regulates it by pulse-density
// modulation and puts it back to power-down when EN falls. On every falling clock
// edge in regulation it toggles the phase of each active segment if the comparator
// found VOUT below VREF, and it adds or drops a segment from the share of fires in a
// window of decisions. To save power only the EN synchroniser and the first stage of
// the decision counter see every clock, and every other register group is clocked
// through its own latch-based gate only when one of its bits is about to change.

module stackcap_ctrl (
  input  logic       clk,
  input  logic       en,
  input  logic       below,
  output logic [3:0] phase,
  output logic       run,
  output logic       stage12,
  output logic       clamp,
  output logic       clock_on,
  output logic       ready
);

  // State encoding
  // Each step of the wake changes one bit, and state[2] is high only in the two
  // regulating states, so it can hold the decision counter in reset by itself.
  localparam logic [2:0] OFF       = 3'b000;
  localparam logic [2:0] PRECHARGE = 3'b001;
  localparam logic [2:0] STARTUP   = 3'b011;
  localparam logic [2:0] FULL      = 3'b010;
  localparam logic [2:0] SETTLE    = 3'b110;
  localparam logic [2:0] REGULATE  = 3'b111;

  localparam int PRECHARGE_CLOCKS = 4;
  localparam int STARTUP_CLOCKS   = 16;

  logic       en_meta, en_sync;
  logic [2:0] state, state_next;
  logic [1:0] en_count, en_count_next;
  logic [3:0] sequence_count, sequence_count_next;
  logic       run_next, stage12_next, clamp_next, ready_next;
  logic [3:1] active, active_next;
  logic [1:0] stable_count, stable_count_next;
  logic [3:0] decision_count;
  logic [3:0] fire_count, fire_count_next;
  logic [3:0] phase_next;

  logic       awake, en_change, going_off, regulating, window_end;
  logic       fire;
  logic [4:0] window_fires;
  logic       more, fewer, count_changed;
  logic [3:1] active_up, active_down;

  // EN synchroniser
  always_ff @(negedge clk) begin
    en_meta <= en;
    en_sync <= en_meta;
  end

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
  // outside SETTLE and REGULATE by state[2], which comes straight from a flop.
  always_ff @(negedge clk or negedge state[2])
    if (!state[2]) decision_count[0] <= 1'b0;
    else           decision_count[0] <= ~decision_count[0];

  for (genvar i = 1; i < 4; i++) begin : ripple
    always_ff @(negedge decision_count[i-1] or negedge state[2])
      if (!state[2]) decision_count[i] <= 1'b0;
      else           decision_count[i] <= ~decision_count[i];
  end

  assign regulating = (state == SETTLE) || (state == REGULATE);

  assign window_end = ((state == SETTLE) && (decision_count[1:0] == 2'd3))
                   || ((state == REGULATE) && (decision_count == 4'd15));

  // Fire decision
  // STARTUP fires on every clock. FULL fires until the first decision above VREF,
  // which also ends it, and the regulating states fire on every decision below VREF.
  always_comb begin
    case (state)
      STARTUP:                fire = 1'b1;
      FULL, SETTLE, REGULATE: fire = below;
      default:                fire = 1'b0;
    endcase
  end

  // Segment count
  assign window_fires = {1'b0, fire_count} + {4'd0, below};

  always_comb begin
    if (state == SETTLE) begin
      more  = (window_fires == 5'd4);
      fewer = (window_fires < 5'd2);
    end else begin
      more  = (window_fires > 5'd12);
      fewer = (window_fires < 5'd6);
    end
  end

  assign active_up   = {active[2:1], 1'b1};
  assign active_down = {1'b0, active[3:2]};

  always_comb begin
    active_next       = active;
    stable_count_next = stable_count;
    count_changed     = 1'b0;
    if (!regulating || going_off) begin
      active_next       = 3'b111;
      stable_count_next = 2'd0;
    end else if (window_end) begin
      if (more && active != 3'b111) begin
        active_next   = active_up;
        count_changed = 1'b1;
      end else if (fewer && active != 3'b000) begin
        active_next   = active_down;
        count_changed = 1'b1;
      end
      if (count_changed)
        stable_count_next = 2'd0;
      else if (stable_count != 2'd2)
        stable_count_next = stable_count + 2'd1;
    end
  end

  // State machine
  // Leaving SETTLE waits for a window end on a 16-decision boundary, so the
  // first REGULATE window is a whole one.
  always_comb begin
    state_next          = state;
    sequence_count_next = 4'd0;
    case (state)
      OFF:
        if (en_change) state_next = PRECHARGE;
      PRECHARGE:
        if (sequence_count == 4'(PRECHARGE_CLOCKS - 1)) state_next = STARTUP;
        else sequence_count_next = sequence_count + 4'd1;
      STARTUP:
        if (sequence_count == 4'(STARTUP_CLOCKS - 1)) state_next = FULL;
        else sequence_count_next = sequence_count + 4'd1;
      FULL:
        if (!below) state_next = SETTLE;
      SETTLE:
        if (window_end && stable_count_next == 2'd2 && decision_count == 4'd15)
          state_next = REGULATE;
      REGULATE:
        state_next = REGULATE;
      default:
        state_next = OFF;
    endcase
    if (going_off) begin
      state_next          = OFF;
      sequence_count_next = 4'd0;
    end
  end

  always_comb begin
    run_next     = (state_next == STARTUP) || (state_next == FULL)
                || (state_next == SETTLE) || (state_next == REGULATE);
    stage12_next = (state_next == FULL) || (state_next == SETTLE)
                || (state_next == REGULATE);
    clamp_next   = (state_next == STARTUP);
    ready_next   = (state_next == REGULATE);
  end

  // Phase and fire tally
  always_comb begin
    if (state_next == OFF) begin
      phase_next      = 4'd0;
      fire_count_next = 4'd0;
    end else begin
      phase_next      = phase ^ ({active, 1'b1} & {4{fire}});
      if (!regulating || state_next != state || window_end)
        fire_count_next = 4'd0;
      else
        fire_count_next = fire_count + {3'd0, fire};
    end
  end

  // Gated register groups
  // A group's gated clock rises at the falling edges of clk on which the group
  // changes, so these registers also switch on the falling edge.
  logic control_enable, fire_enable;
  logic control_clock, fire_clock;

  assign control_enable = {state_next, en_count_next, sequence_count_next, run_next,
                           stage12_next, clamp_next, ready_next, active_next,
                           stable_count_next}
                       != {state, en_count, sequence_count, run, stage12, clamp,
                           ready, active, stable_count};
  assign fire_enable    = {phase_next, fire_count_next} != {phase, fire_count};

  stackcap_clock_gate control_gate (.clk, .enable(control_enable), .gated(control_clock));
  stackcap_clock_gate fire_gate    (.clk, .enable(fire_enable),    .gated(fire_clock));

  always_ff @(posedge control_clock) begin
    state          <= state_next;
    en_count       <= en_count_next;
    sequence_count <= sequence_count_next;
    run            <= run_next;
    stage12        <= stage12_next;
    clamp          <= clamp_next;
    ready          <= ready_next;
    active         <= active_next;
    stable_count   <= stable_count_next;
  end

  always_ff @(posedge fire_clock) begin
    phase      <= phase_next;
    fire_count <= fire_count_next;
  end

  // Clock request
  // The clock runs while the controller is awake and while any register is
  // still to change, so a short EN pulse or a power-up in a stray state is
  // always cleaned up before the input clock gate closes.
  assign clock_on = awake || en_meta || en_sync || control_enable || fire_enable;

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
