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
NETLIST = ROOT / "build/ctrl/stackcap_core.v"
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
# A replay whose first edge switches the control registers together stopped on 'timestep too small' in the clock
# driver at tt at every tolerance, and ran with a largest step of 0.2 ns.
RETRY_STEP = 0.2e-9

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

    cpu_seconds = 0.0


# Netlist mapping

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


def read_netlist(verilog_text, module=CORE):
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


def finder(parent):
    """The root lookup of a union-find kept in parent."""
    def root(net):
        while parent.get(net, net) != net:
            net = parent[net]
        return net
    return root


def spice_subckt(verilog_text, library_pins, module=CORE):
    """The netlist as a SPICE .subckt on the kit's cells, ports in their Verilog order, then VDD and VSS."""
    ports, instances, aliases = read_netlist(verilog_text, module)

    # assign statements join nets, so every alias group gets one name
    parent = {}
    root = finder(parent)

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


# Logic state of the netlist

LIBERTY = KIT / "libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"


def _block(text, start):
    """The text between the brace at or after start and its partner."""
    open_at = text.index("{", start)
    depth = 0
    for index in range(open_at, len(text)):
        if text[index] == "{":
            depth += 1
        elif text[index] == "}":
            depth -= 1
            if depth == 0:
                return text[open_at + 1:index]
    raise PowerError("unbalanced braces in the Liberty file")


def _expression(function):
    """A Liberty function as a Python expression on 0/1 integers (masked with 1 by the caller)."""
    if not re.fullmatch(r"[\w\s!*+^()&|]*", function):
        raise PowerError(f"can't read the Liberty function '{function}'")
    return function.replace("!", "~").replace("*", "&").replace("+", "|")


def liberty_cells(liberty_text, wanted):
    """Logic function of each wanted cell: outputs, and its flop or latch if it has one."""
    cells = {}
    for match in re.finditer(r"\bcell\s*\(\s*\"?(\w+)\"?\s*\)", liberty_text):
        name = match[1]
        if name not in wanted:
            continue
        body = _block(liberty_text, match.end())
        outputs = {}
        for pin in re.finditer(r"\bpin\s*\(\s*\"?(\w+)\"?\s*\)", body):
            group = _block(body, pin.end())
            function = re.search(r"\bfunction\s*:\s*\"([^\"]*)\"", group)
            if re.search(r"\bdirection\s*:\s*\"?output", group) and function:
                outputs[pin[1]] = _expression(function[1])
        state = None
        for kind in ("ff", "latch"):
            found = re.search(rf"\b{kind}\s*\(\s*(\w+)\s*,\s*(\w+)\s*\)", body)
            if found:
                group = _block(body, found.end())
                attributes = dict(re.findall(r"(\w+)\s*:\s*\"([^\"]*)\"", group))
                state = dict(kind=kind, names=(found[1], found[2]),
                             **{key: _expression(value) for key, value in attributes.items()})
        cells[name] = dict(outputs=outputs, state=state)
    missing = set(wanted) - set(cells)
    if missing:
        raise PowerError(f"cells {sorted(missing)} are not in the Liberty file")
    return cells


