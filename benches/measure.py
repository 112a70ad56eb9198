"""Waveform measurements for the stackcap benches."""

import re
from pathlib import Path

import numpy as np


class MeasureError(Exception):
    """A waveform or netlist that can't give the figure asked for."""


# Icarus VCD files

def vcd_level(path, name, when):
    """Level (0, 1 or None for x and z) of a one-bit VCD signal at a time in seconds.

    name is the dotted path below the top scope, such as controller.core.light."""
    text = Path(path).read_text()
    scale = re.search(r"\$timescale\s+(\d+)\s*(s|ms|us|ns|ps|fs)\s+\$end", text)
    if not scale:
        raise MeasureError(f"{path} has no timescale")
    unit = int(scale[1]) * {"s": 1, "ms": 1e-3, "us": 1e-6, "ns": 1e-9, "ps": 1e-12, "fs": 1e-15}[scale[2]]
    header, _, body = text.partition("$enddefinitions")
    scopes, code = [], None
    for words in (line.split() for line in header.splitlines()):
        if words[:1] == ["$scope"]:
            scopes.append(words[2])
        elif words[:1] == ["$upscope"]:
            scopes.pop()
        elif words[:1] == ["$var"] and ".".join(scopes[1:] + [words[4]]) == name:
            if words[2] != "1":
                raise MeasureError(f"{name} in {path} is {words[2]} bits wide, not one")
            code = words[3]
    if code is None:
        raise MeasureError(f"{path} has no signal {name}")
    level, now = None, 0.0
    for line in body.splitlines()[1:]:
        line = line.strip()
        if line.startswith("#"):
            now = int(line[1:]) * unit
            if now > when:
                break
        elif line[1:] == code and line[0] in "01xzXZ":
            level = int(line[0]) if line[0] in "01" else None
    return level


# ngspice raw files

