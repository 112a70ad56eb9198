import hashlib
import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import controller_power as power  # noqa: E402
from controller_power import PowerError  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
NETLIST = CASES / "routed_core.v"
SPEF = CASES / "routed_core.spef"
CELLS = CASES / "small_cells.spice"

needs_yosys = pytest.mark.skipif(shutil.which("yosys") is None, reason="needs yosys")
needs_icarus = pytest.mark.skipif(shutil.which("iverilog") is None or not all(path.is_file() for path in
                                                                            power.CELL_MODELS),
                                  reason="needs Icarus Verilog and the kit's cell models")


# routed netlist and its sources

def stamped(tmp_path, text="module a; endmodule\n"):
    (tmp_path / "rtl.sv").write_text(text)
    digest = hashlib.sha256(text.encode()).hexdigest()
    (tmp_path / "sources.sha256").write_text(f"{digest}  rtl.sv\n")
    (tmp_path / "core.v").write_text("")
    (tmp_path / "core.spef").write_text("")
    return tmp_path / "core.v", tmp_path / "core.spef", tmp_path / "sources.sha256"


def test_fresh_routed_netlist_passes(tmp_path):
    power.check_routed(*stamped(tmp_path), root=tmp_path)


def test_stale_missing_or_garbled_routed_netlist_fails(tmp_path):
    netlist, spef, sources = stamped(tmp_path)
    (tmp_path / "rtl.sv").write_text("module a; wire b; endmodule\n")
    with pytest.raises(PowerError, match="made from another rtl.sv"):
        power.check_routed(netlist, spef, sources, root=tmp_path)
    sources.write_text("not a checksum\n")
    with pytest.raises(PowerError, match="can't read"):
        power.check_routed(netlist, spef, sources, root=tmp_path)
    sources.write_text("")
    with pytest.raises(PowerError, match="lists no source"):
        power.check_routed(netlist, spef, sources, root=tmp_path)
    spef.unlink()
    with pytest.raises(PowerError, match="make routed"):
        power.check_routed(netlist, spef, sources, root=tmp_path)


# cells and wiring

def test_cell_pins_keep_the_subckt_order():
    pins = power.cell_pins(CELLS.read_text())
    assert pins["sg13g2_dfrbpq_1"] == ["Q", "CLK", "D", "RESET_B", "VDD", "VSS"]
    assert pins["sg13g2_dlhq_1"] == ["Q", "D", "GATE", "VDD", "VSS"]
    assert pins["sg13g2_tiehi"] == ["L_HI", "VDD", "VSS"]
    with pytest.raises(PowerError, match="no .subckt"):
        power.cell_pins("* nothing here\n")


def test_stubs_carry_the_signal_pins_and_need_the_supplies_last():
    stubs = power.cell_stubs({"sg13g2_inv_1": ["Y", "A", "VDD", "VSS"]})
    assert stubs.startswith("module sg13g2_inv_1(Y, A);\n")
    with pytest.raises(PowerError, match="VDD VSS"):
        power.cell_stubs({"sg13g2_inv_1": ["VDD", "Y", "A", "VSS"]})


def test_spef_total_capacitance_by_net():
    found = power.spef_capacitance(SPEF.read_text())
    assert found == pytest.approx({"_0_": 2e-15, "_1_": 1.5e-15, "count[0]": 1e-15, "gate.latched": 0.5e-15,
                                   "phase[1]": 0.25e-15})
    femto = SPEF.read_text().replace("*C_UNIT 1 PF", "*C_UNIT 1 FF")
    assert power.spef_capacitance(femto)["_0_"] == pytest.approx(2e-18)


def test_garbled_spef_fails():
    text = SPEF.read_text()
    with pytest.raises(PowerError, match="C_UNIT"):
        power.spef_capacitance(text.replace("*C_UNIT 1 PF", ""))
    with pytest.raises(PowerError, match="C_UNIT"):
        power.spef_capacitance(text.replace("*C_UNIT 1 PF", "*C_UNIT 1 KF"))
    with pytest.raises(PowerError, match="can't read"):
        power.spef_capacitance(text.replace("*D_NET *2 0.0015", "*D_NET *2 lots"))
    with pytest.raises(PowerError, match="capacitance of"):
        power.spef_capacitance(text.replace("*D_NET *2 0.0015", "*D_NET *2 -0.0015"))
    with pytest.raises(PowerError, match="name map"):
        power.spef_capacitance(text.replace("*D_NET *2 0.0015", "*D_NET *9 0.0015"))
    with pytest.raises(PowerError, match="no \\*D_NET"):
        power.spef_capacitance(text.split("*D_NET")[0])