class LogicNetlist:
    """Zero-delay logic simulation of a flat kit-cell netlist.

    Every register starts at 0. After each input change the gates and the open
    latches settle first; the flops whose clock pin rose then take the D they saw
    before any of them moved, and the round repeats, so ripple counters and gated
    clocks take their turns in order."""

    def __init__(self, verilog_text, liberty_text, module=CORE):
        ports, instances, aliases = read_netlist(verilog_text, module)
        parent = {}
        root = finder(parent)
        for left, right in aliases:
            a, b = root(left), root(right)
            if a != b:
                parent[a] = b
        self.root = root
        self.inputs = [bit for bit, direction in ports if direction == "input"]
        self.cells = liberty_cells(liberty_text, {cell for cell, _, _ in instances})
        self.instances = []
        self.value = {}
        for cell, name, pins in instances:
            nets = {pin: root(net) for pin, net in pins.items()}
            self.instances.append((cell, name, nets))
            for net in nets.values():
                self.value.setdefault(net, 0)
        for bit in self.inputs:
            self.value.setdefault(root(bit), 0)
        self.state = {name: [0, 0] for cell, name, _ in instances if self.cells[cell]["state"]}
        self.clock_seen = None

    def _evaluate(self, expression, nets, extra=None):
        names = {pin: self.value[net] for pin, net in nets.items()}
        if extra:
            names.update(extra)
        return eval(expression, {"__builtins__": {}}, names) & 1

    def _settle(self):
        for _ in range(1000):
            changed = False
            for cell, name, nets in self.instances:
                model = self.cells[cell]
                state = model["state"]
                inner = {}
                if state:
                    stored = self.state[name]
                    if state["kind"] == "latch" and self._evaluate(state["enable"], nets):
                        stored[0] = self._evaluate(state["data_in"], nets)
                    if "clear" in state and self._evaluate(state["clear"], nets):
                        stored[0] = 0
                    if "preset" in state and self._evaluate(state["preset"], nets):
                        stored[0] = 1
                    stored[1] = 1 - stored[0]
                    inner = dict(zip(state["names"], stored))
                for pin, expression in model["outputs"].items():
                    level = self._evaluate(expression, nets, inner)
                    if self.value[nets[pin]] != level:
                        self.value[nets[pin]] = level
                        changed = True
            if not changed:
                return
        raise PowerError("the netlist's logic does not settle (a loop without a register)")

    def set_inputs(self, levels):
        for bit, level in levels.items():
            self.value[self.root(bit)] = int(level)
        if self.clock_seen is None:
            self._settle()
            self.clock_seen = {name: self._evaluate(self.cells[cell]["state"]["clocked_on"], nets)
                               for cell, name, nets in self.instances
                               if (self.cells[cell]["state"] or {}).get("kind") == "ff"}
        for _ in range(100):
            self._settle()
            captured = {}
            for cell, name, nets in self.instances:
                state = self.cells[cell]["state"]
                if not state or state["kind"] != "ff":
                    continue
                clock = self._evaluate(state["clocked_on"], nets)
                if clock and not self.clock_seen.get(name, 0):
                    captured[name] = self._evaluate(state["next_state"], nets)
                self.clock_seen[name] = clock
            if not captured:
                return
            for name, level in captured.items():
                self.state[name][0] = level
        raise PowerError("the netlist's clocks keep rippling")

    def output(self, bit):
        return self.value[self.root(bit)]

    def run(self, changes, until):
        """Applies the input changes up to a time; changes maps each input to its (time, level) list."""
        events = sorted((when, bit, level) for bit, edges in changes.items() for when, level in edges if when <= until)
        index = 0
        while index < len(events):
            when = events[index][0]
            levels = {}
            while index < len(events) and events[index][0] == when:
                levels[events[index][1]] = events[index][2]
                index += 1
            self.set_inputs(levels)


# Storage nodes of the kit's registers in their SPICE, as functions of Q, the
# clock pin and D. A flop's slave follows its master while the clock pin is high,
# and its master follows D while the clock pin is low.
STORAGE = {
    "sg13g2_dfrbpq_1": lambda q, clock, d: {"net5": q, "net2": 1 - q, "net1": 1 - q,
                                            "net4": q if clock else d, "net6": 1 - (q if clock else d)},
    "sg13g2_dlhq_1": lambda q, clock, d: {"qint": q, "qint_b": 1 - q},
}
STORAGE["sg13g2_dfrbp_1"] = STORAGE["sg13g2_dfrbpq_1"]
STORAGE["sg13g2_dfrbpq_2"] = STORAGE["sg13g2_dfrbpq_1"]
STORAGE["sg13g2_dfrbp_2"] = STORAGE["sg13g2_dfrbpq_1"]


