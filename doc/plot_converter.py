"""Plot VOUT and the segment phases of a converter run: plot_converter.py RUN.raw OUT.png [TITLE]"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import measure  # noqa: E402


def main():
    if len(sys.argv) not in (3, 4):
        sys.exit("usage: plot_converter.py RUN.raw OUT.png [TITLE]")
    waves = measure.read_raw(sys.argv[1])
    time = measure.vector(waves, "time") * 1e6
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(7, 4.5), sharex=True, height_ratios=[2, 1])
    vout = measure.vector(waves, "vout")
    top.plot(time, vout, lw=0.8, color="tab:blue", label="VOUT")
    top.axhline(0.6, color="grey", lw=0.6, ls="--")
    top.set_ylabel("VOUT (V)")
    # a wake starts from 0 V, a converter run from regulation
    top.set_ylim((0.5, 0.7) if vout.min() > 0.45 else (0.0, 0.8))
    top.legend(loc="lower right")
    vdd = float(measure.vector(waves, "vin").max())
    for segment in range(4):
        phase = measure.vector(waves, f"xtop.phase{segment}") / vdd
        bottom.plot(time, 1.2 * segment + phase, lw=0.6, label=f"phase{segment}")
    bottom.plot(time, 4.8 + measure.vector(waves, "ready") / vdd, lw=0.8, color="black", label="READY")
    bottom.set_yticks([0.5, 1.7, 2.9, 4.1, 5.3], ["phase0", "phase1", "phase2", "phase3", "READY"])
    bottom.set_xlabel("time (us)")
    figure.suptitle(sys.argv[3] if len(sys.argv) == 4 else "stackcap converter bench, schematic")
    figure.tight_layout()
    figure.savefig(sys.argv[2], dpi=110)


if __name__ == "__main__":
    main()
