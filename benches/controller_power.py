"""Controller power on the kit's transistors, from a replay of a slice of a run on the synthesized netlist."""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
STDCELLS = KIT / "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
OSDI = [KIT / "libs.tech/ngspice/osdi" / name for name in ("psp103.osdi", "psp103_nqs.osdi")]
NETLIST = ROOT / "build/ctrl/stackcap_ctrl.v"

INPUTS = ("clk", "en", "below")
OUTPUT_LOAD = 5e-15
EDGE = 100e-12

# The regulated preamble
# After EN is qualified the wake takes 25 clocks to PRECHARGE, whose first
# decision is made above VREF, so the controller goes straight to SETTLE with
# every phase at 0. SETTLE then sees windows of 4 decisions: empty ones to drop
# to the segment count asked for, then windows of 2 fires until the count has
# held for two windows on a 16-decision boundary. READY rises on the last one.
QUIET_CLOCKS = 6
QUALIFY_CLOCKS = 5
WAKE_CLOCKS = 20
HELD = [1, 0, 1, 0]
EMPTY = [0, 0, 0, 0]
SETTLE_WINDOWS = {
    4: [HELD] * 4,
    3: [EMPTY] + [HELD] * 3,
    2: [EMPTY] * 2 + [HELD] * 2,
    1: [EMPTY] * 3 + [[1, 0, 0, 0]] * 5,
}


class PowerError(Exception):
    """A netlist, stimulus or simulation that can't give the controller's power."""


# Netlist mapping

def cell_pins(spice_text):
    """Pin order of every .subckt in a SPICE library, by cell name."""
    pins = {}
    for line in re.findall(r"(?im)^\s*\.subckt\s+(.+)$", spice_text):
        words = line.split()
        pins[words[0]] = [word for word in words[1:] if "=" not in word]
    if not pins:
        raise PowerError("the cell library holds no .subckt")
    return pins


def _bits(name, width):
    if width is None:
        return [name]
    msb, lsb = width
    step = -1 if msb >= lsb else 1
    return [f"{name}[{index}]" for index in range(msb, lsb + step, step)]


def _net(text):
    text = text.strip()
    if text.startswith("\\"):
        return text[1:].split()[0]
    if re.fullmatch(r"\d+'[bhdo][0-9a-fA-FxXzZ_]+", text):
        raise PowerError(f"constant {text} on a cell pin; constants must come from tie cells")
    match = re.fullmatch(r"([A-Za-z_][\w$.]*)\s*(\[\s*\d+\s*\])?", text)
    if not match:
        raise PowerError(f"can't read the net '{text}'")
    return match[1] + (match[2].replace(" ", "") if match[2] else "")


def read_netlist(verilog_text, module="stackcap_ctrl"):
    """Ports (bit by bit, in order), instances and aliases of a flat Yosys netlist."""
    text = re.sub(r"/\*.*?\*/", "", verilog_text, flags=re.S)
    text = re.sub(r"//[^\n]*", "", text)
    match = re.search(rf"\bmodule\s+{module}\s*\((.*?)\)\s*;(.*?)\bendmodule", text, re.S)
    if not match:
        raise PowerError(f"no module {module} in the netlist")
    port_names = [name.strip() for name in match[1].split(",") if name.strip()]
    body = match[2]

    widths = {}
    directions = {}
    for direction, width, names in re.findall(r"\b(input|output)\s+(\[\s*\d+\s*:\s*\d+\s*\])?\s*([^;]+);", body):
        span = tuple(int(value) for value in re.findall(r"\d+", width)) if width else None
        for name in names.split(","):
            widths[name.strip()] = span
            directions[name.strip()] = direction
    ports = []
    for name in port_names:
        if name not in directions:
            raise PowerError(f"port {name} has no direction")
        ports += [(bit, directions[name]) for bit in _bits(name, widths[name])]

    aliases = []
    for left, right in re.findall(r"\bassign\s+([^=;]+?)\s*=\s*([^;]+?)\s*;", body):
        aliases.append((_net(left), _net(right)))

    instances = []
    for cell, name, connections in re.findall(r"\b(sg13g2_\w+)\s+(\\?\S+)\s*\((.*?)\)\s*;", body, re.S):
        pins = {}
        for pin, net in re.findall(r"\.(\w+)\s*\(([^()]*)\)", connections):
            if not net.strip():
                raise PowerError(f"pin {pin} of {name} is left open")
            pins[pin] = _net(net)
        instances.append((cell, name.lstrip("\\"), pins))
    if not instances:
        raise PowerError("the netlist holds no kit cell")
    others = set(re.findall(r"^\s*([A-Za-z_]\w*)\s+\\?\S+\s*\(", body, re.M)) - {"module", "assign"}
    others -= {cell for cell, _, _ in instances}
    if others:
        raise PowerError(f"cells that are not the kit's: {sorted(others)}")
    return ports, instances, aliases


