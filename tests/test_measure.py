import struct
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import measure  # noqa: E402
from measure import MeasureError  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def write_binary_raw(path, names, table, points=None):
    header = ["Title: test", "Date: none", "Plotname: Transient Analysis", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {points if points is not None else len(table)}", "Variables:"]
    header += [f"\t{index}\t{name}\t{'time' if index == 0 else 'voltage'}" for index, name in enumerate(names)]
    header += ["Binary:"]
    body = b"".join(struct.pack(f"<{len(row)}d", *row) for row in table)
    path.write_bytes(("\n".join(header) + "\n").encode() + body)


# raw files

def test_binary_raw_round_trip(tmp_path):
    table = [(0.0, 1.0, -2.0), (1e-9, 1.5, -2.5), (2e-9, 2.0, -3.0)]
    write_binary_raw(tmp_path / "a.raw", ["time", "v(out)", "i(vin)"], table)
    waves = measure.read_raw(tmp_path / "a.raw")
    assert np.allclose(waves["v(out)"], [1.0, 1.5, 2.0])
    assert np.allclose(measure.vector(waves, "I(VIN)"), [-2.0, -2.5, -3.0])
    assert np.allclose(measure.vector(waves, "v(out)"), waves["v(out)"])


def test_ascii_raw_from_cases():
    waves = measure.read_raw(CASES / "small_ascii.raw")
    assert np.allclose(waves["time"], [0, 1e-9, 2e-9])
    assert np.allclose(waves["vout"], [0.5, 0.6, 0.7])


def test_truncated_raw_fails(tmp_path):
    write_binary_raw(tmp_path / "a.raw", ["time", "v(out)"], [(0.0, 1.0), (1e-9, 1.0)], points=5)
    with pytest.raises(MeasureError, match="fewer stored"):
        measure.read_raw(tmp_path / "a.raw")


def test_missing_and_garbled_raw_fail(tmp_path):
    with pytest.raises(MeasureError, match="no raw file"):
        measure.read_raw(tmp_path / "absent.raw")
    (tmp_path / "b.raw").write_text("Title: x\nNo. Variables: 2\nVariables:\n\t0\n")
    with pytest.raises(MeasureError):
        measure.read_raw(tmp_path / "b.raw")
    write_binary_raw(tmp_path / "c.raw", ["time", "v(out)"], [(1e-9, 1.0), (0.0, 1.0)])
    with pytest.raises(MeasureError, match="not increasing"):
        measure.read_raw(tmp_path / "c.raw")


def test_unsaved_vector_fails():
    with pytest.raises(MeasureError, match="not saved"):
        measure.vector({"time": np.zeros(2)}, "v(nowhere)")


# edges and windows

def test_crossings_find_each_edge_in_its_direction():
    time = np.linspace(0, 4, 401)
    square = np.where((time % 2) < 1, 0.0, 1.0)
    rising = measure.crossings(time, square, 0.5, +1)
    falling = measure.crossings(time, square, 0.5, -1)
    assert np.allclose(rising, [0.995, 2.995], atol=1e-9)
    assert np.allclose(falling, [1.995, 3.995], atol=1e-9)
    assert len(measure.crossings(time, square, 0.5)) == 4


def test_crossing_is_interpolated():
    assert measure.crossings(np.array([0.0, 1.0]), np.array([0.0, 4.0]), 1.0)[0] == pytest.approx(0.25)


def test_firing_window_runs_from_first_to_last_fire():
    fires = [0.5e-6, 1.0e-6, 2.0e-6, 6.5e-6, 7.2e-6]
    assert measure.firing_window(fires, 0.8e-6, 5e-6) == (1.0e-6, 7.2e-6)
    with pytest.raises(MeasureError):
        measure.firing_window(fires, 2.5e-6, 5e-6)


def test_mean_and_integral_of_a_ramp():
    time = np.linspace(0, 10, 11)
    assert measure.integral(time, 2 * time, 0, 10) == pytest.approx(100)
    assert measure.mean(time, 2 * time, 2.5, 7.5) == pytest.approx(10)
    with pytest.raises(MeasureError):
        measure.mean(time, time, 5, 11)


def test_efficiency_counts_extra_power_and_sign():
    time = np.linspace(0, 1e-6, 11)
    vin, iin = np.full(11, 1.2), np.full(11, 1e-3)
    vout, iout = np.full(11, 0.6), np.full(11, 1.5e-3)
    assert measure.efficiency(time, vin, iin, vout, iout, 0, 1e-6) == pytest.approx(75)
    assert measure.efficiency(time, vin, iin, vout, iout, 0, 1e-6, 0.3e-3) == pytest.approx(60)
    with pytest.raises(MeasureError):
        measure.efficiency(time, vin, -iin, vout, iout, 0, 1e-6)


def test_peak_to_peak():
    time = np.linspace(0, 1, 1001)
    wave = 0.6 + 0.02 * np.sin(2 * np.pi * 5 * time)
    assert measure.peak_to_peak(time, wave, 0, 1) == pytest.approx(0.04, rel=1e-3)


def test_share_of_clocks_with_a_fire():
    clocks = np.arange(10) * 50e-9
    events = np.array([1e-9, 1.5e-9, 101e-9, 201e-9, 230e-9])
    firing = measure.edges_with_event(clocks, events, 25e-9)
    assert np.allclose(firing, [0, 100e-9, 200e-9])
    assert measure.share_of(firing, clocks, 0, 500e-9) == pytest.approx(0.3)
    with pytest.raises(MeasureError):
        measure.share_of(firing, clocks, 600e-9, 700e-9)


def test_settle_time_of_an_exponential():
    time = np.linspace(0, 10e-6, 10001)
    wave = 0.6 * (1 - np.exp(-time / 1e-6))
    # within 3% once exp(-t/tau) < 0.03, that is after 3.507 tau
    assert measure.settle_time(time, wave, 0.6, 0.018, 0.0) == pytest.approx(3.507e-6, rel=2e-3)
    assert measure.settle_time(time, wave, 0.6, 0.018, 1e-6) == pytest.approx(2.507e-6, rel=3e-3)


def test_settle_time_uses_the_running_mean():
    time = np.linspace(0, 10e-6, 20001)
    ripple = 0.03 * np.sign(np.sin(2 * np.pi * time / 100e-9))
    wave = np.where(time > 2e-6, 0.6, 0.0) + ripple
    assert measure.settle_time(time, wave, 0.6, 0.018, 0.0, average_over=800e-9) == pytest.approx(2.8e-6, abs=0.06e-6)


def test_settle_time_fails_when_never_settled():
    time = np.linspace(0, 1e-6, 101)
    with pytest.raises(MeasureError, match="still outside"):
        measure.settle_time(time, np.zeros(101), 0.6, 0.018, 0.0)


# netlist and stress

NETLIST = """
.subckt inner A B VSS
xm1 A B VSS VSS sg13_lv_nmos w=1u l=0.13u
xm2 A B mid VSS sg13_lv_pmos w=1u
+ l=0.13u
.ends inner
.subckt outer IN OUT VSS
xi1 IN OUT VSS inner
xi2 OUT n2 VSS inner
.ends outer
"""


def test_flatten_names_nodes_as_ngspice_does():
    devices = measure.flatten(NETLIST, "outer", "xtop", {"in": "a", "out": "b", "vss": "0"})
    paths = [device[0] for device in devices]
    assert paths == ["xtop.xi1.xm1", "xtop.xi1.xm2", "xtop.xi2.xm1", "xtop.xi2.xm2"]
    assert devices[1][1:6] == ("sg13_lv_pmos", "a", "b", "xtop.xi1.mid", "0")
    assert devices[2][2:5] == ("b", "xtop.n2", "0")


def test_flatten_fails_on_unjoined_ports_and_unknown_top():
    with pytest.raises(MeasureError):
        measure.flatten(NETLIST, "outer", "xtop", {"in": "a"})
    with pytest.raises(MeasureError):
        measure.flatten(NETLIST, "absent", "xtop", {})


def stress_case(first, second):
    time = np.array([0.0, 1.0, 2.0])
    waves = {"time": time, "g1": np.array([0, first, 0.0]), "g2": np.array([0, second, 0.0]),
             "d": np.array([0.2, 0.2, 0.2]), "s": np.array([-0.1, 0.0, 0.0])}
    devices = [("m1", "sg13_lv_nmos", "d", "g1", "s", "0", {}), ("m2", "sg13_lv_nmos", "d", "g2", "s", "0", {})]
    return waves, devices


@pytest.mark.parametrize("first,second,where", [(1.3, 1.1, "m1"), (1.1, 1.3, "m2")])
def test_device_stress_picks_the_worst_in_either_order(first, second, where):
    waves, devices = stress_case(first, second)
    worst = measure.device_stress(waves, devices)
    assert worst["vgs"] == (pytest.approx(1.3), where)
    assert worst["vgd"] == (pytest.approx(1.1), where)
    assert worst["vds"][0] == pytest.approx(0.3)


@pytest.mark.parametrize("order", [0, 1])
def test_lowest_n_node_in_either_order(order):
    waves = {"time": np.array([0.0, 1.0]), "a": np.array([0.1, -0.2]), "b": np.array([0.0, -0.05])}
    devices = [("m1", "sg13_lv_nmos", "a", "g", "0", "0"), ("m2", "sg13_lv_nmos", "b", "g", "0", "0"),
               ("m3", "sg13_lv_pmos", "c", "g", "0", "0")]
    if order:
        devices.reverse()
    assert measure.lowest_n_node(waves, devices) == (pytest.approx(-0.2), "a")


def switch_case(off_overdrive, swap):
    time = np.linspace(0, 100e-9, 1001)
    control = np.where(time < 50e-9, 1.2, 0.0)
    other = 1.2 - control
    gate_on = np.where(control > 0, 1.7, off_overdrive)
    waves = {"time": time, "on1": control, "on2": other, "x.xs3a.gmidn": gate_on,
             "x.xs3a.gbot": np.where(other > 0, 1.5, 0.0), "x.xs3a.n": np.full(time.size, 0.6),
             "v": np.full(time.size, 0.62)}
    ports = {"on1": "on1", "on2": "on2", "vss": "0", "v2": "v"}
    devices = [("x.xs3a.xsmidn", "sg13_lv_nmos", "x.xs3a.n", "x.xs3a.gmidn", "v", "0", ports),
               ("x.xs3a.xsbot", "sg13_lv_nmos", "x.xs3a.n", "x.xs3a.gbot", "v", "0", ports)]
    if swap:
        devices.reverse()
    return waves, devices


@pytest.mark.parametrize("swap", [False, True])
def test_switch_drive_states_follow_their_controls(swap):
    waves, devices = switch_case(0.8, swap)
    off, on = measure.switch_drive(waves, devices)
    assert off == (pytest.approx(0.2), "x.xs3a.xsmidn")
    assert on == (pytest.approx(0.9), "x.xs3a.xsbot")


def test_switch_drive_needs_power_switches():
    waves, devices = switch_case(0.0, False)
    with pytest.raises(MeasureError):
        measure.switch_drive(waves, [(path, kind, drain, gate.replace(".g", ".k"), *rest)
                                     for path, kind, drain, gate, *rest in devices])


# gate stress and losses

def test_device_roles():
    cell, ports = "xtop.xseg0.xs3a", {"vout": "vout", "vss": "0"}
    switch = (f"{cell}.x7", "sg13_lv_nmos", f"{cell}.n", f"{cell}.gmidn", "vout", "0", ports)
    charge = (f"{cell}.x8", "sg13_lv_pmos", f"{cell}.xbmidn_top", f"{cell}.gmidn", "vin", f"{cell}.xbmidn_top", ports)
    assert measure.device_role(switch) == "switch"
    assert measure.device_role(charge) == "driver"
    assert measure.device_role(("xtop.xseg0.xs1b.xbmidp.xmtop", "sg13_lv_pmos", "a", "b", "c", "c", {})) == "driver"
    assert measure.device_role(("xtop.xseg0.xdrive3a.xonb_n", "sg13_lv_nmos", "a", "b", "0", "0", {})) == "logic"
    assert measure.device_role(("xtop.xseg0.xphases.xnor1.xn0", "sg13_lv_nmos", "a", "b", "0", "0", {})) == "logic"


def role_case(first, second):
    waves = {"time": np.array([0.0, 1.0, 2.0]), "x.xs1a.gmidn": np.array([0.0, first, 0.0]),
             "g2": np.array([0.0, 0.0, second]), "s": np.zeros(3), "x.xs1a.n": np.array([0.0, -0.2, 0.0])}
    devices = [("x.xs1a.xsmidn", "sg13_lv_nmos", "x.xs1a.n", "x.xs1a.gmidn", "s", "0", {"v1": "s"}),
               ("x.xs1a.xbmidn.xmtop", "sg13_lv_pmos", "s", "g2", "s", "s", {}),
               ("x.xdrive1a.xonb_n", "sg13_lv_nmos", "s", "g2", "s", "0", {})]
    return waves, devices


@pytest.mark.parametrize("first, second, where", [(1.0, 1.5, "x.xs1a.xbmidn.xmtop"), (1.5, 1.0, "x.xs1a.xsmidn")])
def test_gate_stress_picks_the_worst_in_either_order(first, second, where):
    waves, devices = role_case(first, second)
    ratio, path = measure.gate_stress(waves, devices, 1.2, {"switch", "driver"})
    assert path == where
    expected = max(first + 0.2, second) / 1.2
    assert ratio == pytest.approx(expected)


def test_gate_stress_keeps_roles_apart():
    waves, devices = role_case(1.0, 1.5)
    ratio, path = measure.gate_stress(waves, devices, 1.2, {"switch"})
    assert path == "x.xs1a.xsmidn" and ratio == pytest.approx(1.2 / 1.2)
    ratio, path = measure.gate_stress(waves, devices, 1.2, {"logic"})
    assert path == "x.xdrive1a.xonb_n" and ratio == pytest.approx(1.5 / 1.2)


def test_gate_stress_fails_without_devices_or_nodes():
    waves, devices = role_case(1.0, 1.5)
    with pytest.raises(MeasureError, match="no device"):
        measure.gate_stress(waves, devices[:1], 1.2, {"logic"})
    del waves["g2"]
    with pytest.raises(MeasureError, match="not saved"):
        measure.gate_stress(waves, devices, 1.2, {"driver"})
    with pytest.raises(MeasureError, match="positive"):
        measure.gate_stress(waves, devices, 0.0, {"switch"})


def test_losses_add_up_to_input_less_output():
    vin, vout, iout, train, aux = 1.2, 0.6, 200e-6, 140e-6, 5e-6
    split = measure.losses(vin, train, aux, vout, iout)
    assert split["conduction"] == pytest.approx((0.75 - 0.6) * 200e-6)
    assert split["drive"] == pytest.approx(1.2 * (140e-6 - 125e-6))
    assert split["comparator_clock"] == pytest.approx(6e-6)
    assert sum(split.values()) == pytest.approx(vin * (train + aux) - vout * iout)
    with pytest.raises(MeasureError):
        measure.losses(1.2, train, aux, vout, -1e-6)


# VCD levels

VCD = Path(__file__).resolve().parent / "cases" / "small.vcd"


def test_vcd_level_follows_the_changes_of_one_signal():
    assert measure.vcd_level(VCD, "controller.core.light", 0.5e-9) is None
    assert measure.vcd_level(VCD, "controller.core.light", 0.5e-6) == 0
    assert measure.vcd_level(VCD, "controller.core.light", 0.8e-6) == 1
    assert measure.vcd_level(VCD, "controller.core.light", 1.9e-6) == 1
    assert measure.vcd_level(VCD, "controller.core.light", 3e-6) == 0
    # a signal of the same name in another scope is a different signal
    assert measure.vcd_level(VCD, "controller.below", 1e-6) == 1


def test_vcd_level_refuses_a_missing_or_wide_signal(tmp_path):
    with pytest.raises(MeasureError):
        measure.vcd_level(VCD, "controller.light", 1e-6)
    with pytest.raises(MeasureError):
        measure.vcd_level(VCD, "controller.core.decision_count", 1e-6)
    garbled = tmp_path / "garbled.vcd"
    garbled.write_text(VCD.read_text().replace("1ps", "1 parsec"))
    with pytest.raises(MeasureError):
        measure.vcd_level(garbled, "controller.core.light", 1e-6)
