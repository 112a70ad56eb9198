// Power cycling of the controller core, included in the testbenches around dut.
// The core's registers hold nothing while the header is off and come up at random
// when it turns on. An RTL flop takes an asynchronous reset only at its edge, so
// the power-up also replays the falling edge of reset_n (and of the decision
// counter's and the fire run's clears) that the reset level gives the cells as
// their rail comes up. The fire run clears with the decision and carries
// nothing, so it is not part of the power-down state.
integer core_seed = 11;
int     power_ups = 0;
int     reset_mismatches = 0;
logic [43:0] powered_down;

function automatic logic [43:0] core_registers();
  return {dut.core.en_meta, dut.core.en_sync, dut.core.state, dut.core.en_count, dut.core.sequence_count,
          dut.core.counting, dut.core.active, dut.core.stable_count, dut.core.settle_blocks, dut.core.light,
          dut.core.run, dut.core.run2, dut.core.run3, dut.core.hold3, dut.core.boost12, dut.core.boost3,
          dut.core.precharge,
          dut.core.ready, dut.core.clock_on, dut.core.decision_count, dut.core.fire_count, dut.core.phase};
endfunction

logic [63:0] core_value;

task set_core_registers(input bit unknown);
  core_value = unknown ? 64'bx : {$random(core_seed), $random(core_seed)};
  force dut.core.en_meta = core_value[0];
  force dut.core.en_sync = core_value[1];
  force dut.core.state = core_value[4:2];
  force dut.core.en_count = core_value[6:5];
  force dut.core.sequence_count = core_value[13:7];
  force dut.core.counting = core_value[14];
  force dut.core.active = core_value[17:15];
  force dut.core.stable_count = core_value[19:18];
  force dut.core.settle_blocks = core_value[21:20];
  force dut.core.run = core_value[22];
  force dut.core.run2 = core_value[23];
  force dut.core.run3 = core_value[24];
  force dut.core.hold3 = core_value[25];
  force dut.core.boost12 = core_value[26];
  force dut.core.boost3 = core_value[27];
  force dut.core.precharge = core_value[28];
  force dut.core.ready = core_value[29];
  force dut.core.clock_on = core_value[30];
  force dut.core.control_gate.enable_latched = core_value[31];
  force dut.core.fire_gate.enable_latched = core_value[32];
  force dut.core.upper_gate.enable_latched = core_value[33];
  force dut.core.decision_count = core_value[37:34];
  force dut.core.fire_count = core_value[41:38];
  force dut.core.phase = core_value[45:42];
  force dut.core.run_pairs = core_value[47:46];
  force dut.core.light = core_value[48];
  #0.001;
  release dut.core.en_meta;
  release dut.core.en_sync;
  release dut.core.state;
  release dut.core.en_count;
  release dut.core.sequence_count;
  release dut.core.counting;
  release dut.core.active;
  release dut.core.stable_count;
  release dut.core.settle_blocks;
  release dut.core.run;
  release dut.core.run2;
  release dut.core.run3;
  release dut.core.hold3;
  release dut.core.boost12;
  release dut.core.boost3;
  release dut.core.precharge;
  release dut.core.ready;
  release dut.core.clock_on;
  release dut.core.control_gate.enable_latched;
  release dut.core.fire_gate.enable_latched;
  release dut.core.upper_gate.enable_latched;
  release dut.core.decision_count;
  release dut.core.fire_count;
  release dut.core.phase;
  release dut.core.run_pairs;
  release dut.core.light;
endtask

// The registers as the header turns off are the power-down state that the
// reset must give again. The decision counter's clear falls on the same edge as
// the header's enable, so a clear that is already low counts as done.
always @(negedge dut.power_on) begin
  powered_down = core_registers();
  if (dut.core.count_enable === 1'b0) powered_down[11:8] = 4'd0;
  #0.001;
  if (!dut.power_on) set_core_registers(1'b1);
end

always @(posedge dut.power_on) begin
  power_ups++;
  force dut.reset_n = 1'b1;
  force dut.core.count_enable = 1'b1;
  force dut.core.run_clear_n = 1'b1;
  set_core_registers(1'b0);
  release dut.reset_n;
  release dut.core.count_enable;
  release dut.core.run_clear_n;
  #0.001;
  if (!$isunknown(powered_down) && core_registers() !== powered_down) begin
    reset_mismatches++;
    $display("FAIL at %0t ns: reset state %h, power-down state %h", $time, core_registers(), powered_down);
  end
end