def initial_conditions(logic, vdd, prefix="xctrl"):
    """.ic lines that put every register of the SPICE netlist where the logic simulation left it."""
    lines = []
    for cell, name, nets in logic.instances:
        state = logic.cells[cell]["state"]
        if not state:
            continue
        if cell not in STORAGE:
            raise PowerError(f"no storage nodes are known for {cell}")
        clock = logic._evaluate(state["clocked_on"] if state["kind"] == "ff" else state["enable"], nets)
        d = logic._evaluate(state["next_state"] if state["kind"] == "ff" else state["data_in"], nets)
        label = re.sub(r"[^\w]", "_", name).strip("_")
        for node, level in STORAGE[cell](logic.state[name][0], clock, d).items():
            lines.append(f".ic v({prefix}.x{label}.{node})={vdd * level:g}")
    return lines


def gate_conditions(released, vdd, clock=False):
    """.ic lines for the power gate's reset synchroniser, both stages set while the core runs and clear while it is
    off."""
    level = int(released)
    lines = []
    for name in ("xsync0", "xsync1"):
        for node, value in STORAGE["sg13g2_dfrbpq_1"](level, int(clock), level).items():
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


def preamble(segments, enable_high, period, light=False):
    """Edges of the preamble that brings the netlist into the slice's state, and its length.

    For the light-load state a window of 16 decisions above VREF follows READY."""
    if not enable_high:
        bits = [0] * QUIET_CLOCKS
        clock, _, below = clocked(bits, period, 0.0)
        return clock, [], below, len(bits) * period
    if segments not in SETTLE_WINDOWS:
        raise PowerError(f"a regulated slice needs a segment count of 1 to 4, not {segments}")
    wake = [1] * (QUIET_CLOCKS + QUALIFY_CLOCKS + WAKE_CLOCKS) + [0]
    bits = wake + [bit for window in SETTLE_WINDOWS[segments] for bit in window] + [0] * (16 if light else 0)
    clock, enable, below = clocked(bits, period, 0.0, en_rise=QUIET_CLOCKS)
    return clock, enable, below, len(bits) * period


# Deck

def deck(subckt, ports, header, vdd, stimulus, stop, window, probes, conditions=(), gate=POWER_GATE, parts=(),
         reltol=RELTOL):
    inputs = [name for name, direction in ports if direction == "input"]
    outputs = [name for name, direction in ports if direction == "output"]
    if sorted(inputs) != sorted(INPUTS):
        raise PowerError(f"the netlist's inputs are {inputs}, not {list(INPUTS)}")
    begin, end = window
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
        f".options method=gear reltol={reltol}",
        # KLU, because the core's decoupling MIM (with the kit's series node) makes the replay factor often
        ".options klu",
        ".control",
        "pre_osdi " + " ".join(str(path) for path in OSDI),
        "set num_threads=1",
        f"tran {STEP:g} {stop:.6e}",
        f"meas tran i_ctrl avg i(vctrl) from={begin:.6e} to={end:.6e}",
        f"meas tran i_buf avg i(vbuf) from={begin:.6e} to={end:.6e}",
        f"meas tran i_copy avg i(vcopy) from={begin:.6e} to={end:.6e}",
        f"meas tran rail_mean avg v(xctrl.rail) from={begin:.6e} to={end:.6e}",
        f"meas tran rail_min min v(xctrl.rail) from={begin:.6e} to={end:.6e}",
        f"meas tran probe_min min v({probes[0]}) from={begin:.6e} to={end:.6e}" if probes else "",
        *(f"meas tran {name}_{index} avg i({source}) from={a:.6e} to={b:.6e}" for index, (a, b) in enumerate(parts)
          for name, source in (("i_ctrl", "vctrl"), ("i_buf", "vbuf"), ("i_copy", "vcopy"))),
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata probes.txt " + " ".join(f"v({name})" for name in probes) if probes else "",
        ".endc",
        ".end",
    ]
    return "\n".join(line for line in lines if line is not None) + "\n"


