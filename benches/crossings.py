"""Block benches at the crossings of process, temperature, supply and passives, outside signoff.

    python3 benches/crossings.py [--bench NAME...] [--crossing NAME...] [--schematic] [-j 2]

Each run gets a folder under build/crossings with a header written from the kit's model libraries, the way signoff
writes one for a locked corner. The blocks that signoff/stackcap.toml gives a layout (cell_s3, nonoverlap,
phase_buffer_s3) are simulated from their extracted layouts, as in signoff's own runs: `make layout` draws them and
the script extracts them with `signoff extract`. --schematic takes every block from its schematic instead.
The table goes to build/crossings/table.md (build/crossings/schematic/table.md with --schematic)."""

import argparse
import json
import os
import re
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
MODELS = PDK / "libs.tech/ngspice/models"
STDCELLS = PDK / "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
OSDI = [PDK / "libs.tech/ngspice/osdi" / name for name in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")]
OUT = ROOT / "build/crossings"

# tt is the reference. The other four cross a locked extreme with the other extreme's supply, or with the
# other extreme's passives (resistors and capacitors swapped between bcs and wcs).
CROSSINGS = {
    "tt": dict(process="tt", temp=27, vdd=1.2, res="typ", cap="typ", hbt="typ"),
    "ss_cold_1v32": dict(process="ss", temp=-20, vdd=1.32, res="wcs", cap="bcs", hbt="wcs"),
    "ff_hot_1v08": dict(process="ff", temp=85, vdd=1.08, res="bcs", cap="wcs", hbt="bcs"),
    "ss_cold_passives": dict(process="ss", temp=-20, vdd=1.08, res="bcs", cap="wcs", hbt="wcs"),
    "ff_hot_passives": dict(process="ff", temp=85, vdd=1.32, res="wcs", cap="bcs", hbt="bcs"),
}

# The segment starts from approximate regulated levels that its first two clocks put right, as the converter bench's
# regulated start does, so its stress is taken from 100 ns on.
STRESS_SEGMENT = ["--power", "xdut.xs*", "--logic", "xdut.xphases.*", "xdut.xdrive*", "--from", "100e-9"]
STRESS_BOOTSTRAP = ["--power", "xdut.*", "xswitch", "--from", "60e-9"]

# Each block's bench, the rows judged at a crossing (figure, min, max) and the figures shown beside them.
# Besides the locked limits, a bootstrap gate must rise at least 0.5 VIN above its reference and a segment at full
# rate must carry its 100 uA share with the output held at 0.6 V, or the block counts as not working.
BENCHES = {
    "nonoverlap": dict(deck="benches/nonoverlap.sp", post=None,
                       rows=[("dead_min_ns", 1.5, None), ("dead_max_ns", None, 4.0), ("overlap_ns", None, 0.0)],
                       shown=["edge_max_ns", "iq_run_ua"]),
    "comparator": dict(deck="benches/comparator.sp", post=None,
                       rows=[("t_decide_ns", None, 15.0)],
                       shown=["offset_mv", "unsettled_decisions", "iq_ua"]),
    "bootstrap": dict(deck="benches/bootstrap.sp", post=("bootstrap.raw", STRESS_BOOTSTRAP),
                      rows=[("gate_on_over_vin", 0.5, None), ("gate_stress_ratio", None, 1.0), ("n_node_min", -0.3, None)],
                      shown=["gate_on_v", "idriver_ua"]),
    "s3_pair": dict(deck="benches/s3_pair.sp", post=None,
                    rows=[("rout_ohm", None, 450.0), ("gate_on_over_vin", 0.5, None)],
                    shown=["midn_on_over_vin", "midp_on_over_vin", "bot_on_over_vin", "vout_mean"]),
    "segment": dict(deck="benches/segment.sp", post=("segment.raw", STRESS_SEGMENT),
                    rows=[("iout_ua", 100.0, None), ("gate_stress_ratio", None, 1.0), ("n_node_min", -0.3, None)],
                    shown=["vout_mean", "v1_over_vin", "v2_over_vin", "iin_ua", "logic_stress_ratio"]),
}

FIGURE = re.compile(r"^\s*(\w+)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$", re.M)
TROUBLE = re.compile(r"(?im)^.*(error|timestep too small|aborted|singular matrix).*$")


def header(crossing):
    corner = CROSSINGS[crossing]
    process = corner["process"]
    return [
        f"* crossing {crossing}: {process}, {corner['vdd']} V, {corner['temp']} C, res {corner['res']}, "
        f"cap {corner['cap']}, hbt {corner['hbt']}",
        f".lib {MODELS}/cornerMOSlv.lib mos_{process}",
        f".lib {MODELS}/cornerMOShv.lib mos_{process}",
        f".lib {MODELS}/cornerRES.lib res_{corner['res']}",
        f".lib {MODELS}/cornerCAP.lib cap_{corner['cap']}",
        f".lib {MODELS}/cornerHBT.lib hbt_{corner['hbt']}",
        f".lib {MODELS}/cornerDIO.lib dio_{process}",
        f".include {MODELS}/sg13g2_bondpad.lib",
        ".option seed=1",
        f".temp {corner['temp']}",
        f".param vdd={corner['vdd']}",
    ]


def drawn():
    """The blocks that signoff/stackcap.toml gives a layout, each extracted with signoff's own extraction."""
    configuration = tomllib.loads((ROOT / "signoff/stackcap.toml").read_text())
    cells = [cell["name"] for cell in configuration.get("cell", []) if cell.get("layout")]
    for cell in configuration.get("cell", []):
        if cell.get("layout") and not (ROOT / cell["layout"]).is_file():
            sys.exit(f"error: {cell['layout']} is missing; run `make layout` first")
    extraction = subprocess.run(["signoff", "extract", "signoff/stackcap.toml", *cells], cwd=ROOT,
                                capture_output=True, text=True)
    if extraction.returncode:
        sys.exit(f"error: signoff extract failed: {(extraction.stdout + extraction.stderr).strip()[-400:]}")
    return {cell: (ROOT / f"build/extracted/{cell}.spice").read_text() for cell in cells}


def cells(extracted):
    """The kit's standard cells and every leaf block of the project, as signoff's cell netlist holds them, with the
    drawn blocks taken from their extracted netlists."""
    library = tomllib.loads((ROOT / "signoff/stackcap.toml").read_text())["library"]
    texts = [STDCELLS.read_text()]
    texts += [extracted.get(cell) or (ROOT / library["schematic"].format(cell=cell)).read_text()
              for cell in library["cells"]]
    return "\n".join(texts) + "\n"


def flat_nodes(body, extracted):
    """An extracted cell is flat, so a driver's node xs3a.xbmidn.top in a deck's .ic is the net xs3a.xbmidn_top."""
    if "cell_s3" not in extracted:
        return body
    return re.sub(r"(\.xs3[ab])\.(xb\w+)\.(\w+)\)", r"\1.\2_\3)", body)


def run(bench, crossing, extracted, out):
    setting = BENCHES[bench]
    folder = out / crossing / bench
    folder.mkdir(parents=True, exist_ok=True)
    for stale in folder.glob("*.raw"):
        stale.unlink()
    (folder / "cells.spice").write_text(cells(extracted))
    (folder / ".spiceinit").write_text("".join(f"osdi '{path}'\n" for path in OSDI))
    body = flat_nodes((ROOT / setting["deck"]).read_text().split("\n", 1)[1].replace("$ROOT", str(ROOT)), extracted)
    (folder / "run.sp").write_text("\n".join([*header(crossing), ".include cells.spice", body]))

    started = time.monotonic()
    with open(folder / "run.log", "w") as log:
        process = subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    text = (folder / "run.log").read_text(errors="replace")
    result = dict(bench=bench, crossing=crossing, wall_s=time.monotonic() - started,
                  cpu_s=usage.ru_utime + usage.ru_stime)
    trouble = [match.group(0).strip() for match in TROUBLE.finditer(text)]
    if process.returncode or trouble:
        result["failure"] = f"ngspice exit {process.returncode}: " + "; ".join(trouble[:2])
        return result

    figures = {name: float(value) for name, value in FIGURE.findall(text)}
    if setting["post"]:
        raw, arguments = setting["post"]
        post = subprocess.run([sys.executable, str(ROOT / "benches/stress.py"), raw, *arguments], cwd=folder,
                              env={**os.environ, "SIGNOFF_DIR": str(folder)}, capture_output=True, text=True)
        (folder / "post.log").write_text(post.stdout + post.stderr)
        if post.returncode:
            result["failure"] = f"stress script: {post.stderr.strip()}"
            return result
        figures.update({name: float(value) for name, value in FIGURE.findall(post.stdout)})
        result["notes"] = [line[2:] for line in post.stdout.splitlines() if line.startswith("# ")]
    result["figures"] = figures
    return result


def judge(result):
    """The rows a result misses, as text; a missing figure is a miss."""
    if "failure" in result:
        return [f"run failed ({result['failure']})"]
    misses = []
    for name, low, high in BENCHES[result["bench"]]["rows"]:
        value = result["figures"].get(name)
        if value is None:
            misses.append(f"{name} not printed")
        elif (low is not None and value < low) or (high is not None and value > high):
            misses.append(f"{name} = {value:g}")
    return misses


def table(results):
    lines = ["| Block | Crossing | Rows judged | Other figures | Result |", "|---|---|---|---|---|"]
    for result in results:
        setting = BENCHES[result["bench"]]
        figures = result.get("figures", {})
        judged = ", ".join(f"{name} {figures[name]:.4g}" for name, *_ in setting["rows"] if name in figures)
        shown = ", ".join(f"{name} {figures[name]:.4g}" for name in setting["shown"] if name in figures)
        misses = judge(result)
        verdict = "miss: " + "; ".join(misses) if misses else "met"
        lines.append(f"| {result['bench']} | {result['crossing']} | {judged or '-'} | {shown or '-'} | {verdict} |")
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--bench", nargs="+", default=list(BENCHES), choices=list(BENCHES))
    parser.add_argument("--crossing", nargs="+", default=list(CROSSINGS), choices=list(CROSSINGS))
    parser.add_argument("--schematic", action="store_true", help="every block from its schematic")
    parser.add_argument("-j", type=int, default=1, help="runs at once, one thread each")
    options = parser.parse_args()

    extracted = {} if options.schematic else drawn()
    out = OUT / "schematic" if options.schematic else OUT
    jobs = [(bench, crossing) for bench in options.bench for crossing in options.crossing]
    with ThreadPoolExecutor(max_workers=max(1, options.j)) as pool:
        results = list(pool.map(lambda job: run(*job, extracted, out), jobs))

    # Results of earlier runs stay in the table unless this run repeated them.
    out.mkdir(parents=True, exist_ok=True)
    kept = json.loads((out / "results.json").read_text()) if (out / "results.json").is_file() else []
    done = {(result["bench"], result["crossing"]): result for result in kept}
    done.update({(result["bench"], result["crossing"]): result for result in results})
    order = [(bench, crossing) for bench in BENCHES for crossing in CROSSINGS]
    every = [done[key] for key in order if key in done]
    (out / "results.json").write_text(json.dumps(every, indent=1))
    text = table(every)
    (out / "table.md").write_text(text)
    print(text)
    for result in results:
        print(f"{result['bench']} {result['crossing']}: CPU {result['cpu_s'] / 60:.2f} min, "
              f"wall {result['wall_s'] / 60:.2f} min")
        for note in result.get("notes", []):
            print(f"  {note}")
    print(f"CPU minutes in all = {sum(r['cpu_s'] for r in results) / 60:.2f}")
    sys.exit(1 if any(judge(r) for r in results) else 0)


if __name__ == "__main__":
    main()
