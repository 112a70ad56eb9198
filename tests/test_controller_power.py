import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import controller_power as power  # noqa: E402
from controller_power import PowerError  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def small():
    pins = power.cell_pins((CASES / "small_cells.spice").read_text())
    return power.spice_subckt((CASES / "small_netlist.v").read_text(), pins)


# netlist mapping

def test_cell_pins_keep_the_subckt_order():
    pins = power.cell_pins((CASES / "small_cells.spice").read_text())
    assert pins["sg13g2_dfrbpq_1"] == ["Q", "CLK", "D", "RESET_B", "VDD", "VSS"]
    assert pins["sg13g2_inv_1"] == ["Y", "A", "VDD", "VSS"]
    assert pins["sg13g2_tiehi"] == ["L_HI", "VDD", "VSS"]


def test_instances_follow_the_library_pin_order():
    text, ports = small()
    lines = text.splitlines()
    assert lines[0] == ".subckt stackcap_core clk en q q_copy state_1 state_0 VDD VSS"
    assert ports == [("clk", "input"), ("en", "input"), ("q", "output"), ("q_copy", "output"),
                     ("state_1", "output"), ("state_0", "output")]
    assert "x1 n_0 clk VDD VSS sg13g2_inv_1" in lines
    assert "x2 state_1 n_0 en n_inner_flag VDD VSS sg13g2_dfrbpq_1" in lines
    assert "x4 state_0 state_1 VDD VSS sg13g2_inv_1" in lines
    assert lines[-1] == ".ends"


def test_tie_cells_are_real_and_port_aliases_are_wires():
    text, _ = small()
    assert "x3 n_inner_flag VDD VSS sg13g2_tiehi" in text.splitlines()
    wires = [line.split()[1:3] for line in text.splitlines() if line.startswith("rwire")]
    assert sorted(map(sorted, wires)) == [["q", "q_copy"], ["q", "state_1"]]


def test_internal_alias_is_one_node():
    netlist = (CASES / "small_netlist.v").read_text().replace(".Y(_0_)", ".Y(_9_)")
    netlist = netlist.replace("  assign q = state[1];", "  assign q = state[1];\n  assign _0_ = _9_;")
    text, _ = power.spice_subckt(netlist, power.cell_pins((CASES / "small_cells.spice").read_text()))
    assert "x1 n_9 clk VDD VSS sg13g2_inv_1" in text.splitlines()
    assert "x2 state_1 n_9 en n_inner_flag VDD VSS sg13g2_dfrbpq_1" in text.splitlines()


def test_missing_pin_unknown_cell_and_constant_fail():
    pins = power.cell_pins((CASES / "small_cells.spice").read_text())
    netlist = (CASES / "small_netlist.v").read_text()
    with pytest.raises(PowerError, match="missing"):
        power.spice_subckt(netlist.replace("    .D(en),\n", ""), pins)
    with pytest.raises(PowerError, match="not in the kit"):
        power.spice_subckt(netlist.replace("sg13g2_inv_1 _1_", "sg13g2_inv_9 _1_"), pins)
    with pytest.raises(PowerError, match="constant"):
        power.spice_subckt(netlist.replace(".D(en)", ".D(1'h1)"), pins)
    with pytest.raises(PowerError, match="open"):
        power.spice_subckt(netlist.replace(".D(en)", ".D()"), pins)


def test_garbled_or_missing_inputs_fail(tmp_path):
    pins = power.cell_pins((CASES / "small_cells.spice").read_text())
    with pytest.raises(PowerError, match="no module"):
        power.spice_subckt("module other(a); input a; endmodule", pins)
    with pytest.raises(PowerError, match="no kit cell"):
        power.spice_subckt("module stackcap_core(a); input a; wire a; endmodule", pins)
    with pytest.raises(PowerError, match="no .subckt"):
        power.cell_pins("* nothing here\n")
    with pytest.raises(PowerError, match="missing"):
        power.netlist_subckt(tmp_path / "absent.v", CASES / "small_cells.spice")