def simulate(folder, text, wanted, stem="controller", transient_start=False):
    """Runs a deck in its folder as stem.sp and returns the measures named in wanted.

    With transient_start, a run whose operating point failed every stepping and came from ngspice's transient start
    instead is accepted, and found["transient_start"] says so. A run that stops on 'timestep too small' is run again
    at RETRY_RELTOL, and then with a largest step of RETRY_STEP as well, and found["cpu_seconds"] holds every run."""
    tighter = text.replace(f".options method=gear reltol={RELTOL}\n", f".options method=gear reltol={RETRY_RELTOL}\n")
    shorter = re.sub(r"(?m)^(tran \S+ \S+)$", rf"\1 0 {RETRY_STEP:g}", tighter)
    spent = 0.0
    for attempt, deck_text in enumerate(dict.fromkeys((text, tighter, shorter))):
        try:
            found = _simulate(folder, deck_text, wanted, stem, transient_start)
        except PowerError as error:
            if "timestep too small" not in str(error).lower() or deck_text == shorter:
                raise
            spent += error.cpu_seconds
            continue
        found["cpu_seconds"] += spent
        found["retried"] = attempt > 0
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


def netlist_subckt(netlist=NETLIST, stdcells=STDCELLS, gate=POWER_GATE):
    """The controller as a .subckt stackcap_ctrl: the synthesized core on its own rail behind the power gate.

    The ports are the core's less reset_n, then VDD and VSS, and every current of the core comes from VDD through
    the header. A deck reads the core's rail as v(xctrl.rail)."""
    for path in (netlist, stdcells, gate):
        if not Path(path).is_file():
            raise PowerError(f"{path} is missing")
    core, core_ports = spice_subckt(Path(netlist).read_text(), cell_pins(Path(stdcells).read_text()))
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
    return core + "\n".join(wrapper) + "\n", ports


# Replays

