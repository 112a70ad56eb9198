"""Controller power on the kit's transistors, from a replay of a slice of a run on the routed netlist."""

import hashlib
import json
import os
import re
import subprocess
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
STDCELLS = KIT / "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
CELL_MODELS = [KIT / "libs.ref/sg13g2_stdcell/verilog" / name for name in ("sg13g2_stdcell.v", "sg13g2_udp.v")]
OSDI = [KIT / "libs.tech/ngspice/osdi" / name for name in ("psp103.osdi", "psp103_nqs.osdi")]
FLOW = ROOT / "build/flow"
RESULTS = FLOW / "results/ihp-sg13g2/stackcap/base"
NETLIST = RESULTS / "6_final.v"
SPEF = RESULTS / "6_final.spef"
SOURCES = FLOW / "sources.sha256"
RTL = ROOT / "rtl/stackcap_ctrl.sv"
POWER_GATE = ROOT / "cells/power_gate.sp"
CORE = "stackcap_core"

INPUTS = ("clk", "en", "below")
OUTPUT_LOAD = 5e-15
EDGE = 100e-12

# ngspice takes the print step as its largest time step, and the edges set their own
STEP = 5e-9

# Relative tolerance of every replay, and of the retry after 'timestep too small'. The converter's own replay at
# ss_cold stopped so at a clock edge of the kit buffer that drives clk (0.14 us into the slice) and ran through at
# 3e-4, which costs about half as much time again, so only a run that stopped is repeated.
RELTOL = "1e-3"
RETRY_RELTOL = "3e-4"

# Decisions of a REGULATE window, and the counter that marks them
WINDOW = 16
COUNTER = "decision_count"


class PowerError(Exception):
    """A netlist, stimulus or simulation that can't give the controller's power."""

    cpu_seconds = 0.0


# Regulated start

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


def regulated_start(segments):
    """Decisions that take the core from reset to where the benches' regulated start puts the RTL, and EN's clock.

    After EN is qualified the wake takes 25 clocks to PRECHARGE, whose first decision is made above VREF, so the
    controller goes straight to SETTLE with every phase at 0. SETTLE then sees windows of 4 decisions: empty ones to
    drop to the segment count asked for, then windows of 2 fires until the count has held for two windows on a
    16-decision boundary. READY rises on the last one, and the next decision is the first of a REGULATE window. This
    is the one part of the replay that follows the controller's sequence."""
    if segments not in SETTLE_WINDOWS:
        raise PowerError(f"a regulated start needs a segment count of 1 to 4, not {segments}")
    wake = [1] * (QUIET_CLOCKS + QUALIFY_CLOCKS + WAKE_CLOCKS) + [0]
    return wake + [bit for window in SETTLE_WINDOWS[segments] for bit in window], QUIET_CLOCKS


def window_boundary(levels):
    """True where the core's levels after a falling edge show READY and a REGULATE window about to begin."""
    bits = [key for key in levels if re.fullmatch(rf"{COUNTER}\[\d+\]", key)]
    if not bits:
        raise PowerError(f"the netlist has no net {COUNTER}[0]")
    return levels["ready"] == "1" and all(levels[key] == "0" for key in bits)


# Routed netlist

def check_routed(netlist=NETLIST, spef=SPEF, sources=SOURCES, root=ROOT):
    """Refuses a routed netlist that is missing or that the flow made from other sources than the present ones."""
    for path in (netlist, spef, sources):
        if not Path(path).is_file():
            raise PowerError(f"{path} is missing; make routed runs the flow")
    lines = Path(sources).read_text().splitlines()
    if not lines:
        raise PowerError(f"{sources} lists no source")
    for line in lines:
        match = re.fullmatch(r"([0-9a-f]{64}) [ *](.+)", line)
        if not match:
            raise PowerError(f"can't read '{line}' in {sources}")
        path = Path(root) / match[2]
        if not path.is_file() or hashlib.sha256(path.read_bytes()).hexdigest() != match[1]:
            raise PowerError(f"the routed netlist was made from another {match[2]}; make routed runs the flow again")


def cell_pins(spice_text):
    """Pin order of every .subckt in a SPICE library, by cell name."""
    pins = {}
    spice_text = re.sub(r"\n[ \t]*\+", " ", spice_text)
    for line in re.findall(r"(?im)^\s*\.subckt\s+(.+)$", spice_text):
        words = line.split()
        pins[words[0]] = [word for word in words[1:] if "=" not in word]
    if not pins:
        raise PowerError("the cell library holds no .subckt")
    return pins


SPEF_UNITS = {"F": 1.0, "PF": 1e-12, "FF": 1e-15, "NF": 1e-9, "UF": 1e-6}


