"""Device stress of a block bench, from the waveform its deck wrote.

    python3 benches/stress.py RAW --power PATTERN... [--logic PATTERN...] [--from SECONDS]

Runs in the bench's run folder ($SIGNOFF_DIR, or the current folder), reads run.sp with what it includes, and
judges the transistors whose instance paths match the patterns (fnmatch, such as 'xdut.xs*')."""

import argparse
import fnmatch
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402


def netlist(folder):
    """The deck's subcircuits, with its top-level instances wrapped as subcircuit bench_top."""
    deck = (folder / "run.sp").read_text(errors="replace")
    deck = re.sub(r"(?ims)^\.control\b.*?^\.endc\b", "", deck)
    included = []
    for name in re.findall(r"(?im)^\.include\s+\"?([^\s\"]+)", deck):
        path = Path(name) if Path(name).is_absolute() else folder / name
        if path.suffix in (".spice", ".sp", ".cir") and path.is_file():
            included.append(path.read_text(errors="replace"))
    definitions, top, inside = [], [], False
    for line in re.sub(r"\n\+", " ", deck).splitlines():
        word = line.split()[0].lower() if line.split() else ""
        if word == ".subckt":
            inside = True
        if inside:
            definitions.append(line)
        elif word.startswith("x"):
            top.append(line)
        if word.startswith(".ends"):
            inside = False
    return "\n".join([*included, *definitions, ".subckt bench_top", *top, ".ends bench_top"])


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("raw")
    parser.add_argument("--power", nargs="+", required=True)
    parser.add_argument("--logic", nargs="*", default=[])
    parser.add_argument("--from", dest="start", type=float, default=10e-9)
    options = parser.parse_args()

    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        devices = measure.flatten(netlist(folder), "bench_top", "", {})
        waves = measure.read_raw(folder / options.raw)
        vin = measure.vector(waves, "vin")
        vdd = float(vin[len(vin) // 2])
        power = [d for d in devices if any(fnmatch.fnmatch(d[0], p) for p in options.power)]
        logic = [d for d in devices if any(fnmatch.fnmatch(d[0], p) for p in options.logic)]
        if not power or (options.logic and not logic):
            raise measure.MeasureError("no transistor matches a pattern")

        # Every judged device counts in its own group, so the role names of the converter bench don't apply here.
        for group, name in ((power, "gate_stress_ratio"), (logic, "logic_stress_ratio")):
            if group:
                ratio, where = measure.gate_stress(waves, group, vdd, None, options.start)
                print(f"{name} = {ratio:.4f}")
                print(f"# largest gate voltage at {where}")
        worst = measure.device_stress(waves, power, options.start)
        lowest = measure.lowest_n_node(waves, power + logic, options.start)
        print(f"vds_max_over_vin_mv = {(worst['vds'][0] - vdd) * 1e3:.2f}")
        print(f"n_node_min = {lowest[0]:.4f}")
        print(f"# largest VDS at {worst['vds'][1]}; lowest n+ node {lowest[1]}")
    except (measure.MeasureError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
