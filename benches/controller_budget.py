#!/usr/bin/env python3
"""Controller power at tt on the kit's transistors for the 200 uA and no-load patterns, with its size."""

import argparse
import os
import re
import subprocess
import sys
import time as clock
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import controller_power as cp  # noqa: E402

PERIOD = 50e-9
VDD = 1.2

# Patterns
# Each repeats every 16 decisions, the REGULATE window, so the segment count
# holds: 11 fires keep it (more needs 13, fewer 5), and 1 fire on one segment
# has nowhere lower to go.
PATTERNS = {
    "load_200ua": dict(fires=11, segments=2, budget_uw=5.0),
    "no_load": dict(fires=1, segments=1, budget_uw=3.0),
}


def spread(fires, length=16):
    """Fires spread evenly over a window, as a PDM loop would place them."""
    return [((index + 1) * fires) // length - (index * fires) // length for index in range(length)]


def pattern_run(bits, windows, vdd, period=PERIOD):
    """Sampled clk, en and below of a regulated run repeating a window of decisions."""
    return cp.sampled_run(bits * windows, vdd, period)


def synthesis_counts(root=cp.ROOT):
    """Cell and flip-flop counts from a fresh synthesis."""
    done = subprocess.run(["yosys", "-q", "-c", "flow/synth.tcl"], cwd=root, capture_output=True, text=True,
                          env={**os.environ, "TMPDIR": os.environ.get("TMPDIR", "/tmp")})
    if done.returncode:
        raise cp.PowerError(f"synthesis failed: {done.stderr.strip()[-400:]}")
    counts = dict(re.findall(r"(?m)^(controller_\w+|free_running_\w+) = (\d+)", done.stdout))
    if "controller_cells" not in counts:
        raise cp.PowerError("synthesis printed no cell count")
    return {key: int(value) for key, value in counts.items()}


def header(folder):
    if os.environ.get("SIGNOFF_HEADER"):
        return Path(os.environ["SIGNOFF_HEADER"]), float(os.environ.get("SIGNOFF_VDD", VDD))
    return cp.corner_header("tt", folder)


def replay(name, setting, windows, head, vdd, folder):
    bits = spread(setting["fires"])
    time, clk, en, below = pattern_run(bits, windows + 2, vdd)
    t0, t1 = 32 * PERIOD, (32 + 16 * windows) * PERIOD
    power, details = cp.replay_power(time, clk, en, below, t0, t1, head, vdd, folder / name,
                                     segments=setting["segments"])
    return name, power, details


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--folder", default=str(cp.ROOT / "build/controller_budget"))
    parser.add_argument("--windows", type=int, default=1, help="16-decision windows measured in each replay")
    parser.add_argument("--only", choices=sorted(PATTERNS), action="append")
    parser.add_argument("--powerdown", action="store_true", help="also the static power-down at ff_hot")
    arguments = parser.parse_args()
    folder = Path(arguments.folder)
    folder.mkdir(parents=True, exist_ok=True)

    for key, value in synthesis_counts().items():
        print(f"{key} = {value}")

    head, vdd = header(folder)
    names = arguments.only or list(PATTERNS)
    start = clock.time()
    # Two replays at once at most
    with ThreadPoolExecutor(max_workers=2) as pool:
        jobs = [pool.submit(replay, name, PATTERNS[name], arguments.windows, head, vdd, folder) for name in names]
        results = [job.result() for job in jobs]
    failed = False
    for name, power, details in results:
        setting = PATTERNS[name]
        verdict = "ok" if power * 1e6 <= setting["budget_uw"] else "OVER"
        failed |= verdict != "ok"
        print(f"{name}_uw = {power * 1e6:.3f}")
        print(f"# {name}: {setting['fires']} fires in 16 on {setting['segments']} segment(s), "
              f"controller {details['controller_w'] * 1e6:.3f} uW, input pins {details['inputs_w'] * 1e6:.3f} uW, "
              f"phase toggles {details['phase_toggles']}, budget {setting['budget_uw']:g} uW {verdict}")
        print(f"{name}_cpu_seconds = {details['cpu_seconds']:.1f}")
    print(f"# wall {clock.time() - start:.0f} s, header {head}")

    if arguments.powerdown:
        down_header, down_vdd = cp.corner_header("ff_hot", folder)
        leakage, _ = cp.static_powerdown(down_header, down_vdd, folder / "powerdown")
        print(f"powerdown_ff_hot_nw = {leakage * 1e9:.3f}")
    return 1 if failed else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except cp.PowerError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(2)