def spef_capacitance(text):
    """Total capacitance of every net of a SPEF file, in farads, by net name."""
    unit = re.search(r"(?m)^\*C_UNIT\s+(\S+)\s+(\w+)\s*$", text)
    if not unit or unit[2].upper() not in SPEF_UNITS:
        raise PowerError("the SPEF has no *C_UNIT in F, PF, FF, NF or UF")
    scale = float(unit[1]) * SPEF_UNITS[unit[2].upper()]
    names = dict(re.findall(r"(?m)^(\*\d+)\s+(\S+)\s*$", text))
    found = {}
    for key, value in re.findall(r"(?m)^\*D_NET\s+(\S+)\s+(\S+)\s*$", text):
        if key.startswith("*") and key not in names:
            raise PowerError(f"the SPEF's net {key} is not in its name map")
        try:
            farads = float(value) * scale
        except ValueError:
            raise PowerError(f"can't read the capacitance '{value}' of net {key} in the SPEF") from None
        if not np.isfinite(farads) or farads < 0:
            raise PowerError(f"the SPEF gives net {key} a capacitance of {value}")
        found[re.sub(r"\\(.)", r"\1", names.get(key, key))] = farads
    if not found:
        raise PowerError("the SPEF holds no *D_NET")
    return found


# Storage nodes of the kit's registers in their SPICE, as functions of Q, the clock pin and D, with those pins. A
# flop's slave follows its master while the clock pin is high, and its master follows D while the clock pin is low.
FLOP = (("Q", "CLK", "D"), lambda q, clock, d: {"net5": q, "net2": 1 - q, "net1": 1 - q,
                                                 "net4": q if clock else d, "net6": 1 - (q if clock else d)})
STORAGE = {
    "sg13g2_dfrbpq_1": FLOP,
    "sg13g2_dfrbpq_2": FLOP,
    "sg13g2_dfrbp_1": FLOP,
    "sg13g2_dfrbp_2": FLOP,
    "sg13g2_dlhq_1": (("Q", "GATE", "D"), lambda q, clock, d: {"qint": q, "qint_b": 1 - q}),
    "sg13g2_dllrq_1": (("Q", "GATE_N", "D"), lambda q, clock, d: {"qint": q, "qint_b": 1 - q}),
}

SPICE_ESCAPES = "$\\[]()<>="

YOSYS = """read_verilog -noblackbox {stubs}
read_verilog {netlist}
hierarchy -check -top {module}
add -global_input VDD 1
add -global_input VSS 1
setattr -mod -set blackbox 1 sg13g2_*
setattr -mod -unset top {module}
write_spice -big_endian {spice}
write_json {json}
"""


def cell_stubs(library_pins):
    """Verilog modules with the kit cells' signal pins in their SPICE order, for write_spice."""
    modules = []
    for cell, order in library_pins.items():
        if order[-2:] != ["VDD", "VSS"]:
            raise PowerError(f"cell {cell} does not end its pins with VDD VSS")
        signals = order[:-2]
        modules.append(f"module {cell}({', '.join(signals)});\n" + "".join(f"  inout {pin};\n" for pin in signals)
                       + "endmodule\n")
    return "".join(modules)


def net_names(module):
    """SPICE node, Verilog net and hierarchical reference under dut of every bit of a Yosys JSON module, by bit."""
    nets = {}
    for name, net in module["netnames"].items():
        if net.get("hide_name"):
            continue
        bits = net["bits"]
        offset = net.get("offset", 0)
        for index, bit in enumerate(bits):
            if not isinstance(bit, int):
                continue
            spice = "".join("_" if char in SPICE_ESCAPES else char for char in name)
            if len(bits) > 1:
                nets[bit] = (f"{spice}.{index}", f"{name}[{index + offset}]", f"dut.\\{name} [{index + offset}]")
            else:
                nets[bit] = (spice, name, f"dut.\\{name} ")
    return nets


def core_netlist(folder, netlist=NETLIST, spef=SPEF, stdcells=STDCELLS, module=CORE):
    """The routed core as a SPICE .subckt from Yosys's write_spice, with the SPEF's capacitance of each net to VSS.

    Returns the .subckt, its ports with their directions (less VDD and VSS, as names for the deck), and a dict of
    its registers and latches as (SPICE instance, cell, {pin: Verilog net}), the hierarchical reference of every
    Verilog net, the SPICE node of every net inside the core, the Verilog nets of its outputs, the total wire
    capacitance and the count of cells."""
    for path in (netlist, spef, stdcells):
        if not Path(path).is_file():
            raise PowerError(f"{path} is missing")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    library_pins = cell_pins(Path(stdcells).read_text())
    (folder / "cells.v").write_text(cell_stubs(library_pins))
    script = YOSYS.format(stubs=folder / "cells.v", netlist=Path(netlist).resolve(), module=module,
                          spice=folder / "core.sp", json=folder / "core.json")
    (folder / "core.ys").write_text(script)
    done = subprocess.run(["yosys", "-q", "-s", str(folder / "core.ys")], capture_output=True, text=True,
                          env={**os.environ, "TMPDIR": "/tmp"})
    if done.returncode:
        raise PowerError(f"yosys could not write the core's SPICE: {(done.stderr or done.stdout).strip()[-400:]}")
    spice = (folder / "core.sp").read_text()
    design = json.loads((folder / "core.json").read_text())["modules"][module]
    return attach_wiring(spice, design, spef_capacitance(Path(spef).read_text()), library_pins, module)