@needs_yosys
def test_core_from_write_spice_with_wiring(tmp_path):
    text, ports, parts = power.core_netlist(tmp_path, NETLIST, SPEF, CELLS)
    lines = text.splitlines()
    assert lines[0] == ".SUBCKT stackcap_core clk en reset_n ready phase.1 phase.0 VDD VSS"
    assert lines[-1] == ".ENDS stackcap_core"
    assert ports == [("clk", "input"), ("en", "input"), ("reset_n", "input"), ("ready", "output"),
                     ("phase_1", "output"), ("phase_0", "output")]
    # the kit's pin order with the supplies last, and a clock-load buffer's open output
    assert any(line.endswith(" count_1_ _1_ _4_ reset_n VDD VSS sg13g2_dfrbpq_1") for line in lines)
    assert any(line.endswith(" gate.latched en clk VDD VSS sg13g2_dlhq_1") for line in lines)
    assert any(line.endswith(" _NC0 _0_ VDD VSS sg13g2_buf_1") for line in lines)
    capacitors = {line.split()[1]: float(line.split()[3]) for line in lines if line.startswith("cwire")}
    assert capacitors == pytest.approx({"_0_": 2e-15, "_1_": 1.5e-15, "count_0_": 1e-15, "gate.latched": 0.5e-15,
                                        "phase.1": 0.25e-15})
    assert parts["wire_f"] == pytest.approx(5.25e-15)
    assert parts["cells"] == 10
    storage = {cell_pins["Q"]: cell for _, cell, cell_pins in parts["storage"]}
    assert storage == {"count[0]": "sg13g2_dfrbpq_1", "count[1]": "sg13g2_dfrbpq_1", "gate.latched": "sg13g2_dlhq_1"}
    assert parts["nodes"]["count[1]"] == "count_1_"
    assert "clk" not in parts["nodes"] and "phase[1]" not in parts["nodes"]
    assert parts["references"]["count[0]"] == "dut.\\count[0] "
    assert parts["references"]["phase[1]"] == "dut.\\phase [1]"


@needs_yosys
def test_wiring_of_an_unknown_net_or_cell_fails(tmp_path):
    spef = tmp_path / "extra.spef"
    spef.write_text(SPEF.read_text().replace("*D_NET phase\\[1\\]", "*D_NET lost_net"))
    with pytest.raises(PowerError, match="lost_net is not in the netlist"):
        power.core_netlist(tmp_path / "a", NETLIST, spef, CELLS)
    cells = tmp_path / "cells.spice"
    cells.write_text(CELLS.read_text().replace(".subckt sg13g2_buf_1 X A VDD VSS\n.ends\n", ""))
    with pytest.raises(PowerError, match="yosys|not in the kit"):
        power.core_netlist(tmp_path / "b", NETLIST, SPEF, cells)
    with pytest.raises(PowerError, match="missing"):
        power.core_netlist(tmp_path / "c", tmp_path / "absent.v", SPEF, CELLS)


GATE = """* a power gate in the project's pin style, devices left out
.subckt power_gate VIN VSS VDD_CORE CLK EN RESET_N READY
+ PHASE1 PHASE0
.ends power_gate
"""


