"""Plot VOUT, the segment phases and READY of a converter or wake run: plot_converter.py RUN.raw OUT.png [TITLE]"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import measure  # noqa: E402


def run_title(raw):
    """The bench, corner and netlist of a signoff run, from the folder that holds its raw file."""
    # signoff lays a run out as OUT/spec/BENCH/CORNER/run.raw beside OUT/netlists, where a block simulated from its
    # schematic is NAME.schematic.spice and an extracted one NAME.spice.
    raw = Path(raw).resolve()
    corner, bench = raw.parent.name, raw.parent.parent.name
    netlists = raw.parents[3] / "netlists" if len(raw.parents) > 3 else None
    if netlists is None or raw.parents[2].name != "spec" or not netlists.is_dir():
        raise SystemExit(f"{raw} is not in a signoff run folder; give the title as the third argument")
    blocks = sorted(path.name.removesuffix(".spice") for path in netlists.glob("*.spice"))
    if not blocks:
        raise SystemExit(f"{netlists} holds no block netlist")
    extracted = [name for name in blocks if not name.endswith(".schematic")]
    if not extracted:
        netlist = "schematic"
    elif len(extracted) == 1:
        netlist = f"{extracted[0]} extracted"
    else:
        netlist = f"{', '.join(extracted[:-1])} and {extracted[-1]} extracted"
    return f"stackcap {bench} bench at {corner}, {netlist}"


def main():
    if len(sys.argv) not in (3, 4):
        sys.exit("usage: plot_converter.py RUN.raw OUT.png [TITLE]")
    try:
        waves = measure.read_raw(sys.argv[1])
    except measure.MeasureError as error:
        sys.exit(f"plot_converter.py: {error}")
    title = sys.argv[3] if len(sys.argv) == 4 else run_title(sys.argv[1])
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
    figure.suptitle(title)
    figure.tight_layout()
    figure.savefig(sys.argv[2], dpi=110)


if __name__ == "__main__":
    main()