def read_raw(path):
    """Vectors of the first plot in an ngspice raw file (binary or ascii), by lower-case name."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"no raw file at {path}")
    data = path.read_bytes()
    header = {}
    names = []
    position = 0
    while True:
        end = data.find(b"\n", position)
        if end < 0:
            raise MeasureError(f"{path}: header ends before the data")
        line = data[position:end].decode("latin-1").rstrip("\r")
        position = end + 1
        key, _, value = line.partition(":")
        key = key.strip().lower()
        if key == "variables":
            count = int(header.get("no. variables", "-1"))
            if count < 1:
                raise MeasureError(f"{path}: no variable count before the variable list")
            for _ in range(count):
                end = data.find(b"\n", position)
                words = data[position:end].decode("latin-1").split()
                position = end + 1
                if len(words) < 3:
                    raise MeasureError(f"{path}: garbled variable line")
                names.append(words[1].lower())
        elif key in ("binary", "values"):
            break
        else:
            header[key] = value.strip()
    try:
        points = int(header["no. points"])
    except (KeyError, ValueError):
        raise MeasureError(f"{path}: no point count") from None
    if "complex" in header.get("flags", ""):
        raise MeasureError(f"{path}: complex data is not read here")
    if key == "binary":
        values = np.frombuffer(data, dtype="<f8", count=points * len(names), offset=position) if \
            len(data) - position >= 8 * points * len(names) else None
        if values is None:
            raise MeasureError(f"{path}: {points} points announced, fewer stored")
        table = values.reshape(points, len(names))
    else:
        numbers = re.findall(rb"[-+]?\d*\.?\d+(?:[eE][-+]?\d+)?", data[position:])
        rows = len(names) + 1
        if len(numbers) < points * rows:
            raise MeasureError(f"{path}: {points} points announced, fewer stored")
        table = np.array(numbers[:points * rows], dtype=float).reshape(points, rows)[:, 1:]
    vectors = {name: table[:, index].copy() for index, name in enumerate(names)}
    if points < 2 or not np.all(np.diff(vectors[names[0]]) >= 0):
        raise MeasureError(f"{path}: the time axis is missing or not increasing")
    return vectors


def vector(vectors, name):
    """A saved vector by its ngspice name, such as v(xtop.vout) or i(vin)."""
    key = name.lower()
    bare = re.sub(r"^v\((.*)\)$", r"\1", key)
    for candidate in (key, bare, f"v({bare})"):
        if candidate in vectors:
            return vectors[candidate]
    raise MeasureError(f"{name} was not saved")


# edges and windows

def crossings(time, values, level, direction=0):
    """Times where values cross level, interpolated; direction +1 rising, -1 falling, 0 both."""
    above = values > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    if direction > 0:
        index = index[above[index + 1]]
    elif direction < 0:
        index = index[~above[index + 1]]
    v0, v1 = values[index], values[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def firing_window(fires, start, length):
    """The longest window from the first fire at or after start to a later fire, at least length long."""
    fires = np.sort(np.asarray(fires))
    after = fires[fires >= start]
    if after.size < 2 or after[-1] - after[0] < length:
        raise MeasureError(f"no two fires {length * 1e6:g} us apart after {start * 1e6:g} us")
    return after[0], after[-1]


def integral(time, values, t0, t1):
    """Trapezoidal integral of values over [t0, t1], with the ends interpolated."""
    if not time[0] <= t0 < t1 <= time[-1]:
        raise MeasureError(f"window {t0:g} to {t1:g} s lies outside the run")
    inside = (time > t0) & (time < t1)
    t = np.concatenate(([t0], time[inside], [t1]))
    v = np.concatenate(([np.interp(t0, time, values)], values[inside], [np.interp(t1, time, values)]))
    return float(np.sum((v[1:] + v[:-1]) * np.diff(t)) / 2)


def mean(time, values, t0, t1):
    return integral(time, values, t0, t1) / (t1 - t0)


def peak_to_peak(time, values, t0, t1):
    inside = (time >= t0) & (time <= t1)
    if not inside.any():
        raise MeasureError("no points in the window")
    return float(values[inside].max() - values[inside].min())


def efficiency(time, vin, iin, vout, iout, t0, t1, extra_power=0.0):
    """Output energy over input energy in percent. iin flows out of the supply, iout into the load.

    extra_power is drawn from the supply but not simulated (the co-simulated controller)."""
    energy_in = integral(time, vin * iin, t0, t1) + extra_power * (t1 - t0)
    energy_out = integral(time, vout * iout, t0, t1)
    if energy_in <= 0:
        raise MeasureError("the supply delivered no energy in the window")
    return 100 * energy_out / energy_in


def share_of(events, clocks, t0, t1):
    """Events per clock edge in [t0, t1)."""
    count = np.count_nonzero((clocks >= t0) & (clocks < t1))
    if count == 0:
        raise MeasureError("no clock edge in the window")
    return np.count_nonzero((events >= t0) & (events < t1)) / count


def edges_with_event(edges, events, within):
    """The edges that are followed by at least one event within the given time."""
    events = np.sort(np.asarray(events))
    following = np.searchsorted(events, edges)
    has = following < events.size
    has[has] = events[following[has]] - edges[has] < within
    return np.asarray(edges)[has]


def settle_time(time, values, target, band, start, average_over=0.0):
    """First time after start from which the running mean over average_over stays within band of target."""
    shown = values
    if average_over > 0:
        step = np.median(np.diff(time))
        grid = np.arange(time[0], time[-1], min(step, average_over / 64))
        level = np.interp(grid, time, values)
        width = max(1, int(round(average_over / (grid[1] - grid[0]))))
        cumulative = np.concatenate(([0.0], np.cumsum(level)))
        shown = np.full(grid.size, np.nan)
        shown[width - 1:] = (cumulative[width:] - cumulative[:-width]) / width
        time = grid
    outside = (np.abs(shown - target) > band) | np.isnan(shown)
    outside &= time >= start
    if not np.any(time >= start):
        raise MeasureError("the run ends before the start")
    last = np.nonzero(outside)[0]
    if last.size == 0:
        return 0.0
    if last[-1] == time.size - 1:
        raise MeasureError("the output is still outside the band at the end of the run")
    return float(time[last[-1] + 1] - start)


# netlist and device stress

_PARAM = re.compile(r"^\w+=")


def flatten(text, top, prefix, ports, devices=("sg13_lv_nmos", "sg13_lv_pmos"), terminals=4):
    """MOS devices under subcircuit top as (path, kind, drain, gate, source, body, ports of the parent),
    with ngspice node names.

    ports maps the top's port names to the nodes they are joined to in the deck."""
    cards = re.sub(r"\n\+", " ", text).split("\n")
    subcircuits = {}
    current = None
    for card in cards:
        words = card.split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt":
            current = words[1].lower()
            subcircuits[current] = ([w.lower() for w in words[2:] if not _PARAM.match(w) and w.lower() != "params:"], [])
        elif head.startswith(".ends"):
            current = None
        elif current and head.startswith("x"):
            names = [w.lower() for w in words if not _PARAM.match(w)]
            subcircuits[current][1].append((names[0], names[1:-1], names[-1]))
    if top.lower() not in subcircuits:
        raise MeasureError(f"subcircuit {top} is not in the netlist")
    found = []

    def walk(name, path, joined):
        port_names, instances = subcircuits[name]
        if set(port_names) - set(joined):
            raise MeasureError(f"{path or name}: ports {sorted(set(port_names) - set(joined))} are not joined")

        def node(local):
            if local in joined:
                return joined[local]
            return "0" if local in ("0", "gnd") else f"{path}.{local}" if path else local

        for instance, nodes, model in instances:
            here = f"{path}.{instance}" if path else instance
            if model in devices:
                if len(nodes) != terminals:
                    raise MeasureError(f"{here}: {model} needs {terminals} nodes")
                found.append((here, model, *map(node, nodes), joined))
            elif model in subcircuits:
                inner = subcircuits[model][0]
                if len(inner) != len(nodes):
                    raise MeasureError(f"{here}: {len(nodes)} nodes for the {len(inner)} ports of {model}")
                walk(model, here, dict(zip(inner, map(node, nodes))))

    walk(top.lower(), prefix.lower(), {key.lower(): value.lower() for key, value in ports.items()})
    return found