@needs_yosys
def test_core_sits_on_its_own_rail_behind_the_gate(tmp_path):
    (tmp_path / "gate.sp").write_text(GATE)
    text, ports, _ = power.netlist_subckt(tmp_path, NETLIST, SPEF, CELLS, tmp_path / "gate.sp")
    lines = text.splitlines()
    assert ports == [("clk", "input"), ("en", "input"), ("ready", "output"), ("phase_1", "output"),
                     ("phase_0", "output")]
    start = lines.index(".subckt stackcap_ctrl clk en ready phase_1 phase_0 VDD VSS")
    assert lines[start + 1] == "xgate VDD VSS rail clk en reset_n ready phase_1 phase_0 power_gate"
    assert lines[start + 2] == "xcore clk en reset_n ready phase_1 phase_0 rail VSS stackcap_core"
    (tmp_path / "gate.sp").write_text(GATE.replace(" PHASE0", ""))
    with pytest.raises(PowerError, match="no clamp"):
        power.netlist_subckt(tmp_path, NETLIST, SPEF, CELLS, tmp_path / "gate.sp")


# logic state

def ripple_changes(clocks, period=50e-9):
    """Reset for one clock, then a free-running clock with EN high for the clocks given."""
    clock, _, _ = power.clocked([0] * clocks, period, 0.0)
    return {"clk": (False, clock), "en": (False, [(0.3 * period, True)]), "reset_n": (False, [(1.05 * period, True)])}


@needs_yosys
@needs_icarus
def test_logic_trace_counts_on_the_kit_models(tmp_path):
    _, _, parts = power.core_netlist(tmp_path / "core", NETLIST, SPEF, CELLS)
    probes = ["count[1]", "count[0]", "phase[0]", "ready", "_1_"]
    trace = power.logic_trace(tmp_path / "logic", ripple_changes(7), probes, parts["references"], 50e-9, NETLIST)
    assert [round(when * 1e9, 1) for when, _ in trace] == [37.5, 87.5, 137.5, 187.5, 237.5, 287.5, 337.5]
    counts = [int(levels["count[1]"] + levels["count[0]"], 2) for _, levels in trace]
    # reset until 52.5 ns, then one count at every falling edge, the second stage rippling from the first
    assert counts == [0, 1, 2, 3, 0, 1, 2]
    assert all(levels["phase[0]"] == levels["count[0]"] for _, levels in trace)
    assert all(levels["_1_"] != levels["count[0]"] for _, levels in trace)
    # the latch is open while clk is high, and closes with EN high
    assert trace[-1][1]["ready"] == "1"


@needs_yosys
@needs_icarus
def test_initial_conditions_from_the_trace(tmp_path):
    _, _, parts = power.core_netlist(tmp_path / "core", NETLIST, SPEF, CELLS)
    watched = sorted({net for _, _, pins in parts["storage"] for net in pins.values()} | set(parts["nodes"]))
    trace = power.logic_trace(tmp_path / "logic", ripple_changes(3), watched, parts["references"], 50e-9, NETLIST)
    _, levels = trace[1]
    assert levels["count[0]"] == "1" and levels["count[1]"] == "0"
    lines = power.initial_conditions(parts["storage"], parts["nodes"], levels, 1.2)
    instance = next(name for name, _, pins in parts["storage"] if pins["Q"] == "count[0]").lower()
    # the flop's clock pin is high after the falling edge, so its master holds Q
    assert f".ic v(xctrl.xcore.{instance}.net5)=1.2" in lines
    assert f".ic v(xctrl.xcore.{instance}.net4)=1.2" in lines
    assert f".ic v(xctrl.xcore.{instance}.net6)=0" in lines
    assert ".ic v(xctrl.xcore.count_0_)=1.2" in lines and ".ic v(xctrl.xcore._1_)=0" in lines
    levels["count[1]"] = "x"
    with pytest.raises(PowerError, match="unknown"):
        power.initial_conditions(parts["storage"], parts["nodes"], levels, 1.2)


@needs_icarus
def test_logic_trace_of_a_broken_netlist_fails(tmp_path):
    broken = tmp_path / "broken.v"
    broken.write_text(NETLIST.read_text().replace("sg13g2_inv_1 _2_", "sg13g2_nothing _2_"))
    references = {"_0_": "dut.\\_0_ "}
    with pytest.raises(PowerError, match="iverilog"):
        power.logic_trace(tmp_path, ripple_changes(3), ["_0_"], references, 50e-9, broken)