def attach_wiring(spice, design, wiring, library_pins, module=CORE):
    """The write_spice text as one .subckt with the wire capacitors, and what core_netlist returns besides."""
    header = re.search(rf"(?m)^\.SUBCKT {module} (.+)$", spice)
    if not header or not re.search(rf"(?m)^\.ENDS {module}$", spice):
        raise PowerError(f"write_spice gave no .SUBCKT {module}")
    nets = net_names(design)
    by_spice = {spice_name: verilog for spice_name, verilog, _ in nets.values()}
    by_verilog = {verilog: spice_name for spice_name, verilog, _ in nets.values()}

    directions = {}
    outputs = []
    for name, port in design["ports"].items():
        for bit in port["bits"]:
            directions[nets[bit][0]] = port["direction"]
            if port["direction"] == "output":
                outputs.append(nets[bit][1])
    nodes = header[1].split()
    if nodes[-2:] != ["VDD", "VSS"]:
        raise PowerError("write_spice did not put VDD and VSS last on the core's ports")
    ports = [(node.replace(".", "_"), directions[node]) for node in nodes[:-2]]

    instances = re.findall(r"(?m)^(X\d+) (.+) (sg13g2_\w+)$", spice)
    if not instances:
        raise PowerError("write_spice placed no kit cell")
    storage = []
    for instance, connections, cell in instances:
        if cell not in library_pins:
            raise PowerError(f"cell {cell} of {instance} is not in the kit's SPICE")
        pins = dict(zip(library_pins[cell], connections.split()))
        # write_spice names an open pin _NC and a number, as on the flow's clock-load buffers
        unknown = [node for node in pins.values()
                   if node not in by_spice and node not in ("VDD", "VSS") and not re.fullmatch(r"_NC\d+", node)]
        if unknown or len(pins) != len(connections.split()) or pins.get("VDD") != "VDD" or pins.get("VSS") != "VSS":
            raise PowerError(f"{instance} ({cell}) is not wired as the kit's cell, or meets unknown nodes {unknown}")
        if cell in STORAGE:
            storage.append((instance, cell, {pin: by_spice[pins[pin]] for pin in STORAGE[cell][0]}))
        elif re.match(r"sg13g2_(s?df|dl[hl])", cell):
            raise PowerError(f"no storage nodes are known for {cell}")

    capacitors = []
    for index, (net, farads) in enumerate(sorted(wiring.items())):
        if net not in by_verilog:
            raise PowerError(f"the SPEF's net {net} is not in the netlist")
        capacitors.append(f"cwire{index} {by_verilog[net]} VSS {farads:.4e}")
    body = spice[header.start():spice.index(f".ENDS {module}")]
    subckt = body + "* wiring from the flow's SPEF\n" + "\n".join(capacitors) + f"\n.ENDS {module}\n"
    references = {verilog: reference for _, verilog, reference in nets.values()}
    inner = {by_spice[node]: node for _, connections, _ in instances for node in connections.split()
             if node in by_spice and node not in nodes}
    return subckt, ports, {"storage": storage, "references": references, "nodes": inner, "outputs": outputs,
                           "wire_f": sum(wiring.values()), "cells": len(instances)}


