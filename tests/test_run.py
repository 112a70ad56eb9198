import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import run  # noqa: E402


def test_converter_run_stops_on_the_fire_that_closes_the_window():
    lines = run.closing_fires(1.2, 2.5e-6, 3.6e-6)
    conditions = [line.split("stop when ")[1] for line in lines if "stop when" in line]
    assert conditions == ["v(phase0_d) < 0.6", "v(phase0_d) > 0.6", "v(elapsed) > $&close_time",
                          "v(phase0_d) < 0.6", "v(phase0_d) > 0.6", "v(elapsed) > $&close_time"]
    assert "let close_time = time[length(time) - 1] + 2.501e-06" in lines
    assert lines[-1] == "end"


def test_no_resume_after_the_stop_time():
    lines = run.closing_fires(1.2, 2.5e-6, 3.6e-6)
    guards = [index for index, line in enumerate(lines) if line.startswith("if now < ")]
    resumes = [index for index, line in enumerate(lines) if line.strip() == "resume"]
    assert len(guards) == len(resumes) == 6
    assert all(guard < resume for guard, resume in zip(guards, resumes))
    assert all(lines[guard] == "if now < 3.5964e-06" for guard in guards)


# overrides and loads

def test_a_load_override_sets_the_load_and_the_start():
    setting = run.bench_setting("converter", {"load_ohm": "30e3", "stop": "7e-6", "window": None})
    assert setting["load_ohm"] == 30e3 and setting["stop"] == 7e-6 and setting["window"] == 2.5e-6
    assert run.start_segments(setting, "ss_cold") == 1
    assert run.start_segments(run.bench_setting("converter", {}), "ss_cold") == 4
    assert run.start_segments(run.bench_setting("quiescent", {}), "ss_cold") == 1


@pytest.mark.parametrize("name, value", [("converter", "0"), ("wake", "-1"), ("wake", "30k")])
def test_a_load_that_does_not_suit_the_bench_fails(name, value):
    with pytest.raises(SystemExit):
        run.bench_setting(name, {"load_ohm": value})


def test_no_load_leaves_the_load_resistor_out(monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")
    loaded = run.deck("wake", run.bench_setting("wake", {}), 1.2, "tt", [], "")
    unloaded = run.deck("wake", run.bench_setting("wake", {"load_ohm": "0"}), 1.2, "tt", [], "")
    assert "\nrload vout 0 3000\n" in loaded
    assert "rload" not in unloaded and "\n* no load\n" in unloaded


def test_the_quiescent_window_is_its_controller_slice_of_16_clocks():
    setting = run.bench_setting("quiescent", {})
    assert setting["stop"] - setting["settle"] == pytest.approx(setting["slice"])
    assert setting["slice"] == pytest.approx(16 * run.CLOCK)


# wake

def test_the_wake_run_stops_16_clocks_after_ready(monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")
    lines = run.deck("wake", run.bench_setting("wake", {}), 1.2, "ss_cold", [], "").splitlines()
    assert lines.index("stop when v(ready) > 0.6") < lines.index("tran 1n 1.2e-05 uic")
    end = next(line for line in lines if "let end_time" in line)
    assert float(end.split("+")[1]) == pytest.approx(16 * 50e-9)


def test_only_the_power_down_wake_takes_the_operating_point(monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")
    decks = {name: run.deck(name, run.bench_setting(name, {}), 1.2, "ss_cold", [], "").splitlines()
             for name in ("wake", "wake_powerdown")}
    assert [line for line in decks["wake"] if line.startswith("tran ")] == ["tran 1n 1.2e-05 uic"]
    assert [line for line in decks["wake_powerdown"] if line.startswith("tran ")] == ["tran 1n 1.2e-05"]
    assert ".options rshunt=1e12" in decks["wake_powerdown"] and ".options rshunt=1e12" not in decks["wake"]
    end = next(line for line in decks["wake_powerdown"] if "let end_time" in line)
    assert float(end.split("+")[1]) == pytest.approx(16 * 50e-9)


def test_the_wake_run_goes_on_5_us_after_ready_at_tt_and_ff_hot(monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")
    decks = {corner: run.deck("wake", run.corner_setting(run.bench_setting("wake", {}), corner), 1.2, corner, [], "")
             for corner in ("tt", "ss_cold", "ff_hot")}
    tails = {corner: float(next(line for line in deck.splitlines() if "let end_time" in line).split("+")[1])
             for corner, deck in decks.items()}
    assert tails["tt"] == tails["ff_hot"] == pytest.approx(5e-6)
    assert tails["ss_cold"] == pytest.approx(16 * 50e-9)


def wake_run(park, ready_at=None):
    """VOUT rising from 0 to park over 1 us after EN at 0.3 us, in a 12 us run, and READY at ready_at."""
    t = np.linspace(0, 12e-6, 24001)
    vout = np.clip((t - 0.3e-6) / 1e-6, 0, 1) * park
    ready = np.where(t >= ready_at, 1.2, 0.0) if ready_at else np.zeros(t.size)
    return t, vout, ready


def test_a_wake_that_settles_gives_its_time_and_ready():
    lines = run.wake_figures(*wake_run(0.6, ready_at=3e-6), 0.3e-6, 1.2)
    assert "wake_settled = 1" in lines and "vout_final_mean = 0.6000" in lines
    figures = dict(line.split(" = ") for line in lines if not line.startswith("#"))
    assert float(figures["ready_us"]) == pytest.approx(2.7, abs=1e-3)
    # The 16-clock mean lags the ramp's end (1.3 us) by 0.8 us less x, where 0.3 x^2 / 0.8 us = 18 mV.
    assert float(figures["wake_us"]) == pytest.approx(1.3 + 0.8 - (0.018 * 0.8 / 0.3) ** 0.5 - 0.3, abs=0.005)


def test_a_wake_that_parks_above_the_band_says_so():
    lines = run.wake_figures(*wake_run(0.637), 0.3e-6, 1.2)
    assert "wake_settled = 0" in lines and "vout_final_mean = 0.6370" in lines
    assert "# READY did not rise by the end of the run at 12.00 us" in lines
    assert not any(line.startswith(("wake_us", "ready_us")) for line in lines)
