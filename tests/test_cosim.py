import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import measure  # noqa: E402

CLOCK = 50e-9
VDD = 1.2
EN_RISE = 310e-9
EN_FALL = 6.31e-6
BELOW_FALLS = 2.0e-6


@pytest.fixture(scope="module")
def run_deck(tmp_path_factory):
    """Runs a deck of tests/cases against the controller RTL co-simulated in ngspice, and returns its waveforms."""
    folder = tmp_path_factory.mktemp("cosim")
    program = folder / "build" / "ctrl" / "ctrl.vvp"
    program.parent.mkdir(parents=True)
    subprocess.run(["iverilog", "-g2012", "-o", str(program), str(ROOT / "rtl/stackcap_ctrl.sv"),
                    str(ROOT / "rtl/stackcap_cosim.sv")], check=True)

    def run(name):
        shutil.copy(ROOT / "tests" / "cases" / f"{name}.sp", folder)
        done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdin=subprocess.DEVNULL,
                              capture_output=True, text=True, timeout=120)
        assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]
        waves = measure.read_raw(folder / f"{name}.raw")
        return waves, measure.vector(waves, "time")

    return run


def edges(waves, time, node, direction=0):
    return measure.crossings(time, measure.vector(waves, node), VDD / 2, direction)


def level_at(waves, time, node, at):
    return np.interp(at, time, measure.vector(waves, node)) > VDD / 2


def decisions_below(waves, time, below, t0, t1):
    """Rising clock edges in (t0, t1) at which the comparator input is high."""
    rises = edges(waves, time, "clk", +1)
    rises = rises[(rises > t0) & (rises < t1)]
    return int(np.count_nonzero(level_at(waves, time, below, rises + 1e-9)))


def test_wake_builds_the_rails_in_order_and_reaches_ready(run_deck):
    waves, time = run_deck("cosim_smoke")
    first = {node: edges(waves, time, node, +1)
             for node in ("precharge", "run", "run2", "boost12", "run3", "boost3", "ready")}
    for node, times in first.items():
        assert times.size, f"{node} never rose"
    start = {node: times[0] for node, times in first.items()}

    # rails and precharge
    assert EN_RISE < start["precharge"] < EN_RISE + 10 * CLOCK
    assert start["run"] < start["run2"] < start["boost12"] < BELOW_FALLS
    assert not level_at(waves, time, "run3", BELOW_FALLS - CLOCK)
    assert level_at(waves, time, "hold3", BELOW_FALLS - CLOCK)

    # S3 starts once VOUT is above VREF, after the precharge has ended
    precharge_end = edges(waves, time, "precharge", -1)[-1]
    assert BELOW_FALLS < precharge_end <= start["run3"] + 1e-9
    assert start["run3"] < BELOW_FALLS + 10 * CLOCK
    assert not level_at(waves, time, "hold3", start["run3"] + CLOCK)

    # the first four S3 toggles are unboosted
    toggles = edges(waves, time, "phase0")
    assert np.count_nonzero((toggles > start["run3"]) & (toggles < start["boost3"])) >= 4

    # READY after S3 starts, then held until EN falls
    assert first["ready"].size == 1
    assert start["run3"] < start["ready"] < EN_FALL
    assert not edges(waves, time, "ready", -1)[edges(waves, time, "ready", -1) < EN_FALL].size


def test_regulation_fires_on_every_decision_below(run_deck):
    waves, time = run_deck("cosim_smoke")
    ready = edges(waves, time, "ready", +1)[0]
    window = (ready, EN_FALL - CLOCK)
    expected = decisions_below(waves, time, "below_mix", *window)
    toggles = edges(waves, time, "phase0")
    fired = np.count_nonzero((toggles > window[0] + CLOCK / 2) & (toggles < window[1] + CLOCK / 2))
    assert expected > 5
    assert abs(fired - expected) <= 1


def test_en_low_returns_to_power_down(run_deck):
    waves, time = run_deck("cosim_smoke")
    for node in ("run", "run3", "ready", "clock_on"):
        falls = edges(waves, time, node, -1)
        assert falls.size and EN_FALL < falls[-1] < EN_FALL + 10 * CLOCK, node
    end = time[-1]
    for node in ("phase0", "phase1", "phase2", "phase3", "run", "run2", "run3", "precharge", "clock_on", "ready"):
        assert not level_at(waves, time, node, end), node


def test_regulated_start_keeps_ready_and_fires_two_segments(run_deck):
    waves, time = run_deck("cosim_regulated")
    after = time > 10e-9
    for node in ("ready", "run3", "boost3"):
        assert measure.vector(waves, node)[after].min() > VDD / 2, node
    assert measure.vector(waves, "precharge")[after].max() < VDD / 2

    # One fire per decision below, on both running segments and on no other
    expected = decisions_below(waves, time, "below", 10e-9, time[-1] - CLOCK)
    assert expected >= 15
    for node in ("phase0", "phase1"):
        fired = edges(waves, time, node)
        assert abs(fired.size - expected) <= 1, node
    for node in ("phase2", "phase3"):
        assert not edges(waves, time, node).size, node