def netlist_subckt(folder, netlist=NETLIST, spef=SPEF, stdcells=STDCELLS, gate=POWER_GATE):
    """The controller as a .subckt stackcap_ctrl: the routed core on its own rail behind the power gate.

    The ports are the core's less reset_n, then VDD and VSS, and every current of the core comes from VDD through
    the header. A deck reads the core's rail as v(xctrl.rail)."""
    if not Path(gate).is_file():
        raise PowerError(f"{gate} is missing")
    core, core_ports, parts = core_netlist(folder, netlist, spef, stdcells)
    names = [name for name, _ in core_ports]
    if "reset_n" not in names:
        raise PowerError("the core has no reset_n input")
    ports = [(name, direction) for name, direction in core_ports if name != "reset_n"]

    gate_pins = cell_pins(Path(gate).read_text()).get("power_gate")
    if not gate_pins:
        raise PowerError(f"{gate} holds no .subckt power_gate")
    fixed = {"VIN": "VDD", "VSS": "VSS", "VDD_CORE": "rail", "CLK": "clk", "EN": "en", "RESET_N": "reset_n"}
    nets = [fixed.get(pin) or re.sub(r"^phase(\d)$", r"phase_\1", pin.lower()) for pin in gate_pins]
    outputs = {name for name, direction in ports if direction == "output"}
    unclamped = outputs - set(nets)
    unknown = [net for net in nets if net not in outputs and net not in fixed.values()]
    if unclamped or unknown:
        raise PowerError(f"power_gate and the core disagree: outputs {sorted(unclamped)} have no clamp, "
                         f"pins {unknown} meet no core output")

    wrapper = [
        ".subckt stackcap_ctrl " + " ".join(name for name, _ in ports) + " VDD VSS",
        "xgate " + " ".join(nets) + " power_gate",
        f"xcore {' '.join(names)} rail VSS {CORE}",
        ".ends",
    ]
    return core + "\n".join(wrapper) + "\n", ports, parts


# Logic state of the netlist