def device_stress(vectors, devices, t0=0.0):
    """Largest |VGS|, |VGD| and |VDS| of any device after t0, with the device that sets each."""
    time = vector(vectors, "time")
    keep = time >= t0
    worst = {"vgs": (0.0, ""), "vgd": (0.0, ""), "vds": (0.0, "")}

    def level(node):
        return np.zeros(np.count_nonzero(keep)) if node == "0" else vector(vectors, node)[keep]

    for path, _, drain, gate, source, *_ in devices:
        d, g, s = level(drain), level(gate), level(source)
        for key, value in (("vgs", np.max(np.abs(g - s))), ("vgd", np.max(np.abs(g - d))), ("vds", np.max(np.abs(d - s)))):
            if value > worst[key][0]:
                worst[key] = (float(value), path)
    return worst


def lowest_n_node(vectors, devices, t0=0.0):
    """Lowest voltage of any n+ diffusion (NMOS drain or source) after t0, with its node."""
    time = vector(vectors, "time")
    keep = time >= t0
    lowest = (np.inf, "")
    for _, kind, drain, _, source, *_ in devices:
        if kind.endswith("nmos"):
            for node in (drain, source):
                if node != "0":
                    value = float(np.min(vector(vectors, node)[keep]))
                    if value < lowest[0]:
                        lowest = (value, node)
    return lowest


CONTROL = {"top": "on1", "midn": "on1", "midp": "on2", "bot": "on2"}
CELL = re.compile(r"^(.*\.xs\d[ab])\.")