def replay_power(time, clk, en, below, t0, t1, header, vdd, folder, segments=None, netlist=NETLIST, initial=True,
                 lead=None, states=(), light_at=None, parts=(), reltol=RELTOL):
    """Mean power of the controller over [t0, t1] of a run, in watts, with its replay's details.

    The power is the controller's own supply plus the charge that the kit buffers
    put into its input pins, which is the loaded buffers' supply less that of
    unloaded copies. A slice with EN high is reached through the regulated
    preamble with the given segment count, one with EN low through a few clocks
    of EN low. With initial set, the preamble and the lead before t0 (16 clocks
    unless given) are a logic simulation, and only the slice runs on transistors. The levels of the nets named in
    states where the transistors start come back in the details. light_at gives the run's light-load state at a
    time, and a run in that state where the transistors start gets a preamble that enters it too. Each of parts, a
    window inside the slice, gets its own power and phase toggles in details["parts"], from the same transistor run.
    A replay that starts at RETRY_RELTOL goes straight to the short largest step when it stops."""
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

    # Splice at a falling clock edge, so both sides meet with the clock low. With
    # initial conditions the splice goes back by lead, and the logic simulation
    # replays that much of the run's own stimulus before the transistors start.
    falls = [when for when, level in clock_changes if not level]
    if len(falls) < 2:
        raise PowerError("the run's clock has fewer than two falling edges")
    period = float(np.median(np.diff(falls)))
    lead = (16 * period if lead is None else lead) if initial else 0.0
    # The first clock of a run carries the deck's own settling (buffers start between the rails), so the splice
    # never goes back into it.
    earlier = [when for when in falls if time[0] + period <= when <= t0]
    if not earlier:
        raise PowerError("the slice starts before the run's first falling clock edge")
    splice = ([when for when in earlier if when <= t0 - lead] or earlier[:1])[-1]
    enable_high = level_at(enable_start, enable_changes, splice)
    # The run's state where the transistors will start, a quarter clock after the last falling edge half a clock
    # before the slice, so that an entry during the lead is not missed
    last_fall = [when for when in falls if when <= t0 - period / 2][-1]
    run_light = light_at(last_fall + period / 4) if light_at else None
    light = bool(enable_high and run_light)

    clock, enable, decisions, length = preamble(1 if light else segments, enable_high, period, light)
    offset = length + period / 2 - splice
    stop = t1 + offset
    slice_clock = [(when + offset, level) for when, level in clock_changes if splice < when <= t1]
    slice_enable = [(when + offset, level) for when, level in enable_changes if splice < when <= t1]
    slice_below = [(when + offset, level) for when, level in below_changes if splice < when <= t1]

    changes = {
        "clk": clock + [(length, False)] + slice_clock,
        "en": enable + [(length + period / 4, enable_high)] + slice_enable,
        "below": decisions + [(length + period / 4, level_at(below_start, below_changes, splice))] + slice_below,
    }
    subckt, ports = netlist_subckt(netlist)
    probes = ["ready", "phase_0", "phase_1", "phase_2", "phase_3"] if enable_high else ["clock_on"]
    missing = [name for name in probes if name not in [port for port, _ in ports]]
    if missing:
        raise PowerError(f"the netlist has no port {missing}")

    # The preamble runs in a logic simulation of the same netlist, and the
    # transistor run starts a quarter clock before it ends, with the clock low and
    # every register set by initial conditions. A register the logic can't place
    # sends the preamble to the transistors too.
    # With EN high the core is out of reset from the start of the preamble, and the logic simulation of the core
    # alone stands for it. With EN low the core is off, and its few clocks run on the transistors.
    start, conditions = 0.0, gate_conditions(enable_high, vdd)
    logic = LogicNetlist(Path(netlist).read_text(), LIBERTY.read_text()) if initial and enable_high else None
    if logic and all(cell in STORAGE for cell, _, _ in logic.instances if logic.cells[cell]["state"]):
        settled = [when + offset for when in falls if splice < when <= t0 - period / 2]
        start = (settled[-1] if settled else length - period / 2) + period / 4
        logic.set_inputs({"reset_n": 1})
        logic.run(changes, start)
        conditions += initial_conditions(logic, vdd, prefix="xctrl.xcore")
    if light_at and "light" not in states:
        states = (*states, "light")
    if states and not (logic and start):
        raise PowerError(f"the replay has no logic simulation to read {list(states)} from")
    levels = {}
    for net in states:
        if logic.root(net) not in logic.value:
            raise PowerError(f"the netlist has no net {net}")
        levels[net] = logic.output(net)
    stimulus = {name: pwl(False, edges, vdd, start, stop, shift=start) for name, edges in changes.items()}
    window = (t0 + offset - start, t1 + offset - start)
    if any(not t0 <= a < b <= t1 for a, b in parts):
        raise PowerError("a part of the replay lies outside its slice")
    shifted = [(a + offset - start, b + offset - start) for a, b in parts]
    text = deck(subckt, ports, header, vdd, stimulus, stop - start, window, probes, conditions, parts=shifted,
                reltol=reltol)
    found = simulate(folder, text, ["i_ctrl", "i_buf", "i_copy", "rail_mean", "rail_min", "probe_min",
                                    *(f"{name}_{index}" for index in range(len(parts))
                                      for name in ("i_ctrl", "i_buf", "i_copy"))])

    table = np.loadtxt(Path(folder) / "probes.txt", skiprows=1, ndmin=2)

    def toggles_within(begin, end):
        within = (table[:, 0] >= begin) & (table[:, 0] <= end)
        return [int(np.count_nonzero(np.diff(table[within, 2 + bit] > threshold))) for bit in range(4)]

    details = {"preamble_s": window[0], "transistor_s": stop - start, "cpu_seconds": found["cpu_seconds"],
               "retried": found["retried"],
               "controller_w": -found["i_ctrl"] * vdd, "inputs_w": (found["i_copy"] - found["i_buf"]) * vdd,
               "rail_mean_v": found["rail_mean"], "rail_min_v": found["rail_min"], "states": levels, "light": light,
               "run_light": run_light}
    if enable_high:
        if found["probe_min"] < threshold:
            raise PowerError("READY was not high through the slice; the replay did not reach regulation")
        details["phase_toggles"] = toggles_within(*window)
        details["parts"] = [((-found[f"i_ctrl_{index}"] + found[f"i_copy_{index}"] - found[f"i_buf_{index}"]) * vdd,
                             toggles_within(a, b)) for index, (a, b) in enumerate(shifted)]
    return details["controller_w"] + details["inputs_w"], details