def logic_trace(folder, changes, probes, references, period, netlist=NETLIST, module=CORE):
    """Levels of the probed nets a quarter clock after every falling edge of clk, in Icarus on the kit's cell models.

    changes maps each input of the core to its first level and its (time, level) list, in seconds. Returns
    (time, {net: '0', '1', 'x' or 'z'}) for each falling edge."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for path in [netlist, *CELL_MODELS]:
        if not Path(path).is_file():
            raise PowerError(f"{path} is missing")
    events = sorted((when, name, level) for name, (_, edges) in changes.items() for when, level in edges)
    lines = ["`timescale 1ns / 1ps", "module replay_bench;"]
    lines += [f"  reg {name} = 1'b{int(start)};" for name, (start, _) in changes.items()]
    lines.append(f"  {module} dut (" + ", ".join(f".{name}({name})" for name in changes) + ");")
    lines.append("  initial begin")
    now = 0.0
    for when, name, level in events:
        step = when * 1e9 - now
        if step < 0:
            raise PowerError("the stimulus runs backwards")
        lines.append(f"    #{step:.4f} {name} = 1'b{int(level)};")
        now += step
    lines += [f"    #{period * 1e9:.4f} $finish;", "  end"]
    values = ", ".join(references[net] for net in probes)
    lines += ["  always @(negedge clk) begin", f"    #{period * 1e9 / 4:.4f};",
              f'    $display("levels %.4f %b", $realtime, {{{values}}});', "  end", "endmodule"]
    (folder / "replay_bench.v").write_text("\n".join(lines) + "\n")

    program = folder / "replay_bench.vvp"
    done = subprocess.run(["iverilog", "-g2012", "-o", str(program), "-s", "replay_bench",
                           str(folder / "replay_bench.v"), str(netlist), *map(str, CELL_MODELS)],
                          capture_output=True, text=True)
    if done.returncode:
        raise PowerError(f"iverilog could not build the gate-level bench: {done.stderr.strip()[-400:]}")
    done = subprocess.run(["vvp", "-n", str(program)], capture_output=True, text=True, cwd=folder)
    (folder / "replay_bench.log").write_text(done.stdout + done.stderr)
    if done.returncode:
        raise PowerError(f"the gate-level bench failed: {done.stderr.strip()[-400:]}")
    trace = []
    for when, levels in re.findall(r"(?m)^levels (\S+) ([01xz]+)$", done.stdout):
        if len(levels) != len(probes):
            raise PowerError("the gate-level bench printed the wrong number of levels")
        trace.append((float(when) * 1e-9, dict(zip(probes, levels))))
    if not trace:
        raise PowerError("the gate-level bench printed no levels")
    return trace


def initial_conditions(storage, nodes, levels, vdd, prefix="xctrl.xcore"):
    """.ic lines that put every net inside the core, and the storage nodes of every register and latch, at the levels
    of the logic simulation.

    The nets are set too because the operating point of the routed core alone took 50 s of gmin stepping at tt."""
    lines = []
    for net, node in sorted(nodes.items()):
        if levels[net] not in "01":
            raise PowerError(f"net {net} is unknown in the logic simulation")
        lines.append(f".ic v({prefix}.{node.lower()})={vdd * int(levels[net]):g}")
    for instance, cell, pins in storage:
        order, nodes = STORAGE[cell]
        states = [levels[pins[pin]] for pin in order]
        if any(state not in "01" for state in states):
            raise PowerError(f"{instance} ({cell}) is unknown in the logic simulation: {dict(zip(order, states))}")
        for node, level in nodes(*(int(state) for state in states)).items():
            lines.append(f".ic v({prefix}.{instance.lower()}.{node})={vdd * level:g}")
    return lines


def gate_conditions(released, vdd, clock=False):
    """.ic lines for the power gate's reset synchroniser, both stages set while the core runs and clear while it is
    off."""
    level = int(released)
    lines = []
    for name in ("xsync0", "xsync1"):
        for node, value in STORAGE["sg13g2_dfrbpq_1"][1](level, int(clock), level).items():
            lines.append(f".ic v(xctrl.xgate.{name}.{node})={vdd * value:g}")
    return lines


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


def pwl(start, changes, vdd, begin, end, shift=0.0):
    """PWL text of a logic signal between begin and end, from its first level and its changes, moved by -shift."""
    level = level_at(start, changes, begin)
    points = [(begin, vdd if level else 0.0)]
    for time, new in changes:
        if time <= begin or time >= end or new == level:
            continue
        points.append((time - EDGE / 2, vdd if level else 0.0))
        points.append((time + EDGE / 2, vdd if new else 0.0))
        level = new
    return "pwl(" + " ".join(f"{time - shift:.6e} {value:g}" for time, value in points) + ")"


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


def spliced(run, segments, period):
    """The core's inputs for the logic simulation: the regulated start, then the run from its first falling edge.

    run maps clk, en and below to their first level and changes. The regulated start ends half a clock after a
    falling edge on a window boundary, and the run's first falling edge comes one clock after that one, where the
    benches' regulated start has the RTL make its first decision. Returns the inputs and the offset of the run's
    times in the logic simulation."""
    bits, en_clock = regulated_start(segments)
    clock, enable, below = clocked(bits, period, 0.0, en_rise=en_clock)
    length = len(bits) * period
    falls = [when for when, level in run["clk"][1] if not level]
    if not falls:
        raise PowerError("the run's clock never falls")
    offset = length + period / 2 - falls[0]
    begin = falls[0] - 0.75 * period

    def after(name):
        start, edges = run[name]
        return [(when + offset, level) for when, level in edges if when > begin], level_at(start, edges, begin)

    run_clock, _ = after("clk")
    run_enable, enable_level = after("en")
    run_below, below_level = after("below")
    if not enable_level:
        raise PowerError("EN is low at the start of the run")
    # A run that starts with the clock high has no rising edge ahead of its first fall, so one is put there.
    if not any(level for when, level in run_clock if when < falls[0] + offset):
        run_clock.insert(0, (length, True))
    # The always-on synchroniser releases the core at the second rising edge after EN qualifies the header on.
    reset = [(clock[2][0] + 0.05 * period, True)]
    return {
        "clk": (False, clock + run_clock),
        "en": (False, enable + run_enable),
        "below": (False, below + [(begin + offset, below_level)] + run_below),
        "reset_n": (False, reset),
    }, offset


# Deck

def deck(subckt, ports, header, vdd, stimulus, stop, windows, probes, conditions=(), gate=POWER_GATE):
    inputs = [name for name, direction in ports if direction == "input"]
    outputs = [name for name, direction in ports if direction == "output"]
    if sorted(inputs) != sorted(INPUTS):
        raise PowerError(f"the netlist's inputs are {inputs}, not {list(INPUTS)}")
    lines = [
        "* stackcap controller on the kit's transistors",
        f".include {header}",
        f".include {STDCELLS}",
        f".include {gate}",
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
    lines += list(conditions)
    lines += [
        f".options method=gear reltol={RELTOL}",
        # KLU, because the core's decoupling MIM (with the kit's series node) makes the replay factor often
        ".options klu",
        ".control",
        "pre_osdi " + " ".join(str(path) for path in OSDI),
        "set num_threads=1",
        f"tran {STEP:g} {stop:.6e}",
    ]
    for index, (begin, end) in enumerate(windows):
        span = f"from={begin:.6e} to={end:.6e}"
        lines += [
            f"meas tran i_ctrl_{index} avg i(vctrl) {span}",
            f"meas tran i_buf_{index} avg i(vbuf) {span}",
            f"meas tran i_copy_{index} avg i(vcopy) {span}",
        ]
    span = f"from={windows[0][0]:.6e} to={windows[-1][1]:.6e}"
    lines += [
        f"meas tran rail_mean avg v(xctrl.rail) {span}",
        f"meas tran rail_min min v(xctrl.rail) {span}",
        f"meas tran probe_min min v({probes[0]}) {span}" if probes else "",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata probes.txt " + " ".join(f"v({name})" for name in probes) if probes else "",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def simulate(folder, text, wanted, stem="controller", transient_start=False):
    """Runs a deck in its folder as stem.sp and returns the measures named in wanted.

    With transient_start, a run whose operating point failed every stepping and came from ngspice's transient start
    instead is accepted, and found["transient_start"] says so. A run that stops on 'timestep too small' is run once
    more at RETRY_RELTOL, and found["cpu_seconds"] holds both runs."""
    try:
        return _simulate(folder, text, wanted, stem, transient_start)
    except PowerError as error:
        tighter = text.replace(f".options method=gear reltol={RELTOL}\n",
                               f".options method=gear reltol={RETRY_RELTOL}\n")
        if "timestep too small" not in str(error).lower() or tighter == text:
            raise
        spent = error.cpu_seconds
    found = _simulate(folder, tighter, wanted, stem, transient_start)
    found["cpu_seconds"] += spent
    found["retried"] = True
    return found


def _simulate(folder, text, wanted, stem, transient_start):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{stem}.sp").write_text(text)
    with open(folder / f"{stem}.log", "w") as output:
        process = subprocess.Popen(["ngspice", "-b", f"{stem}.sp"], cwd=folder, stdout=output,
                                   stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    log = (folder / f"{stem}.log").read_text(errors="replace")
    # gmin stepping may fail on the way to an operating point that source stepping then finds
    tolerated = r"(?i)gmin stepping failed"
    started = re.search(r"(?im)^Note: Transient op finished successfully", log) is not None
    if transient_start and started:
        tolerated = r"(?i)(gmin|source) stepping failed"
    trouble = [line for line in re.findall(r"(?im)^.*(?:error|timestep too small|aborted|failed).*$", log)
               if not re.search(tolerated, line)]
    if process.returncode or trouble:
        error = PowerError(f"ngspice failed in {folder} ({process.returncode}): {trouble[:3]}")
        error.cpu_seconds = usage.ru_utime + usage.ru_stime
        raise error
    found = {"retried": False}
    for name in wanted:
        match = re.search(rf"(?m)^{name}\s*=\s*([-+0-9.eE]+)", log)
        if not match:
            raise PowerError(f"ngspice printed no {name} in {folder}")
        found[name] = float(match[1])
    found["cpu_seconds"] = usage.ru_utime + usage.ru_stime
    found["transient_start"] = started
    return found


# Replays

def halves_power(found, vdd, count):
    """Power of each measured window, the controller's supply plus the charge its kit buffers put into its pins."""
    return [(-found[f"i_ctrl_{index}"] + found[f"i_copy_{index}"] - found[f"i_buf_{index}"]) * vdd
            for index in range(count)]