# power gate around the core

GATE = """* a power gate in the project's pin style, devices left out
.subckt power_gate VIN VSS VDD_CORE CLK EN RESET_N Q
+ Q_COPY STATE_1 STATE_0
.ends power_gate
"""


def gated_core(tmp_path, gate_text=GATE):
    netlist = (CASES / "small_netlist.v").read_text()
    netlist = netlist.replace("module stackcap_core(clk, en,", "module stackcap_core(clk, reset_n, en,")
    netlist = netlist.replace("  input en;", "  input reset_n;\n  wire reset_n;\n  input en;")
    (tmp_path / "core.v").write_text(netlist)
    (tmp_path / "gate.sp").write_text(gate_text)
    return power.netlist_subckt(tmp_path / "core.v", CASES / "small_cells.spice", tmp_path / "gate.sp")


def test_core_sits_on_its_own_rail_behind_the_gate(tmp_path):
    text, ports = gated_core(tmp_path)
    lines = text.splitlines()
    assert ports == [("clk", "input"), ("en", "input"), ("q", "output"), ("q_copy", "output"),
                     ("state_1", "output"), ("state_0", "output")]
    start = lines.index(".subckt stackcap_ctrl clk en q q_copy state_1 state_0 VDD VSS")
    assert lines[start + 1] == "xgate VDD VSS rail clk en reset_n q q_copy state_1 state_0 power_gate"
    assert lines[start + 2] == "xcore clk reset_n en q q_copy state_1 state_0 rail VSS stackcap_core"


def test_every_core_output_needs_a_clamp(tmp_path):
    with pytest.raises(PowerError, match="no clamp"):
        gated_core(tmp_path, GATE.replace(" STATE_0", ""))
    with pytest.raises(PowerError, match="meet no core output"):
        gated_core(tmp_path, GATE.replace(" STATE_0", " STATE_0 EXTRA"))
    with pytest.raises(PowerError, match="no reset_n"):
        power.netlist_subckt(CASES / "small_netlist.v", CASES / "small_cells.spice", tmp_path / "gate.sp")


# stimulus

def test_transitions_find_crossings_in_both_directions():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    v = np.array([0.0, 1.2, 1.2, 0.0, 0.0])
    start, changes = power.transitions(t, v, 0.6)
    assert start is False
    assert changes == [(0.5, True), (2.5, False)]
    start, changes = power.transitions(t, 1.2 - v, 0.6)
    assert start is True
    assert changes == [(0.5, False), (2.5, True)]


def test_transitions_refuse_garbled_arrays():
    with pytest.raises(PowerError):
        power.transitions([0.0, 1.0], [0.0, float("nan")], 0.6)
    with pytest.raises(PowerError):
        power.transitions([0.0, 1.0, 2.0], [0.0, 1.2], 0.6)
    with pytest.raises(PowerError):
        power.transitions([0.0, 2.0, 1.0], [0.0, 1.2, 0.0], 0.6)


def test_pwl_keeps_only_changes_inside_the_window():
    text = power.pwl(False, [(1e-9, True), (5e-9, False), (20e-9, True)], 1.2, 2e-9, 10e-9)
    values = [float(word) for word in text[4:-1].split()]
    assert values[:2] == [2e-9, 1.2]
    times, levels = values[2::2], values[3::2]
    assert levels == [1.2, 0.0]
    assert times[0] == pytest.approx(5e-9 - power.EDGE / 2)
    assert times[1] == pytest.approx(5e-9 + power.EDGE / 2)


def test_preamble_lengths_and_decisions():
    period = 50e-9
    for segments, settle in ((1, 32), (2, 16), (3, 16), (4, 16)):
        clock, enable, below, length = power.preamble(segments, True, period)
        wake = power.QUIET_CLOCKS + power.QUALIFY_CLOCKS + power.WAKE_CLOCKS + 1
        assert length == pytest.approx((wake + settle) * period)
        assert len(enable) == 1
        # the decision that ends the precharge is the first one after the wake, and is above VREF
        assert below[wake - 1] == (pytest.approx((wake - 1 + 0.1) * period), False)
        assert below[wake - 2][1] is True
    clock, enable, below, length = power.preamble(None, False, period)
    assert enable == [] and length == pytest.approx(power.QUIET_CLOCKS * period)
    with pytest.raises(PowerError, match="segment count"):
        power.preamble(5, True, period)


