"""Model bench: block runs at the bench's corner, then the real-number model's curves.

    python3 benches/model.py

signoff runs it with SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR, SIGNOFF_CORNER and SIGNOFF_VDD set."""

import csv
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import blocks  # noqa: E402
import model_sim  # noqa: E402

LOADS_UA = (2, 5, 10, 20, 50, 100, 200)
CLOAD = 1e-9


def fail(message):
    print(f"error: {message}", file=sys.stderr)
    sys.exit(1)


def corner_parameters(folder, vdd):
    """Block runs through the corner's header and netlist, as the model's parameters at VIN = vdd."""
    parameters, cpu, notes = blocks.block_runs(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], vdd,
                                               folder / "blocks")
    print(f"blocks_cpu_minutes = {sum(cpu.values()) / 60:.3f}")
    for note in notes:
        print(f"# {note}")
    return {**parameters, "vin": vdd, "cload": CLOAD}


def main():
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_VDD"):
        if not os.environ.get(key):
            fail(f"{key} is not set; signoff runs this bench")
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])

    parameters = corner_parameters(folder, vdd)
    for key, value in sorted(parameters.items()):
        print(f"{key} = {value:.6g}")
    vvp = model_sim.build(folder / "model")

    # efficiency against load
    sweep = model_sim.efficiency_sweep(vvp, parameters, [load * 1e-6 for load in LOADS_UA])
    columns = ("efficiency", "vout_mean", "ripple_mv", "fire_density", "segments")
    with open(folder / "efficiency.csv", "w", newline="") as table:
        writer = csv.writer(table)
        writer.writerow(["load_ua", *columns])
        for load in LOADS_UA:
            figures = sweep[load * 1e-6]
            print(f"efficiency_{load}u = {figures['efficiency']:.3f}")
            writer.writerow([load, *(figures[key] for key in columns)])
    full = sweep[LOADS_UA[-1] * 1e-6]
    print(f"vout_mean_200u = {full['vout_mean']:.5f}")
    print(f"ripple_mv_200u = {full['ripple_mv']:.3f}")
    print(f"segments_200u = {full['segments']:.0f}")

    # no load, beside the quiescent bench's iq_ua
    quiet = model_sim.run(vvp, parameters, "quiescent")
    print(f"iq_model_ua = {quiet['iq_ua']:.4f}")
    print(f"vout_mean_0u = {quiet['vout_mean']:.5f}")
    print(f"# the model at no load, from a wake with no load: {quiet['window_fires']:.0f} fires and "
          f"{quiet['decision_changes']:.0f} changes of the decision in {quiet['window_clocks']:.0f} clocks, "
          f"READY {quiet['ready_us']:.3f} us after EN")

    # load step 20 to 200 to 20 uA into 1 nF
    step = model_sim.run(vvp, parameters, "step", trace=folder / "step.txt")
    for key in ("dip_mv", "overshoot_mv", "recovery_up_us", "recovery_down_us"):
        print(f"step_{key} = {step[key]:.4f}")
    print(f"step_vout_min = {parameters.get('vref', 0.6) - step['dip_mv'] * 1e-3:.5f}")

    # wake from a discharged macro into 1 nF and 3 kohm
    # A power train too weak for the load leaves the running mean outside the band, which the model bench reports
    # as an error of its own. That is a result here, not a failed run.
    try:
        wake = model_sim.run(vvp, {**parameters, "load_resistance": 3000.0}, "wake", trace=folder / "wake.txt")
    except model_sim.ModelError as error:
        if "outside" not in str(error):
            raise
        print("wake_settled = 0")
        reason = next(line for line in str(error).splitlines() if "outside" in line)
        print(f"# the model's wake did not settle: {reason.strip()}")
        return
    print("wake_settled = 1")
    print(f"wake_us = {wake['wake_us']:.4f}")
    print(f"ready_us = {wake['ready_us']:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (blocks.BlockError, model_sim.ModelError) as error:
        fail(str(error))