def spread_pct(powers):
    """Difference of the two halves of a slice in % of their mean."""
    if len(powers) != 2:
        raise PowerError("a spread needs exactly two halves")
    mean = (powers[0] + powers[1]) / 2
    if not mean > 0:
        raise PowerError(f"the halves' mean power is {mean:g} W, not positive")
    return abs(powers[1] - powers[0]) / mean * 100


def replay_power(time, clk, en, below, t0, t1, header, vdd, folder, segments=None, netlist=NETLIST, spef=SPEF,
                 window_start=False, halves=False, rtl=RTL):
    """Mean power of the controller over [t0, t1] of a run, in watts, with its replay's details.

    The power is the controller's own supply plus the charge that the kit buffers put into its input pins, which
    is the loaded buffers' supply less that of unloaded copies. The routed netlist runs in Icarus from a regulated
    start with the given segment count through the run's own clk, EN and decision, and only the slice, with a
    clock ahead of it, runs on transistors from the registers' levels there. With window_start the slice moves to
    the first window boundary of the netlist at or after t0 and keeps its length. With halves the two halves of the
    slice are measured apart, the power is their mean and details["spread_pct"] their difference."""
    if not Path(header).is_file():
        raise PowerError(f"no corner header at {header}")
    if not t1 > t0:
        raise PowerError("the slice is empty")
    time = np.asarray(time, dtype=float)
    if t0 < time[0] or t1 > time[-1]:
        raise PowerError(f"the slice {t0:.3e} to {t1:.3e} s is not inside the run")
    check_routed(netlist, spef)
    threshold = vdd / 2
    run = {"clk": transitions(time, clk, threshold), "en": transitions(time, en, threshold),
           "below": transitions(time, below, threshold)}
    falls = [when for when, level in run["clk"][1] if not level]
    if len(falls) < 2:
        raise PowerError("the run's clock has fewer than two falling edges")
    period = float(np.median(np.diff(falls)))
    if not level_at(*run["en"], t0):
        raise PowerError("EN is low at the slice; static_powerdown gives the power-down figure")

    folder = Path(folder)
    subckt, ports, parts = netlist_subckt(folder / "core", netlist, spef)
    storage = parts["storage"]
    probes = ["ready", "phase_0", "phase_1", "phase_2", "phase_3"]
    missing = [name for name in probes if name not in [port for port, _ in ports]]
    if missing:
        raise PowerError(f"the netlist has no port {missing}")

    # Logic levels a quarter clock after every falling edge, the regulated start included
    changes, offset = spliced(run, segments, period)
    counter = sorted({net for _, _, pins in storage for net in pins.values() if net.startswith(f"{COUNTER}[")})
    watched = sorted({net for _, _, pins in storage for net in pins.values()}
                     | {*counter, *parts["nodes"], *parts["outputs"]})
    trace = [(when - offset, levels)
             for when, levels in logic_trace(folder / "logic", changes, watched, parts["references"], period, netlist)]

    # The kit's cell models have no delays, so a race could decide the gate-level run. The RTL, run on the same
    # inputs, must agree on every output after every falling edge.
    outputs = parts["outputs"]
    reference = [levels for _, levels in logic_trace(folder / "rtl", changes, outputs, parts["references"], period,
                                                     rtl)]
    disagree = [when for (when, levels), expected in zip(trace, reference)
                if any(levels[net] != expected[net] for net in outputs)]
    if len(reference) != len(trace) or disagree:
        raise PowerError(f"the gate-level run and the RTL disagree from {disagree[:1]} s")
    first = min(range(len(trace)), key=lambda index: abs(trace[index][0] - (falls[0] + period / 4)))
    if first == 0 or not window_boundary(trace[first - 1][1]):
        raise PowerError("the regulated start did not leave the netlist in REGULATE on a window boundary")
    if window_start:
        boundaries = [when for when, levels in trace[first:] if when >= t0 and window_boundary(levels)]
        if not boundaries:
            raise PowerError(f"the netlist passes no window boundary after {t0:.3e} s")
        t0, t1 = boundaries[0], boundaries[0] + (t1 - t0)
        if t1 > time[-1]:
            raise PowerError(f"the slice from the window boundary at {t0:.3e} s ends after the run")

    # The transistors start at the last sample at least half a clock ahead of t0, with the clock low
    ahead = [index for index in range(first, len(trace)) if trace[index][0] <= t0 - period / 2]
    if not ahead:
        raise PowerError("the slice starts before the run's second falling clock edge")
    start, levels = trace[ahead[-1]]
    conditions = gate_conditions(True, vdd) + initial_conditions(storage, parts["nodes"], levels, vdd)
    stimulus = {name: pwl(*run[name], vdd, start, t1, shift=start) for name in INPUTS}
    middle = (t0 + t1) / 2
    windows = [(t0 - start, middle - start), (middle - start, t1 - start)] if halves else [(t0 - start, t1 - start)]
    text = deck(subckt, ports, header, vdd, stimulus, t1 - start, windows, probes, conditions)
    wanted = [f"{kind}_{index}" for index in range(len(windows)) for kind in ("i_ctrl", "i_buf", "i_copy")]
    found = simulate(folder, text, wanted + ["rail_mean", "rail_min", "probe_min"])
    if found["probe_min"] < threshold:
        raise PowerError("READY was not high through the slice; the replay did not reach regulation")

    powers = halves_power(found, vdd, len(windows))
    table = np.loadtxt(folder / "probes.txt", skiprows=1, ndmin=2)
    inside = (table[:, 0] >= windows[0][0]) & (table[:, 0] <= windows[-1][1])
    count = len(windows)
    details = {
        "t0": t0, "t1": t1, "transistor_s": t1 - start, "cpu_seconds": found["cpu_seconds"],
        "retried": found["retried"], "wire_f": parts["wire_f"], "cells": parts["cells"],
        "controller_w": -sum(found[f"i_ctrl_{index}"] for index in range(count)) / count * vdd,
        "inputs_w": sum(found[f"i_copy_{index}"] - found[f"i_buf_{index}"] for index in range(count)) / count * vdd,
        "rail_mean_v": found["rail_mean"], "rail_min_v": found["rail_min"], "halves_w": powers,
        "phase_toggles": [int(np.count_nonzero(np.diff(table[inside, 2 + bit] > threshold))) for bit in range(4)],
    }
    if halves:
        details["spread_pct"] = spread_pct(powers)
    return sum(powers) / count, details