def test_replay_refuses_a_slice_outside_the_run(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* empty\n")
    time, clk, en, below = power.pattern_run(2, 20, 1.2)
    with pytest.raises(PowerError, match="not inside"):
        power.replay_power(time, clk, en, below, 0.5e-6, 2e-6, header, 1.2, tmp_path, segments=2)
    with pytest.raises(PowerError, match="no corner header"):
        power.replay_power(time, clk, en, below, 0.1e-6, 0.5e-6, tmp_path / "absent", 1.2, tmp_path, segments=2)


# simulation

@pytest.mark.skipif(shutil.which("ngspice") is None, reason="needs ngspice")
def test_failed_simulation_raises(tmp_path):
    with pytest.raises(PowerError, match="ngspice failed|printed no"):
        power.simulate(tmp_path, "* broken\nv1 a 0 1\nr1 a 0 nonsense\n.control\ntran 1n 10n\n.endc\n.end\n", ["i_ctrl"])


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="needs ngspice")
def test_missing_measure_raises(tmp_path):
    deck = "* fine\nv1 a 0 1\nr1 a 0 1k\n.control\ntran 1n 10n\nmeas tran i_one avg i(v1)\n.endc\n.end\n"
    found = power.simulate(tmp_path, deck, ["i_one"])
    assert found["i_one"] == pytest.approx(-1e-3, rel=1e-3)
    with pytest.raises(PowerError, match="printed no i_two"):
        power.simulate(tmp_path, deck, ["i_two"])


# logic state for the initial conditions

LIBERTY_FLOP = """
library (small) {
  cell (sg13g2_inv_1) {
    pin (A) { direction : "input"; }
    pin (Y) { direction : "output"; function : "!A"; }
  }
  cell (sg13g2_dfrbpq_1) {
    pin (Q) { direction : "output"; function : "IQ"; }
    pin (CLK) { direction : "input"; clock : true; }
    pin (D) { direction : "input"; }
    pin (RESET_B) { direction : "input"; }
    ff (IQ,IQN) {
      clear : "!RESET_B";
      clocked_on : "CLK";
      next_state : "D";
    }
  }
  cell (sg13g2_tiehi) {
    pin (L_HI) { direction : "output"; function : "1"; }
  }
}
"""


def test_logic_netlist_follows_the_falling_edge_flop():
    logic = power.LogicNetlist((CASES / "small_netlist.v").read_text(), LIBERTY_FLOP)
    logic.set_inputs({"clk": 1, "en": 1})
    assert logic.output("q") == 0
    logic.set_inputs({"clk": 0})
    assert logic.output("q") == 1 and logic.output("state[0]") == 0
    logic.set_inputs({"en": 0})
    logic.set_inputs({"clk": 1})
    assert logic.output("q") == 1
    logic.run({"clk": [(1.0, False), (2.0, True)]}, 1.5)
    assert logic.output("q") == 0


def test_initial_conditions_set_master_and_slave():
    logic = power.LogicNetlist((CASES / "small_netlist.v").read_text(), LIBERTY_FLOP)
    logic.set_inputs({"clk": 1, "en": 1})
    logic.set_inputs({"clk": 0})
    lines = power.initial_conditions(logic, 1.2)
    # the flop's clock pin is high after the falling edge, so the master holds Q
    assert ".ic v(xctrl.x2.net5)=1.2" in lines
    assert ".ic v(xctrl.x2.net4)=1.2" in lines
    assert ".ic v(xctrl.x2.net6)=0" in lines