def spice_subckt(verilog_text, library_pins, module="stackcap_ctrl"):
    """The netlist as a SPICE .subckt on the kit's cells, ports in their Verilog order, then VDD and VSS."""
    ports, instances, aliases = read_netlist(verilog_text, module)

    # assign statements join nets, so every alias group gets one name
    parent = {}

    def root(net):
        while parent.get(net, net) != net:
            net = parent[net]
        return net

    # Two ports joined by an assign keep their own nodes and get a 1 ohm wire
    port_bits = [bit for bit, _ in ports]
    wires = []
    for left, right in aliases:
        a, b = root(left), root(right)
        if a == b:
            continue
        if a in port_bits and b in port_bits:
            wires.append((a, b))
        elif a in port_bits:
            parent[b] = a
        else:
            parent[a] = b

    names = {}

    def node(net):
        net = root(net)
        if net not in names:
            safe = re.sub(r"[^\w]", "_", net).strip("_")
            if net not in port_bits:
                safe = "n_" + safe
            candidate = safe
            while candidate.lower() in {value.lower() for value in names.values()} | {"vdd", "vss", "0"}:
                candidate += "_"
            names[net] = candidate
        return names[net]

    lines = [f".subckt {module} " + " ".join(node(bit) for bit in port_bits) + " VDD VSS"]
    for cell, name, pins in instances:
        if cell not in library_pins:
            raise PowerError(f"cell {cell} of {name} is not in the kit's SPICE")
        order = library_pins[cell]
        if order[-2:] != ["VDD", "VSS"]:
            raise PowerError(f"cell {cell} does not end its pins with VDD VSS")
        missing = [pin for pin in order[:-2] if pin not in pins]
        extra = [pin for pin in pins if pin not in order[:-2]]
        if missing or extra:
            raise PowerError(f"{name} ({cell}): pins {missing} missing, {extra} unknown")
        label = re.sub(r"[^\w]", "_", name).strip("_")
        lines.append(f"x{label} " + " ".join(node(pins[pin]) for pin in order[:-2]) + f" VDD VSS {cell}")
    for index, (a, b) in enumerate(wires):
        lines.append(f"rwire{index} {node(a)} {node(b)} 1")
    lines.append(".ends")
    return "\n".join(lines) + "\n", [(node(bit), direction) for bit, direction in ports]


# Stimulus

def transitions(t, v, threshold):
    """Initial logic level and (time, level) of every crossing of a sampled waveform."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or t.size < 2:
        raise PowerError("a stimulus array is empty or does not match its time array")
    if not np.all(np.isfinite(v)) or not np.all(np.isfinite(t)) or np.any(np.diff(t) < 0):
        raise PowerError("a stimulus array holds a non-finite value or time runs backwards")
    high = v > threshold
    index = np.nonzero(high[1:] != high[:-1])[0]
    times = t[index] + (threshold - v[index]) * (t[index + 1] - t[index]) / (v[index + 1] - v[index])
    return bool(high[0]), list(zip(times.tolist(), high[index + 1].tolist()))


def level_at(start, changes, when):
    level = start
    for time, new in changes:
        if time > when:
            break
        level = new
    return level


def pwl(start, changes, vdd, begin, end):
    """PWL text of a logic signal between begin and end, from its first level and its changes."""
    level = level_at(start, changes, begin)
    points = [(begin, vdd if level else 0.0)]
    for time, new in changes:
        if time <= begin or time >= end or new == level:
            continue
        points.append((time - EDGE / 2, vdd if level else 0.0))
        points.append((time + EDGE / 2, vdd if new else 0.0))
        level = new
    return "pwl(" + " ".join(f"{time:.6e} {value:g}" for time, value in points) + ")"


def clocked(bits, period, start, en_rise=None):
    """Clock, EN and decision waveforms of a bit sequence, one decision at each falling edge."""
    clock, below, enable = [], [], []
    for index, bit in enumerate(bits):
        rise = start + index * period
        clock += [(rise, True), (rise + period / 2, False)]
        below.append((rise + 0.1 * period, bool(bit)))
    if en_rise is not None:
        enable.append((start + en_rise * period + 0.3 * period, True))
    return clock, enable, below


def preamble(segments, enable_high, period):
    """Edges of the preamble that brings the netlist into the slice's state, and its length."""
    if not enable_high:
        bits = [0] * QUIET_CLOCKS
        clock, _, below = clocked(bits, period, 0.0)
        return clock, [], below, len(bits) * period
    if segments not in SETTLE_WINDOWS:
        raise PowerError(f"a regulated slice needs a segment count of 1 to 4, not {segments}")
    wake = [1] * (QUIET_CLOCKS + QUALIFY_CLOCKS + WAKE_CLOCKS) + [0]
    bits = wake + [bit for window in SETTLE_WINDOWS[segments] for bit in window]
    clock, enable, below = clocked(bits, period, 0.0, en_rise=QUIET_CLOCKS)
    return clock, enable, below, len(bits) * period