def static_powerdown(header, vdd, folder, netlist=NETLIST, spef=SPEF, settle=1e-6, measure=1e-6,
                     transient_start=False):
    """Supply power of the controller at rest in power-down, in watts, with the clock stopped low, and its details.

    The run starts with the core's header off and its reset held, which is where the power gate leaves it. At ss_cold
    every stepping to the operating point failed, and transient_start accepts ngspice's transient start there: the
    core is unpowered and its reset held, so six clocks and the settle time put it at rest wherever it starts."""
    if not Path(header).is_file():
        raise PowerError(f"no corner header at {header}")
    check_routed(netlist, spef)
    period = 50e-9
    clock, _, decisions = clocked([0] * QUIET_CLOCKS, period, 0.0)
    stop = QUIET_CLOCKS * period + settle + measure
    stimulus = {
        "clk": pwl(False, clock, vdd, 0.0, stop),
        "en": pwl(False, [], vdd, 0.0, stop),
        "below": pwl(False, decisions, vdd, 0.0, stop),
    }
    folder = Path(folder)
    subckt, ports, _ = netlist_subckt(folder / "core", netlist, spef)
    text = deck(subckt, ports, header, vdd, stimulus, stop, [(stop - measure, stop)], ["clock_on"],
                gate_conditions(False, vdd))
    found = simulate(folder, text, ["i_ctrl_0", "rail_mean", "probe_min"], transient_start=transient_start)
    if found["probe_min"] > vdd / 2:
        raise PowerError("clock_on was still high in power-down")
    details = {"rail_v": found["rail_mean"], "cpu_seconds": found["cpu_seconds"],
               "transient_start": found["transient_start"]}
    return -found["i_ctrl_0"] * vdd, details


