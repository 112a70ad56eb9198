#!/usr/bin/env python3
"""Builds and runs the real-number model of the macro in Icarus Verilog."""

import argparse
import math
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SOURCES = ("rtl/stackcap_ctrl.sv", "model/stackcap_model.sv", "model/stackcap_macro.sv", "model/model_bench.sv")

# The model's parameters, each also a plusarg of the same name
PARAMETERS = ("vin", "vref", "cload", "load_current", "load_resistance", "seg_vnl", "seg_g", "seg_ratio",
              "seg_qpar", "seg_ileak", "seg_ileak_off", "aux_qclock", "aux_qchange", "ctrl_eclock", "ctrl_efire",
              "ctrl_eclock_light", "ctrl_efire_light", "ctrl_pleak_off", "pre_i0", "pre_i1", "pre_v1", "cmp_offset", "cmp_delay")

# The bench's own settings (model/model_bench.sv)
SETTINGS = ("en_time_us", "clock_limit", "ready_limit", "steady_clocks", "window_fires", "window_clocks",
            "step_low", "step_high", "step_clocks", "after_ready_us", "quiet_delay_clocks", "quiet_clocks")

FIGURES = {
    "regulate": ("vout_mean", "ripple_mv", "efficiency", "fire_density", "segments", "decision_changes",
                 "power_ratio_uw", "power_parasitic_uw", "power_clock_uw", "power_controller_uw",
                 "power_leakage_uw"),
    "step": ("dip_mv", "overshoot_mv", "recovery_up_us", "recovery_down_us"),
    "wake": ("wake_us", "ready_us"),
    "quiescent": ("iq_ua", "vout_mean", "window_clocks", "window_fires", "decision_changes", "ready_us"),
}

# 200 uA at 0.6 V, as in the converter and wake benches, where the parameters give no load
DEFAULT_LOAD = {"load_resistance": 3e3}

SWEEP_LOADS = (2e-6, 5e-6, 10e-6, 20e-6, 50e-6, 100e-6, 200e-6)

_FIGURE = re.compile(r"\s*([A-Za-z_]\w*)\s*=\s*(.*?)\s*")


class ModelError(Exception):
    pass


def build(folder):
    """Compiles the model, the macro, the controller and the scenario bench into folder/model.vvp."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    vvp = folder / "model.vvp"
    command = ["iverilog", "-g2012", "-o", str(vvp)] + [str(ROOT / source) for source in SOURCES]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0 or not vvp.is_file():
        raise ModelError(f"iverilog failed:\n{result.stderr.strip()}")
    return vvp


def figures(text, required):
    """The `name = number` lines of text as a dict. A garbled value or a missing name raises."""
    found = {}
    for line in text.splitlines():
        match = _FIGURE.fullmatch(line)
        if not match:
            continue
        name, value = match.groups()
        try:
            number = float(value)
        except ValueError:
            raise ModelError(f"unparsed figure: {line.strip()!r}") from None
        if not math.isfinite(number):
            raise ModelError(f"figure is not a finite number: {line.strip()!r}")
        found[name] = number
    missing = [name for name in required if name not in found]
    if missing:
        raise ModelError(f"missing figures: {', '.join(missing)}")
    return found


def plusargs(values, known, kind):
    unknown = sorted(set(values) - set(known))
    if unknown:
        raise ModelError(f"unknown {kind}: {', '.join(unknown)}")
    return [f"+{name}={float(value):.17g}" for name, value in values.items()]


def run(vvp, parameters, scenario, trace=None, **settings):
    """Runs one scenario (regulate, step, wake or quiescent) and returns the figures it printed.

    parameters are the model's, settings the bench's. Regulate and wake get a 3 kohm load when the parameters give
    none, step sets its own loads (step_low, step_high) and quiescent runs with none. With trace, the bench writes
    VOUT and the segment count at four samples a clock into that file while it samples (step and wake)."""
    if scenario not in FIGURES:
        raise ModelError(f"unknown scenario {scenario!r}")
    parameters = dict(parameters)
    if scenario in ("regulate", "wake") and not parameters.get("load_current") and not parameters.get("load_resistance"):
        parameters.update(DEFAULT_LOAD)
    command = ["vvp", "-n", str(vvp), f"+scenario={scenario}"]
    command += plusargs(parameters, PARAMETERS, "parameters")
    command += plusargs(settings, SETTINGS, "settings")
    if trace is not None:
        command.append(f"+trace={trace}")
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        output = (result.stdout + result.stderr).strip().splitlines()
        raise ModelError(f"{scenario} exited with {result.returncode}:\n" + "\n".join(output[-10:]))
    return figures(result.stdout, FIGURES[scenario])


def efficiency_sweep(vvp, parameters, loads=SWEEP_LOADS, **settings):
    """The regulate figures at each constant-current load, keyed by the load in A."""
    results = {}
    for load in loads:
        results[load] = run(vvp, {**parameters, "load_current": load, "load_resistance": 0.0}, "regulate",
                            **settings)
    return results


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--build", default="build/model", help="folder of model.vvp")
    parser.add_argument("scenario", nargs="?", help="regulate, step, wake, quiescent or sweep; without it only builds")
    parser.add_argument("values", nargs="*", help="name=value, a model parameter or a bench setting")
    arguments = parser.parse_args()

    vvp = build(arguments.build)
    if arguments.scenario is None:
        print(f"built {vvp}")
        return 0

    parameters, settings = {}, {}
    for item in arguments.values:
        name, _, value = item.partition("=")
        (settings if name in SETTINGS else parameters)[name] = float(value)

    if arguments.scenario == "sweep":
        for load, result in efficiency_sweep(vvp, parameters, **settings).items():
            print(f"load_ua = {load * 1e6:g}")
            for name in FIGURES["regulate"]:
                print(f"  {name} = {result[name]:g}")
    else:
        for name, value in run(vvp, parameters, arguments.scenario, **settings).items():
            print(f"{name} = {value:g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