# Deck

def deck(subckt, ports, header, vdd, stimulus, stop, window, probes):
    inputs = [name for name, direction in ports if direction == "input"]
    outputs = [name for name, direction in ports if direction == "output"]
    if sorted(inputs) != sorted(INPUTS):
        raise PowerError(f"the netlist's inputs are {inputs}, not {list(INPUTS)}")
    begin, end = window
    lines = [
        "* stackcap controller on the kit's transistors",
        f".include {header}",
        f".include {STDCELLS}",
        subckt,
        "* supplies: the controller, the input buffers, and unloaded copies of the buffers",
        f"vctrl vdd_ctrl 0 {vdd:g}",
        f"vbuf vdd_buf 0 {vdd:g}",
        f"vcopy vdd_copy 0 {vdd:g}",
    ]
    for name in INPUTS:
        strength = "sg13g2_buf_2" if name == "clk" else "sg13g2_buf_1"
        lines += [
            f"v{name} {name}_source 0 {stimulus[name]}",
            f"xdrive_{name} {name} {name}_source vdd_buf 0 {strength}",
            f"xcopy_{name} {name}_copy {name}_source vdd_copy 0 {strength}",
        ]
    lines.append("xctrl " + " ".join(name for name, _ in ports) + " vdd_ctrl 0 stackcap_ctrl")
    lines += [f"c{name} {name} 0 {OUTPUT_LOAD:g}" for name in outputs]
    lines += [
        ".options method=gear reltol=1e-3",
        ".control",
        "pre_osdi " + " ".join(str(path) for path in OSDI),
        "set num_threads=1",
        f"tran 0.1n {stop:.6e}",
        f"meas tran i_ctrl avg i(vctrl) from={begin:.6e} to={end:.6e}",
        f"meas tran i_buf avg i(vbuf) from={begin:.6e} to={end:.6e}",
        f"meas tran i_copy avg i(vcopy) from={begin:.6e} to={end:.6e}",
        f"meas tran probe_min min v({probes[0]}) from={begin:.6e} to={end:.6e}" if probes else "",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata probes.txt " + " ".join(f"v({name})" for name in probes) if probes else "",
        "rusage totcputime",
        ".endc",
        ".end",
    ]
    return "\n".join(line for line in lines if line is not None) + "\n"