# Corners and patterns for records outside the benches

CORNERS = {
    "tt": ("mos_tt", "cap_typ", 27, 1.2),
    "ss_cold": ("mos_ss", "cap_bcs", -20, 1.08),
    "ff_hot": ("mos_ff", "cap_wcs", 85, 1.32),
}


def corner_header(corner, folder):
    section, capacitors, temperature, vdd = CORNERS[corner]
    models = KIT / "libs.tech/ngspice/models"
    path = Path(folder) / f"header_{corner}.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(f"* {corner}\n.lib {models}/cornerMOSlv.lib {section}\n.lib {models}/cornerMOShv.lib {section}\n"
                    f".lib {models}/cornerCAP.lib {capacitors}\n.temp {temperature}\n.param vdd={vdd}\n")
    return path, vdd


def header_switch(header, vdd, folder, gate=POWER_GATE, drop=0.05):
    """On-resistance of the power gate's header at a small drop, and its off current with the core's rail at 0 V.

    Two copies of the power gate, one with EN high and one with EN low, each with its core rail held by a source."""
    if not Path(header).is_file():
        raise PowerError(f"no corner header at {header}")
    pins = cell_pins(Path(gate).read_text()).get("power_gate")
    if not pins:
        raise PowerError(f"{gate} holds no .subckt power_gate")

    def instance(name, enable, rail):
        nets = {"VIN": "vin", "VSS": "0", "VDD_CORE": rail, "CLK": "0", "EN": enable, "RESET_N": f"{name}_reset_n"}
        return f"x{name} " + " ".join(nets.get(pin, "0") for pin in pins) + " power_gate"

    text = "\n".join([
        "* header of the controller's power gate",
        f".include {header}",
        f".include {STDCELLS}",
        f".include {gate}",
        f"vin vin 0 {vdd:g}",
        instance("on", "vin", "rail_on"),
        f"von rail_on 0 {vdd - drop:g}",
        instance("off", "0", "rail_off"),
        "voff rail_off 0 0",
        ".control",
        "pre_osdi " + " ".join(str(path) for path in OSDI),
        "set num_threads=1",
        "tran 1n 200n",
        "meas tran i_on avg i(von) from=100n to=200n",
        "meas tran i_off avg i(voff) from=100n to=200n",
        ".endc",
        ".end",
    ]) + "\n"
    found = simulate(folder, text, ["i_on", "i_off"])
    if found["i_on"] <= 0:
        raise PowerError("the header carried no current with EN high")
    return drop / found["i_on"], found["i_off"]


def sampled_run(bits, vdd, period=50e-9):
    """Sampled clk, en and below of a regulated run with the given decisions, EN high throughout."""
    clock, _, below = clocked(bits, period, 0.0)
    time = np.linspace(0.0, len(bits) * period, len(bits) * 100 + 1)

    def sample(changes, start):
        levels = np.full(time.shape, vdd if start else 0.0)
        for when, level in changes:
            levels[time >= when] = vdd if level else 0.0
        return levels

    return time, sample(clock, False), sample([], True), sample(below, False)


def pattern_run(every, clocks, vdd, period=50e-9):
    """Sampled run that fires on one decision in every."""
    return sampled_run([1 if index % every == 0 else 0 for index in range(clocks)], vdd, period)