def test_window_boundary_needs_ready_and_a_clear_counter():
    levels = {"ready": "1", "decision_count[0]": "0", "decision_count[1]": "0"}
    assert power.window_boundary(levels)
    assert not power.window_boundary({**levels, "decision_count[1]": "1"})
    assert not power.window_boundary({**levels, "ready": "0"})
    assert not power.window_boundary({**levels, "decision_count[0]": "x"})
    with pytest.raises(PowerError, match="no net"):
        power.window_boundary({"ready": "1"})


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


def test_regulated_start_lengths_and_decisions():
    for segments, settle in ((1, 32), (2, 16), (3, 16), (4, 16)):
        bits, en_clock = power.regulated_start(segments)
        wake = power.QUIET_CLOCKS + power.QUALIFY_CLOCKS + power.WAKE_CLOCKS + 1
        assert len(bits) == wake + settle and en_clock == power.QUIET_CLOCKS
        # the decision that ends the precharge is the first one after the wake, and is above VREF
        assert bits[wake - 1] == 0 and bits[wake - 2] == 1
    with pytest.raises(PowerError, match="segment count"):
        power.regulated_start(5)


def test_run_is_spliced_one_clock_after_the_regulated_start():
    period = 50e-9
    time, clk, en, below = power.pattern_run(2, 8, 1.2)
    run = {name: power.transitions(time, wave, 0.6) for name, wave in (("clk", clk), ("en", en), ("below", below))}
    changes, offset = power.spliced(run, 2, period)
    length = len(power.regulated_start(2)[0]) * period
    # the run starts with the clock high, so its first fall gets a rising edge one clock after the last one
    assert offset == pytest.approx(length + period / 2 - run["clk"][1][0][0])
    clock = changes["clk"][1]
    rises = [when for when, level in clock if level]
    assert length in rises
    falls = [when for when, level in clock if not level]
    assert np.allclose(np.diff(falls), period, rtol=0.02)
    assert changes["reset_n"] == (False, [(pytest.approx(1.05 * period), True)])
    low = {**run, "en": power.transitions(time, np.zeros_like(en), 0.6)}
    with pytest.raises(PowerError, match="EN is low"):
        power.spliced(low, 2, period)


# power of the halves

def test_halves_power_and_spread():
    found = {"i_ctrl_0": -5e-6, "i_buf_0": -2e-6, "i_copy_0": -1e-6,
             "i_ctrl_1": -6e-6, "i_buf_1": -2e-6, "i_copy_1": -1e-6}
    halves = power.halves_power(found, 1.2, 2)
    # the controller's own supply plus what the buffers spend charging its pins
    assert halves == pytest.approx([7.2e-6, 8.4e-6])
    assert power.spread_pct(halves) == pytest.approx(1.2 / 7.8 * 100)
    assert power.spread_pct(halves[::-1]) == pytest.approx(1.2 / 7.8 * 100)
    with pytest.raises(PowerError, match="two halves"):
        power.spread_pct(halves[:1])
    with pytest.raises(PowerError, match="not positive"):
        power.spread_pct([1e-6, -1e-6])
    with pytest.raises(KeyError):
        power.halves_power({"i_ctrl_0": -5e-6}, 1.2, 1)


def test_replay_refuses_a_slice_outside_the_run(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* empty\n")
    time, clk, en, below = power.pattern_run(2, 20, 1.2)
    with pytest.raises(PowerError, match="not inside"):
        power.replay_power(time, clk, en, below, 0.5e-6, 2e-6, header, 1.2, tmp_path, segments=2)
    with pytest.raises(PowerError, match="no corner header"):
        power.replay_power(time, clk, en, below, 0.1e-6, 0.5e-6, tmp_path / "absent", 1.2, tmp_path, segments=2)
    with pytest.raises(PowerError, match="empty"):
        power.replay_power(time, clk, en, below, 0.5e-6, 0.1e-6, header, 1.2, tmp_path, segments=2)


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


def test_other_failures_are_not_retried(monkeypatch, tmp_path):
    calls = []

    def fake(folder, text, wanted, stem, transient_start):
        calls.append(text)
        raise power.PowerError("ngspice failed: ['Error: no such vector']")

    monkeypatch.setattr(power, "_simulate", fake)
    with pytest.raises(power.PowerError):
        power.simulate(tmp_path, ".options method=gear reltol=1e-3\n", ["i_ctrl"])
    assert len(calls) == 1