def simulate(folder, text, wanted):
    """Runs a deck in its folder and returns the measures named in wanted."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "controller.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", "controller.sp"], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / "controller.log").write_text(log)
    trouble = re.findall(r"(?im)^.*(error|timestep too small|aborted|failed).*$", log)
    if done.returncode or trouble:
        raise PowerError(f"ngspice failed in {folder} ({done.returncode}): {trouble[:3]}")
    found = {}
    for name in wanted:
        match = re.search(rf"(?m)^{name}\s*=\s*([-+0-9.eE]+)", log)
        if not match:
            raise PowerError(f"ngspice printed no {name} in {folder}")
        found[name] = float(match[1])
    cpu = re.search(r"(?m)^Total analysis time \(seconds\) = (\S+)", log) or \
        re.search(r"(?im)^total cpu time.*?=\s*(\S+)", log)
    found["cpu_seconds"] = float(cpu[1]) if cpu else float("nan")
    return found


def netlist_subckt(netlist=NETLIST, stdcells=STDCELLS):
    for path in (netlist, stdcells):
        if not Path(path).is_file():
            raise PowerError(f"{path} is missing")
    return spice_subckt(Path(netlist).read_text(), cell_pins(Path(stdcells).read_text()))


# Replays

def replay_power(time, clk, en, below, t0, t1, header, vdd, folder, segments=None, netlist=NETLIST):
    """Mean power of the controller over [t0, t1] of a run, in watts, with its replay's details.

    The power is the controller's own supply plus the charge that the kit buffers
    put into its input pins, which is the loaded buffers' supply less that of
    unloaded copies. A slice with EN high is reached through the regulated
    preamble with the given segment count, one with EN low through a few clocks
    of EN low."""
    if not Path(header).is_file():
        raise PowerError(f"no corner header at {header}")
    if not t1 > t0:
        raise PowerError("the slice is empty")
    time = np.asarray(time, dtype=float)
    if t0 < time[0] or t1 > time[-1]:
        raise PowerError(f"the slice {t0:.3e} to {t1:.3e} s is not inside the run")
    threshold = vdd / 2
    clock_start, clock_changes = transitions(time, clk, threshold)
    enable_start, enable_changes = transitions(time, en, threshold)
    below_start, below_changes = transitions(time, below, threshold)

    # Splice at the last falling clock edge before t0, so both sides meet with the clock low
    falls = [when for when, level in clock_changes if not level]
    if len(falls) < 2:
        raise PowerError("the run's clock has fewer than two falling edges")
    earlier = [when for when in falls if when <= t0]
    splice = earlier[-1] if earlier else None
    if splice is None:
        raise PowerError("the slice starts before the run's first falling clock edge")
    period = float(np.median(np.diff(falls)))
    enable_high = level_at(enable_start, enable_changes, t0)

    clock, enable, decisions, length = preamble(segments, enable_high, period)
    offset = length + period / 2 - splice
    stop = t1 + offset
    slice_clock = [(when + offset, level) for when, level in clock_changes if splice < when <= t1]
    slice_enable = [(when + offset, level) for when, level in enable_changes if splice < when <= t1]
    slice_below = [(when + offset, level) for when, level in below_changes if splice < when <= t1]

    stimulus = {
        "clk": pwl(False, clock + [(length, False)] + slice_clock, vdd, 0.0, stop),
        "en": pwl(False, enable + [(length + period / 4, enable_high)] + slice_enable, vdd, 0.0, stop),
        "below": pwl(False, decisions + [(length + period / 4, level_at(below_start, below_changes, splice))]
                     + slice_below, vdd, 0.0, stop),
    }
    subckt, ports = netlist_subckt(netlist)
    probes = ["ready", "phase_0", "phase_1", "phase_2", "phase_3"] if enable_high else ["clock_on"]
    missing = [name for name in probes if name not in [port for port, _ in ports]]
    if missing:
        raise PowerError(f"the netlist has no port {missing}")
    window = (t0 + offset, t1 + offset)
    text = deck(subckt, ports, header, vdd, stimulus, stop, window, probes)
    found = simulate(folder, text, ["i_ctrl", "i_buf", "i_copy", "probe_min"])

    table = np.loadtxt(Path(folder) / "probes.txt", skiprows=1, ndmin=2)
    inside = (table[:, 0] >= window[0]) & (table[:, 0] <= window[1])
    details = {"preamble_s": length + period / 2, "cpu_seconds": found["cpu_seconds"],
               "controller_w": -found["i_ctrl"] * vdd, "inputs_w": (found["i_copy"] - found["i_buf"]) * vdd}
    if enable_high:
        if found["probe_min"] < threshold:
            raise PowerError("READY was not high through the slice; the replay did not reach regulation")
        toggles = [int(np.count_nonzero(np.diff(table[inside, 2 + bit] > threshold))) for bit in range(4)]
        details["phase_toggles"] = toggles
    return details["controller_w"] + details["inputs_w"], details


def static_powerdown(header, vdd, folder, netlist=NETLIST, settle=1e-6, measure=1e-6):
    """Supply power of the controller at rest in power-down, in watts, with the clock stopped low."""
    if not Path(header).is_file():
        raise PowerError(f"no corner header at {header}")
    period = 50e-9
    clock, _, decisions, length = preamble(None, False, period)
    stop = length + settle + measure
    stimulus = {
        "clk": pwl(False, clock, vdd, 0.0, stop),
        "en": pwl(False, [], vdd, 0.0, stop),
        "below": pwl(False, decisions, vdd, 0.0, stop),
    }
    subckt, ports = netlist_subckt(netlist)
    text = deck(subckt, ports, header, vdd, stimulus, stop, (stop - measure, stop), ["clock_on"])
    found = simulate(folder, text, ["i_ctrl", "probe_min"])
    if found["probe_min"] > vdd / 2:
        raise PowerError("clock_on was still high in power-down")
    return -found["i_ctrl"] * vdd


def controller_power(time, clk, en, below, t0, t1, header, vdd, folder, segments=None, netlist=NETLIST):
    """Mean power over the slice and the static power-down leakage at the same corner, in watts."""
    folder = Path(folder)
    power, details = replay_power(time, clk, en, below, t0, t1, header, vdd, folder / "replay", segments, netlist)
    leakage = static_powerdown(header, vdd, folder / "static", netlist)
    return power, leakage, details


# Figures for the record

CORNERS = {
    "tt": ("mos_tt", 27, 1.2),
    "ss_cold": ("mos_ss", -20, 1.08),
    "ff_hot": ("mos_ff", 85, 1.32),
}


def corner_header(corner, folder):
    section, temperature, vdd = CORNERS[corner]
    path = Path(folder) / f"header_{corner}.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(f"* {corner}\n.lib {KIT}/libs.tech/ngspice/models/cornerMOSlv.lib {section}\n"
                    f".temp {temperature}\n.param vdd={vdd}\n")
    return path, vdd


def pattern_run(every, clocks, vdd, period=50e-9):
    """Sampled clk, en and below of a regulated run that fires on one decision in every."""
    bits = [1 if index % every == 0 else 0 for index in range(clocks)]
    clock, _, below = clocked(bits, period, 0.0)
    time = np.linspace(0.0, clocks * period, clocks * 100 + 1)

    def sample(changes, start):
        levels = np.full(time.shape, vdd if start else 0.0)
        for when, level in changes:
            levels[time >= when] = vdd if level else 0.0
        return levels

    return time, sample(clock, False), sample([], True), sample(below, False)


def main():
    import argparse
    parser = argparse.ArgumentParser(description="controller power on the kit's transistors, for the record")
    parser.add_argument("--folder", default=str(ROOT / "build/controller_power"))
    parser.add_argument("--only", choices=["regulation", "no_load", "powerdown"], action="append")
    arguments = parser.parse_args()
    folder = Path(arguments.folder)
    cases = arguments.only or ["regulation", "no_load", "powerdown"]
    period = 50e-9

    if "regulation" in cases:
        header, vdd = corner_header("tt", folder)
        time, clk, en, below = pattern_run(2, 64, vdd)
        power, details = replay_power(time, clk, en, below, 16 * period, 48 * period, header, vdd,
                                      folder / "regulation", segments=2)
        print(f"regulation_tt_uw = {power * 1e6:.3f}")
        print(f"# controller {details['controller_w'] * 1e6:.3f} uW, input pins {details['inputs_w'] * 1e6:.3f} uW, "
              f"phase toggles {details['phase_toggles']}, preamble {details['preamble_s'] * 1e6:.2f} us, "
              f"cpu {details['cpu_seconds']:.0f} s")
    if "no_load" in cases:
        header, vdd = corner_header("tt", folder)
        time, clk, en, below = pattern_run(20, 64, vdd)
        power, details = replay_power(time, clk, en, below, 10 * period, 50 * period, header, vdd,
                                      folder / "no_load", segments=1)
        print(f"no_load_tt_uw = {power * 1e6:.3f}")
        print(f"# controller {details['controller_w'] * 1e6:.3f} uW, input pins {details['inputs_w'] * 1e6:.3f} uW, "
              f"phase toggles {details['phase_toggles']}, preamble {details['preamble_s'] * 1e6:.2f} us, "
              f"cpu {details['cpu_seconds']:.0f} s")
    if "powerdown" in cases:
        header, vdd = corner_header("ff_hot", folder)
        leakage = static_powerdown(header, vdd, folder / "powerdown")
        print(f"powerdown_ff_hot_nw = {leakage * 1e9:.3f}")


if __name__ == "__main__":
    try:
        main()
    except PowerError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