def switch_position(device):
    """top, midn, midp or bot for a power switch, else None.

    A power switch is found by its gate net (gtop, gmidn, gmidp, gbot) and by its channel, which joins only the
    plates and the cell's ports, because an extracted cell renames its devices. The drivers' devices that share a
    gate net have a channel on an inner node of the driver."""
    path, _, drain, gate, source, _, ports = device
    cell = CELL.match(path)
    if not cell:
        return None
    plates = {f"{cell[1]}.p", f"{cell[1]}.n", *ports.values()}
    name = gate[len(cell[1]) + 1:] if gate.startswith(cell[1] + ".") else ""
    if name.startswith("g") and name[1:] in CONTROL and drain in plates and source in plates:
        return name[1:]
    return None


def switch_drive(vectors, devices, t0=0.0, guard=3e-9):
    """Largest off-state gate overdrive of any power switch, and smallest on-state VGS of a floating one.

    A power switch is one named xstop, xsmidn, xsmidp or xsbot in its cell; its state is the level of
    the cell input that drives it, and guard seconds on either side of each edge of that input are left out,
    since the gate drivers take their edges from neighbouring taps of the same buffer chain."""
    time = vector(vectors, "time")
    level = lambda node: np.zeros(time.size) if node == "0" else vector(vectors, node)
    off_worst, on_worst = (-np.inf, ""), (np.inf, "")
    for device in devices:
        path, kind, drain, gate, source, body, ports = device
        position = switch_position(device)
        if not position:
            continue
        control = level(ports[CONTROL[position]])
        high = control > control.max() / 2
        edges = crossings(time, control, control.max() / 2)
        settled = time >= t0
        for edge in edges:
            settled &= ~((time > edge - guard) & (time < edge + guard))
        d, g, s = level(drain), level(gate), level(source)
        if kind.endswith("pmos"):
            overdrive = np.maximum(d, s) - g
        else:
            overdrive = g - np.minimum(d, s)
        off = settled & ~high
        if off.any() and overdrive[off].max() > off_worst[0]:
            off_worst = (float(overdrive[off].max()), path)
        floating = kind.endswith("nmos") and "0" not in (drain, source) and ports.get("vss") not in (drain, source)
        on = settled & high
        if floating and on.any() and overdrive[on].min() < on_worst[0]:
            on_worst = (float(overdrive[on].min()), path)
    if off_worst[1] == "" or on_worst[1] == "":
        raise MeasureError("no power switch was found in both states")
    return off_worst, on_worst


def device_role(device):
    """switch for a power switch, driver for any other transistor inside a power cell (bootstrap and rail drives),
    logic for the rest (phase buffers, non-overlap generator, top-level gates)."""
    if switch_position(device):
        return "switch"
    if CELL.match(device[0]):
        return "driver"
    return "logic"


def gate_stress(vectors, devices, vin, roles=None, t0=0.0):
    """Largest |VGS| or |VGD| over vin among devices of the given roles (all with None) after t0, with the device
    that sets it."""
    if vin <= 0:
        raise MeasureError("the supply must be positive")
    if not (vector(vectors, "time") >= t0).any():
        raise MeasureError("no points after the start")
    chosen = [device for device in devices if roles is None or device_role(device) in roles]
    if not chosen:
        raise MeasureError(f"no device of role {sorted(roles)}")
    worst = device_stress(vectors, chosen, t0)
    gate = worst["vgs"] if worst["vgs"][0] >= worst["vgd"][0] else worst["vgd"]
    return gate[0] / vin, gate[1]


def losses(vin, iin_train, iin_aux, vout, iout, ratio=5 / 8):
    """Split of the power lost in a window, in watts, from mean values over it.

    conduction: the output current times the drop from the no-load level ratio*vin (charge sharing and switches).
    drive: the power train's input beyond ratio*iout (gate drive, bootstrap, bottom plates, leakage).
    comparator_clock: everything on the auxiliary supply (comparator, clock gate and buffers, controller edges)."""
    if vin <= 0 or iout < 0:
        raise MeasureError("losses need a positive supply and an output current flowing out")
    return {
        "conduction": (ratio * vin - vout) * iout,
        "drive": vin * (iin_train - ratio * iout),
        "comparator_clock": vin * iin_aux,
    }