def static_powerdown(header, vdd, folder, netlist=NETLIST, settle=1e-6, measure=1e-6, transient_start=False):
    """Supply power of the controller at rest in power-down, in watts, with the clock stopped low, and its details.

    The run starts with the core's header off and its reset held, which is where the power gate leaves it. At ss_cold
    every stepping to the operating point failed, and transient_start accepts ngspice's transient start there: the
    core is unpowered and its reset held, so six clocks and the settle time put it at rest wherever it starts."""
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
    text = deck(subckt, ports, header, vdd, stimulus, stop, (stop - measure, stop), ["clock_on"],
                gate_conditions(False, vdd))
    found = simulate(folder, text, ["i_ctrl", "rail_mean", "probe_min"], transient_start=transient_start)
    if found["probe_min"] > vdd / 2:
        raise PowerError("clock_on was still high in power-down")
    details = {"rail_v": found["rail_mean"], "cpu_seconds": found["cpu_seconds"],
               "transient_start": found["transient_start"]}
    return -found["i_ctrl"] * vdd, details


def controller_power(time, clk, en, below, t0, t1, header, vdd, folder, segments=None, netlist=NETLIST):
    """Mean power over the slice and the static power-down leakage at the same corner, in watts."""
    folder = Path(folder)
    power, details = replay_power(time, clk, en, below, t0, t1, header, vdd, folder / "replay", segments, netlist)
    leakage, _ = static_powerdown(header, vdd, folder / "static", netlist)
    return power, leakage, details


# Figures for the record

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


def main():
    import argparse
    parser = argparse.ArgumentParser(description="controller power on the kit's transistors, for the record")
    parser.add_argument("--folder", default=str(ROOT / "build/controller_power"))
    parser.add_argument("--only", choices=["regulation", "no_load", "powerdown", "header"], action="append")
    parser.add_argument("--corner", choices=list(CORNERS), default="tt", help="corner of the two replays")
    arguments = parser.parse_args()
    folder = Path(arguments.folder).resolve()
    cases = arguments.only or ["regulation", "no_load", "powerdown", "header"]
    corner = arguments.corner
    period = 50e-9

    # case: firing one decision in every, clocks, measured clocks, segments
    patterns = {"regulation": (2, 64, (16, 48), 2), "no_load": (20, 64, (10, 50), 1)}
    for case, (every, clocks, (first, last), segments) in patterns.items():
        if case not in cases:
            continue
        header, vdd = corner_header(corner, folder)
        time, clk, en, below = pattern_run(every, clocks, vdd)
        power, details = replay_power(time, clk, en, below, first * period, last * period, header, vdd,
                                      folder / f"{case}_{corner}", segments=segments)
        print(f"{case}_{corner}_uw = {power * 1e6:.3f}")
        print(f"# controller {details['controller_w'] * 1e6:.3f} uW, input pins {details['inputs_w'] * 1e6:.3f} uW, "
              f"core rail mean {details['rail_mean_v']:.4f} V "
              f"and least {details['rail_min_v']:.4f} V, phase toggles {details['phase_toggles']}, "
              f"preamble {details['preamble_s'] * 1e6:.2f} us, cpu {details['cpu_seconds']:.0f} s")
    if "powerdown" in cases:
        header, vdd = corner_header("ff_hot", folder)
        leakage, details = static_powerdown(header, vdd, folder / "powerdown")
        print(f"powerdown_ff_hot_nw = {leakage * 1e9:.3f}")
        print(f"# core rail {details['rail_v']:.4f} V")
    if "header" in cases:
        for name in CORNERS:
            header, vdd = corner_header(name, folder)
            resistance, off = header_switch(header, vdd, folder / f"header_{name}")
            print(f"header_{name}_ohm = {resistance:.1f}")
            print(f"header_{name}_off_na = {off * 1e9:.3g}")


if __name__ == "__main__":
    try:
        main()
    except PowerError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
