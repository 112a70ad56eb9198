import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import model_sim  # noqa: E402

CLOCK = 20e6


# parsing

def test_figures_are_read_by_name_and_other_lines_are_skipped():
    text = ("vout_mean = 0.5984\n"
            "ripple_mv=26.3\n"
            "segments = 1\n"
            "model/model_bench.sv:280: $finish called at 8287500 (1ps)\n")
    assert model_sim.figures(text, ("vout_mean", "segments")) == {"vout_mean": 0.5984, "ripple_mv": 26.3,
                                                                  "segments": 1.0}


def test_a_garbled_figure_fails():
    with pytest.raises(model_sim.ModelError, match="unparsed"):
        model_sim.figures("efficiency = 66.6%\n", ("efficiency",))
    with pytest.raises(model_sim.ModelError, match="finite"):
        model_sim.figures("efficiency = nan\n", ("efficiency",))


def test_a_missing_figure_fails():
    with pytest.raises(model_sim.ModelError, match="missing figures: dip_mv"):
        model_sim.figures("overshoot_mv = 15.5\n", ("dip_mv", "overshoot_mv"))
    with pytest.raises(model_sim.ModelError, match="missing"):
        model_sim.figures("", ("wake_us",))


def test_unknown_names_fail_before_the_run():
    with pytest.raises(model_sim.ModelError, match="unknown parameters: seg_gain"):
        model_sim.run("unused.vvp", {"seg_gain": 1e-10}, "regulate")
    with pytest.raises(model_sim.ModelError, match="unknown settings: window"):
        model_sim.run("unused.vvp", {}, "regulate", window=10)
    with pytest.raises(model_sim.ModelError, match="unknown scenario"):
        model_sim.run("unused.vvp", {}, "ripple")


# runs

@pytest.fixture(scope="module")
def vvp(tmp_path_factory):
    return model_sim.build(tmp_path_factory.mktemp("model"))


def test_a_run_that_stops_on_its_clock_limit_fails(vvp):
    with pytest.raises(model_sim.ModelError, match="exited with 1"):
        model_sim.run(vvp, {}, "regulate", clock_limit=100)


def test_regulate_at_200uA_with_the_typical_parameters(vvp):
    result = model_sim.run(vvp, {}, "regulate")
    assert 0.582 < result["vout_mean"] < 0.618
    assert result["segments"] == 1
    assert result["segment_changes"] == 0
    assert result["window_fires"] >= 30

    # Every fire toggles each active segment once, and each toggle takes 1 pC at 1.2 V.
    fires = result["fire_density"] * CLOCK
    assert result["power_parasitic_uw"] == pytest.approx(1e-12 * 1.2 * fires * result["segments"] * 1e6, rel=1e-6)
    changes = result["decision_changes"] / (result["window_us"] * 1e-6)
    assert result["power_clock_uw"] == pytest.approx((0.15e-12 * CLOCK + 0.015e-12 * changes) * 1.2 * 1e6, rel=1e-6)
    assert result["power_controller_uw"] == pytest.approx((0.3e-12 * CLOCK + 0.5e-12 * fires) * 1e6, rel=1e-6)
    assert result["power_leakage_uw"] == pytest.approx(4 * 5e-9 * 1.2 * 1e6, rel=1e-6)

    # The power train takes 5/8 of the output charge from VIN, and the load is 3 kohm.
    assert result["power_ratio_uw"] == pytest.approx(0.625 * 1.2 * result["vout_mean"] / 3e3 * 1e6, rel=0.02)
    losses = sum(result[name] for name in ("power_ratio_uw", "power_parasitic_uw", "power_clock_uw",
                                           "power_controller_uw", "power_leakage_uw"))
    assert result["efficiency"] == pytest.approx(100 * result["power_out_uw"] / losses, rel=1e-4)


def test_lossless_efficiency_is_the_bound_of_the_ratio(vvp):
    lossless = {"seg_qpar": 0, "aux_qclock": 0, "aux_qchange": 0, "ctrl_eclock": 0, "ctrl_efire": 0, "seg_ileak": 0}
    result = model_sim.run(vvp, lossless, "regulate")
    assert result["efficiency"] == pytest.approx(100 * result["vout_mean"] / (0.625 * 1.2), abs=0.05)


def test_a_weaker_segment_fires_more_often(vvp):
    typical = model_sim.run(vvp, {"load_current": 50e-6}, "regulate")
    weak = model_sim.run(vvp, {"load_current": 50e-6, "seg_g": 55e-12}, "regulate")
    assert typical["segments"] == weak["segments"] == 1
    assert weak["fire_density"] == pytest.approx(2 * typical["fire_density"], rel=0.1)


def test_wake_is_no_faster_than_the_precharge(vvp):
    result = model_sim.run(vvp, {}, "wake")
    # The precharge (1.1 mA at 0 V, 0.4 mA/V less above) against 3 kohm and 1 nF
    # reaches 0.582 V after tau ln(1.5 / (1.5 - 0.582)), and it starts five clocks after EN.
    tau = 1e-9 / (0.4e-3 + 1 / 3e3)
    precharge_us = tau * math.log(1.5 / (1.5 - 0.582)) * 1e6
    assert precharge_us + 5 / CLOCK * 1e6 < result["wake_us"] < result["ready_us"] < 5.0


def test_each_isolated_fire_costs_two_changes_of_the_decision(vvp):
    # At 20 uA one segment fires on a single decision below VREF between runs of decisions above it.
    result = model_sim.run(vvp, {"load_current": 20e-6, "aux_qclock": 0, "aux_qchange": 1e-12}, "regulate")
    assert result["segments"] == 1
    assert result["decision_changes"] == 2 * result["window_fires"]
    # 1 pC at 1.2 V a change gives 1.2 uW per change a microsecond
    changes_per_us = 2 * result["window_fires"] / result["window_us"]
    assert result["power_clock_uw"] == pytest.approx(1.2 * changes_per_us, rel=1e-5)


def test_no_load_draws_only_the_clock_controller_and_leakage(vvp):
    result = model_sim.run(vvp, {"aux_qchange": 1e-12, "ctrl_eclock": 0.3e-12, "ctrl_eclock_light": 0.12e-12},
                           "quiescent")
    assert result["window_clocks"] == 400
    assert result["window_fires"] == result["decision_changes"] == 0
    assert result["vout_mean"] > 0.6
    # 4 x 5 nA, 0.15 pC and, in the light-load state, 0.12 pJ at 1.2 V a clock
    assert result["iq_ua"] == pytest.approx(0.02 + 0.15e-12 * CLOCK * 1e6 + 0.12e-12 * CLOCK / 1.2 * 1e6, rel=1e-6)