def test_a_stopped_replay_runs_again_at_the_tighter_tolerance(monkeypatch, tmp_path):
    seen = []

    def fake(folder, text, wanted, stem, transient_start):
        seen.append(text)
        if len(seen) == 1:
            error = power.PowerError("ngspice failed: ['doAnalyses: TRAN:  Timestep too small']")
            error.cpu_seconds = 7.0
            raise error
        return {"i_ctrl": -1e-6, "cpu_seconds": 5.0, "retried": False}

    monkeypatch.setattr(power, "_simulate", fake)
    found = power.simulate(tmp_path, "x\n.options method=gear reltol=1e-3\n.end\n", ["i_ctrl"])
    assert seen[1] == "x\n.options method=gear reltol=3e-4\n.end\n"
    assert found["retried"] and found["cpu_seconds"] == 12.0


def test_a_replay_stopped_twice_runs_with_a_short_largest_step(monkeypatch, tmp_path):
    seen = []

    def fake(folder, text, wanted, stem, transient_start):
        seen.append(text)
        if len(seen) < 3:
            error = power.PowerError("ngspice failed: ['doAnalyses: TRAN:  Timestep too small']")
            error.cpu_seconds = 7.0
            raise error
        return {"i_ctrl": -1e-6, "cpu_seconds": 5.0, "retried": False}

    monkeypatch.setattr(power, "_simulate", fake)
    deck = ".options method=gear reltol=1e-3\ntran 5e-09 8e-07\n.end\n"
    found = power.simulate(tmp_path, deck, ["i_ctrl"])
    assert seen[2] == ".options method=gear reltol=3e-4\ntran 5e-09 8e-07 0 2e-10\n.end\n"
    assert found["retried"] and found["cpu_seconds"] == 19.0

    # a third stop is an error
    seen.clear()
    monkeypatch.setattr(power, "_simulate", lambda *args: (_ for _ in ()).throw(
        power.PowerError("ngspice failed: ['Timestep too small']")))
    with pytest.raises(power.PowerError):
        power.simulate(tmp_path, deck, ["i_ctrl"])


def failing(monkeypatch, message):
    """_simulate replaced by one that always fails with message, and the decks it was given."""
    calls = []

    def fake(folder, text, wanted, stem, transient_start):
        calls.append(text)
        raise power.PowerError(f"ngspice failed: ['{message}']")

    monkeypatch.setattr(power, "_simulate", fake)
    return calls


def test_other_failures_are_not_retried(monkeypatch, tmp_path):
    calls = failing(monkeypatch, "Error: no such vector")
    with pytest.raises(power.PowerError):
        power.simulate(tmp_path, ".options method=gear reltol=1e-3\ntran 5e-09 8e-07\n", ["i_ctrl"])
    assert len(calls) == 1


def test_a_replay_that_starts_at_the_tighter_tolerance_goes_straight_to_the_short_step(monkeypatch, tmp_path):
    calls = failing(monkeypatch, "doAnalyses: TRAN:  Timestep too small")
    with pytest.raises(power.PowerError):
        power.simulate(tmp_path, f".options method=gear reltol={power.RETRY_RELTOL}\ntran 5e-09 8e-07\n",
                       ["i_ctrl"])
    assert calls == [f".options method=gear reltol={power.RETRY_RELTOL}\ntran 5e-09 8e-07\n",
                     f".options method=gear reltol={power.RETRY_RELTOL}\ntran 5e-09 8e-07 0 2e-10\n"]


def test_the_deck_carries_the_tolerance_it_is_given():
    ports = [("clk", "input"), ("en", "input"), ("below", "input"), ("ready", "output")]
    stimulus = {name: "dc 0" for name in power.INPUTS}
    for reltol in ("1e-3", "3e-4"):
        text = power.deck(".subckt stackcap_ctrl clk en below ready VDD VSS\n.ends\n", ports, "header.spice", 1.2,
                          stimulus, 1e-6, (0.5e-6, 1e-6), ["ready"], reltol=reltol)
        assert text.count(".options method=gear reltol=") == 1
        assert f".options method=gear reltol={reltol}\n" in text
