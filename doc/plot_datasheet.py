"""Datasheet curves from a signoff run's folders: plot_datasheet.py RUN_FOLDER OUT_FOLDER [LABEL]

RUN_FOLDER is what `signoff run signoff/stackcap.toml` leaves in build/signoff/stackcap (or a `signoff sim` --out
folder): spec/model/CORNER holds the model bench's efficiency.csv and step.txt, spec/converter/CORNER the converter
bench's printed figures."""

import csv
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}


def printed(folder, name):
    """A figure that a command bench printed as 'name = number' in its log."""
    for log in sorted(Path(folder).glob("*.log")):
        found = re.findall(rf"(?m)^{re.escape(name)} = ([-+0-9.eE]+)\s*$", log.read_text(errors="replace"))
        if found:
            return float(found[-1])
    raise SystemExit(f"no figure {name} in {folder}")


def efficiency_curves(run, out, label):
    figure, axes = plt.subplots(figsize=(6, 3.6))
    for corner in CORNERS:
        with open(run / "spec/model" / corner / "efficiency.csv") as table:
            rows = list(csv.DictReader(table))
        loads = [float(row["load_ua"]) for row in rows]
        axes.plot(loads, [float(row["efficiency"]) for row in rows], marker="o", ms=3, color=COLOURS[corner],
                  label=f"{corner}, model")
        converter = run / "spec/converter" / corner
        axes.plot([printed(converter, "iout_ua")], [printed(converter, "efficiency")], marker="s", ms=6,
                  color=COLOURS[corner], ls="none", mfc="none", label=f"{corner}, transistors")
    axes.set_xscale("log")
    axes.set_xlabel("load current (uA)")
    axes.set_ylabel("efficiency (%)")
    axes.axhline(60, color="grey", lw=0.6, ls="--")
    axes.grid(True, which="both", lw=0.3)
    axes.legend(fontsize=7, ncol=2, loc="lower right")
    axes.set_title(f"Efficiency against load ({label})", fontsize=9)
    figure.tight_layout()
    figure.savefig(out / "efficiency_load.png", dpi=100)


def load_step(run, out, label):
    """VOUT around each step. The model bench samples from 500 clocks before the step up and holds each load for
    2000 clocks of 50 ns, so the steps are 25 us and 125 us into the trace."""
    rows = (run / "spec/model/tt/step.txt").read_text().split("\n")[1:]
    samples = [[float(word) for word in row.split()] for row in rows if row.strip()]
    start = samples[0][0]
    figure, panels = plt.subplots(2, 2, figsize=(7, 3.8), sharey="row", height_ratios=[3, 1])
    for column, (step, name) in enumerate([(25.0, "20 to 200 uA"), (125.0, "200 to 20 uA")]):
        near = [sample for sample in samples if -1.0 <= sample[0] - start - step <= 4.0]
        time = [sample[0] - start - step for sample in near]
        panels[0][column].plot(time, [sample[1] for sample in near], lw=0.7)
        panels[0][column].axhline(0.6, color="grey", lw=0.6, ls="--")
        panels[0][column].set_title(name, fontsize=9)
        panels[1][column].step(time, [sample[2] for sample in near], where="post", lw=0.8, color="black")
        panels[1][column].set_xlabel("time after the step (us)")
    panels[0][0].set_ylabel("VOUT (V)")
    panels[1][0].set_ylabel("segments")
    figure.suptitle(f"Load step into 1 nF at tt ({label})", fontsize=9)
    figure.tight_layout()
    figure.savefig(out / "load_step.png", dpi=100)


def main():
    if len(sys.argv) not in (3, 4):
        sys.exit(__doc__.splitlines()[0])
    run, out = Path(sys.argv[1]), Path(sys.argv[2])
    label = sys.argv[3] if len(sys.argv) == 4 else "model"
    out.mkdir(parents=True, exist_ok=True)
    efficiency_curves(run, out, label)
    load_step(run, out, label)


if __name__ == "__main__":
    main()
