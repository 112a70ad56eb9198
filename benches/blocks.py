"""Block runs at one corner that set the parameters of the macro's real-number model.

    python3 benches/blocks.py

signoff runs it with SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR, SIGNOFF_VDD and SIGNOFF_CORNER set."""

import math
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import controller_power  # noqa: E402
import measure  # noqa: E402
import run  # noqa: E402

CLOCK = run.CLOCK
PHASE_PERIOD = 2 * CLOCK
# reltol 3e-4, because at 1e-3 two of these runs went wrong in the simulation: the bootstrap of S1's mid_p switch
# lost K at some turn-ons at ss_cold, and the comparator resolved a 5 mV decision the wrong way at ff_hot. KLU,
# because with Sparse 1.3 the segment run at tt stopped on 'timestep too small' at an edge of the non-overlap
# generator.
SIMULATOR_OPTIONS = [".options method=gear reltol=3e-4 abstol=1e-10", ".options klu"]

# Segment at full rate into two output levels. From the regulated start its output charge per period settles to
# 1e-4 within three periods at tt and ss_cold. A run whose two halves of the window still differ by more than
# UNSETTLED of the charge difference between the levels runs on to the longer window.
SEGMENT_LEVELS = (0.55, 0.65)
SETTLE_PERIODS = 3
MEASURE_PERIODS = 4
LONGER_MEASURE_PERIODS = 8
UNSETTLED = 0.01

# Held and powered-down segment
LEAK_SETTLE = 1e-6
LEAK_MEASURE = 1e-6

# Comparator, clock path and interface buffers, as two copies on one clock: VOUT held above VREF in the first and
# stepping every two clocks in the second, so its decision changes AUX_CHANGES times in the window
AUX_SETTLE_CLOCKS = 4
AUX_MEASURE_CLOCKS = 8
AUX_CHANGES = AUX_MEASURE_CLOCKS // 2
AUX_STEP = 0.005
AUX_COPIES = ("held", "toggling")

PRECHARGE_LEVELS = (0.0, 0.5)

# Controller replays of 4 clocks, and the power-down run. Before its window a replay's decisions fire on every
# second clock, which holds the full-rate logic, or never, which enters the light-load state at the window end 16
# clocks into the run. At full rate the quiet and the firing window sit at the same place in the 16-clock window,
# since the ripple counter's upper stages make the cost of a clock depend on it. In the light-load state the counter
# stands still, so one transistor run takes both windows one after the other, which saves an operating point. Each
# window starts a quarter clock after a rising edge, so the transistor run begins at the falling edge before it,
# clear of any rounding of the sampled edges. The light-load replay starts 4 clocks later, because a transistor run
# that began on the entering edge needed a largest step of 0.2 ns.
REPLAY_CLOCKS = 4
REPLAYS = {"quiet": (True, 17.25 * CLOCK, "q"), "firing": (True, 17.25 * CLOCK, "f"),
           "light": (False, 21.25 * CLOCK, "qf")}
POWERDOWN_SETTLE = 0.5e-6
POWERDOWN_MEASURE = 0.5e-6

# Top-level blocks left out of the auxiliary run, and the precharge with its driver
NOT_AUXILIARY = re.compile(r"^x(seg\d|precharge|phase\d)\b", re.I)
PRECHARGE = re.compile(r"^xprecharge(_drive)?\b", re.I)

SEGMENT_PORTS = ("vin", "vss", "vout", "phase", "run", "run1", "run2", "run3", "hold3", "boostb12", "boostb3")

KEYS = ("seg_vnl", "seg_g", "seg_ratio", "seg_qpar", "seg_ileak", "seg_ileak_off", "aux_qclock", "aux_qchange",
        "pre_i0", "pre_i1", "pre_v1", "ctrl_eclock", "ctrl_efire", "ctrl_eclock_light", "ctrl_efire_light",
        "ctrl_pleak_off")


class BlockError(Exception):
    """A block run that failed or gave no usable figure."""


# decks

def top_subckt(text, keep, name, ports=None):
    """The instances of stackcap_analog that keep accepts, as a subcircuit of their own."""
    header, body = [], []
    inside = False
    for line in text.splitlines():
        words = line.strip().lower()
        if words.startswith(".subckt stackcap_analog "):
            inside = True
            header.append(line)
        elif inside and words.startswith("+") and not body:
            header.append(line)
        elif inside and words.startswith(".ends"):
            inside = False
        elif inside and keep(line.strip()):
            body.append(line)
    if not header or not body:
        raise BlockError(f"stackcap_analog has none of the blocks of {name}")
    header = [f".subckt {name} " + " ".join(ports)] if ports else [header[0].replace("stackcap_analog", name, 1),
                                                                  *header[1:]]
    return "\n".join(header + body + [f".ends {name}"]) + "\n"


def transient(stop, step="1n"):
    return [f"tran {step} {stop:.6e} uic"]


def deck(title, header, netlist, body, levels, saved, analysis, parents=(), local=()):
    lines = [f"* {title}", f".include {header}", f".include {netlist}", f".include {run.STDCELLS}",
             *(f".include {parent}" for parent in parents), *(f".include {name}" for name in local), "", *body, ""]
    if levels:
        lines.append(".ic " + " ".join(f"v({node})={volts:.4f}" for node, volts in levels.items()))
    lines += [*SIMULATOR_OPTIONS, ".control", "set num_threads=1", "save time " + " ".join(saved), *analysis,
              "set filetype=binary", "write run.raw", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def simulate(folder, text, files=None):
    """Runs a deck in its own folder and returns its waveforms and CPU seconds."""
    folder.mkdir(parents=True, exist_ok=True)
    for name, content in (files or {}).items():
        (folder / name).write_text(content)
    found = controller_power.simulate(folder, text, [], stem="block")
    return measure.read_raw(folder / "run.raw"), found["cpu_seconds"]


def phase_buffer(top_text):
    """The cell that drives PHASE0 at the top level."""
    found = re.search(r"(?im)^xphase0\s+phase0\s+phase0_d\s+vin\s+vss\s+(\w+)\s*$", top_text)
    if not found:
        raise BlockError("stackcap_analog has no phase buffer xphase0 between PHASE0_D and phase0")
    return found[1]


def segment_instance(index, nodes, phase_input, vdd, netlist_text, vout):
    """A segment on its own supply through 0.05 ohm, its PHASE from the top level's phase buffer, and its start."""
    lines = [
        f"vsupply{index} vin_source{index} 0 {vdd:g}",
        f"rsupply{index} vin_source{index} vin{index} 0.05",
        f"xphase{index} phase{index} {phase_input} vin{index} 0 {phase_buffer(run.TOP.read_text())}",
        f"xseg{index} " + " ".join(nodes[port] for port in SEGMENT_PORTS) + " segment",
    ]
    return lines, run.segment_levels(netlist_text, vdd, vout, f"xseg{index}", nodes)


# runs

def segment_run(header, netlist, vdd, folder, netlist_text):
    """Output level, input and output charge per toggle, and the spread of the output charge per toggle from period
    to period, at the two output levels.

    Both levels are copies in one deck, since they share every edge and so every timepoint. VOUT is held by a
    source through 1 ohm onto the load capacitor, because a bare source stopped the run on 'timestep too small'."""
    body = [f"vphase phase_source 0 pulse(0 {vdd:g} {CLOCK:g} 0.1n 0.1n {CLOCK - 0.1e-9:g} {PHASE_PERIOD:g})",
            f"vrun run 0 {vdd:g}"]
    levels = {}
    for index, vout in enumerate(SEGMENT_LEVELS):
        nodes = {"vin": f"vin{index}", "vss": "0", "vout": f"vout{index}", "phase": f"phase{index}", "run": "run",
                 "run1": "run", "run2": "run", "run3": "run", "hold3": "0", "boostb12": "0", "boostb3": "0"}
        lines, start = segment_instance(index, nodes, f"phase_d{index}", vdd, netlist_text, vout)
        body += [*lines, f"rphase{index} phase_source phase_d{index} 100",
                 f"vout{index} vout_source{index} 0 {vout:g}", f"rout{index} vout_source{index} vout{index} 1",
                 f"cout{index} vout{index} 0 {run.CLOAD:g}"]
        levels.update({f"vout{index}": vout, **start})
    saved = [name for index in range(2) for name in (f"i(vsupply{index})", f"i(vout{index})", f"vout{index}")]
    waves, cpu = simulate(folder / "segment", deck("stackcap segment at two output levels", header, netlist, body,
                                                   levels, saved, segment_analysis(), parents=run.PARENTS))

    t = measure.vector(waves, "time")
    t0 = SETTLE_PERIODS * PHASE_PERIOD
    measured = int(np.floor(t[-1] / PHASE_PERIOD + 1e-6)) - SETTLE_PERIODS
    if measured not in (MEASURE_PERIODS, LONGER_MEASURE_PERIODS):
        raise BlockError(f"the segment run ended after {t[-1] * 1e9:.1f} ns, inside its window")
    # The run's last timepoint can fall a rounding error short of its stop time.
    edges = t0 + PHASE_PERIOD * np.arange(measured + 1)
    edges[-1] = t1 = min(edges[-1], t[-1])
    points = []
    for index in range(2):
        supply, output = -measure.vector(waves, f"i(vsupply{index})"), measure.vector(waves, f"i(vout{index})")
        periods = np.array([measure.integral(t, output, begin, end) for begin, end in zip(edges[:-1], edges[1:])])
        points.append({"vout": measure.mean(t, measure.vector(waves, f"vout{index}"), t0, t1),
                       "q_in": measure.integral(t, supply, t0, t1) / (2 * measured),
                       "q_out": measure.integral(t, output, t0, t1) / (2 * measured),
                       "spread": np.ptp(periods) / 2, "periods": measured})
    return points, cpu


def segment_analysis():
    """The transient, stopped at the end of the first window and run on to the longer one if it had not settled.

    A resume after the run has reached its stop time would start it again, so the resume checks the time."""
    check = (SETTLE_PERIODS + MEASURE_PERIODS) * PHASE_PERIOD
    longest = (SETTLE_PERIODS + LONGER_MEASURE_PERIODS) * PHASE_PERIOD
    start, middle = SETTLE_PERIODS * PHASE_PERIOD, (SETTLE_PERIODS + MEASURE_PERIODS / 2) * PHASE_PERIOD
    halves = [f"  meas tran {half}{index} integ i(vout{index}) from={begin:.6e} to={end:.6e}"
              for index in range(2) for half, begin, end in (("first", start, middle), ("second", middle, check))]
    return [f"stop when time > {check:.6e}", f"tran 1n {longest:.6e} uic", "let now = time[length(time) - 1]",
            f"if now < {longest * 0.999:.6e}", *halves,
            "  let unsettled = (abs(first0 - second0) + abs(first1 - second1)) / abs(first0 + second0 - first1 - "
            "second1)",
            f"  if unsettled > {UNSETTLED:g}", "    delete all", "    resume", "  end", "end"]


def segment_figures(points):
    """seg_vnl and seg_g from the output charge, seg_ratio and seg_qpar from the input charge, at two levels."""
    low, high = points
    if not (low["q_out"] > high["q_out"] and low["q_out"] > 0):
        raise BlockError(f"output charge {low['q_out']:.4g} C at {low['vout']:.3f} V and {high['q_out']:.4g} C at "
                         f"{high['vout']:.3f} V; a segment must give some at the lower level and less at the higher")
    g = (low["q_out"] - high["q_out"]) / (high["vout"] - low["vout"])
    ratio = (low["q_in"] - high["q_in"]) / (low["q_out"] - high["q_out"])
    return {"seg_vnl": low["vout"] + low["q_out"] / g, "seg_g": g, "seg_ratio": ratio,
            "seg_qpar": low["q_in"] - ratio * low["q_out"]}


def leak_run(header, netlist, vdd, folder, netlist_text):
    """VIN current of a segment held in regulation and of one in power-down, both with VOUT at 0.6 V."""
    body = [f"von on 0 {vdd:g}"]
    levels = {}
    states = {"held": dict(run="on", boost="0"), "off": dict(run="0", boost="on")}
    for index, state in enumerate(states.values()):
        nodes = {"vin": f"vin{index}", "vss": "0", "vout": f"vout{index}", "phase": f"phase{index}",
                 "run": state["run"], "run1": state["run"], "run2": state["run"], "run3": state["run"], "hold3": "0",
                 "boostb12": state["boost"], "boostb3": state["boost"]}
        lines, start = segment_instance(index, nodes, "0", vdd, netlist_text, 0.6)
        body += [*lines, f"vout{index} vout{index} 0 0.6"]
        levels.update(start)
    stop = LEAK_SETTLE + LEAK_MEASURE
    waves, cpu = simulate(folder / "leak", deck("stackcap segment held and powered down", header, netlist, body,
                                                levels, ["i(vsupply0)", "i(vsupply1)"], transient(stop, "10n"),
                                                parents=run.PARENTS))

    t = measure.vector(waves, "time")
    middle = LEAK_SETTLE + LEAK_MEASURE / 2
    currents = {}
    for index, name in enumerate(states):
        supply = -measure.vector(waves, f"i(vsupply{index})")
        currents[name] = (measure.mean(t, supply, LEAK_SETTLE, stop), measure.mean(t, supply, LEAK_SETTLE, middle),
                          measure.mean(t, supply, middle, stop))
    return currents, cpu


def aux_run(header, netlist, vdd, folder, top_text):
    """VIN charge per clock and per change of the comparator's decision of the top level less its segments, phase
    buffers and precharge PMOS, in regulation."""
    aux = top_subckt(top_text, lambda line: not NOT_AUXILIARY.match(line), "stackcap_aux")
    static = {"phase0_d": 0, "phase1_d": 0, "phase2_d": 0, "phase3_d": 0, "run_d": vdd, "run1_d": vdd,
              "run2_d": vdd, "run3_d": vdd, "hold3_d": 0, "boost12_d": vdd, "boost3_d": vdd, "precharge_d": 0,
              "clock_on_d": vdd, "ready_d": vdd}
    # VOUT steps at falling clock edges, half a clock clear of the comparator's decision.
    low, high = 0.6 - AUX_STEP, 0.6 + AUX_STEP
    outputs = {"held": f"dc {high:g}",
               "toggling": f"pulse({low:g} {high:g} {1.5 * CLOCK:g} 0.1n 0.1n {2 * CLOCK - 0.1e-9:g} {4 * CLOCK:g})"}
    body = [
        f"vclk clk_source 0 pulse(0 {vdd:g} 0 0.2n 0.2n {CLOCK / 2 - 0.2e-9:g} {CLOCK:g})",
        f"ven en 0 {vdd:g}",
        "vref_source vref_source 0 0.6",
        *(f"v{name} {name} 0 {level:g}" for name, level in static.items()),
    ]
    levels = {}
    decaps = re.findall(r"(?im)^(xvref_decap\d+)\s+vref\s+vss\s+cap_cmim", aux)
    for index, copy in enumerate(AUX_COPIES):
        body += [
            f"* VOUT {copy}",
            f"vsupply{index} vin_source{index} 0 {vdd:g}",
            f"rsupply{index} vin_source{index} vin{index} 0.05",
            f"rclk{index} clk_source clk{index} 100",
            f"rref{index} vref_source vref{index} 5k",
            f"vout{index} vout{index} 0 {outputs[copy]}",
            f"xaux{index} vin{index} 0 vout{index} vref{index} clk{index} en ready{index} clk_d{index} en_d{index}",
            f"+ below_d{index} phase0_d phase1_d phase2_d phase3_d run_d run1_d run2_d run3_d hold3_d boost12_d",
            "+ boost3_d precharge_d clock_on_d ready_d stackcap_aux",
        ]
        levels[f"vref{index}"] = 0.6
        for decap in decaps:
            levels[f"xaux{index}.{decap.lower()}.1"] = 0.6
    stop = (AUX_SETTLE_CLOCKS + AUX_MEASURE_CLOCKS) * CLOCK
    saved = [name for index in range(len(AUX_COPIES)) for name in (f"i(vsupply{index})", f"below_d{index}",
                                                                    f"clk_d{index}")]
    waves, cpu = simulate(folder / "aux", deck("stackcap comparator, clock path and interface buffers", header,
                                               netlist, body, levels, saved, transient(stop), local=["aux.sp"]),
                          {"aux.sp": aux})
    return aux_figures(waves, vdd), cpu


def aux_figures(waves, vdd):
    """aux_qclock from the copy whose decision is held, aux_qchange from the extra charge of the toggling copy."""
    t = measure.vector(waves, "time")
    t0, stop = AUX_SETTLE_CLOCKS * CLOCK, (AUX_SETTLE_CLOCKS + AUX_MEASURE_CLOCKS) * CLOCK
    charges = {}
    for index, copy in enumerate(AUX_COPIES):
        below = measure.vector(waves, f"below_d{index}")
        decisions = measure.crossings(t, below, vdd / 2)
        clocks = measure.crossings(t, measure.vector(waves, f"clk_d{index}"), vdd / 2, +1)
        changes = np.count_nonzero((decisions > t0) & (decisions < stop))
        wanted = AUX_CHANGES if copy == "toggling" else 0
        if changes != wanted:
            raise BlockError(f"the {copy} comparator's decision changed {changes} times in {AUX_MEASURE_CLOCKS} "
                             f"clocks, not {wanted}")
        if copy == "held" and measure.mean(t, below, t0, stop) > vdd / 2:
            raise BlockError("the held comparator decided below VREF with VOUT above it")
        if np.count_nonzero((clocks >= t0) & (clocks < stop)) != AUX_MEASURE_CLOCKS:
            raise BlockError(f"the core clock did not run through the {copy} auxiliary run")
        charges[copy] = -measure.integral(t, measure.vector(waves, f"i(vsupply{index})"), t0, stop)
    return {"aux_qclock": charges["held"] / AUX_MEASURE_CLOCKS,
            "aux_qchange": (charges["toggling"] - charges["held"]) / AUX_CHANGES}


def precharge_run(header, netlist, vdd, folder, top_text):
    """Current of the precharge PMOS into VOUT held at each precharge level, PRECHARGE_D high."""
    block = top_subckt(top_text, PRECHARGE.match, "stackcap_precharge", ["VIN", "VSS", "VOUT", "PRECHARGE_D"])
    body = [f"vsupply vin 0 {vdd:g}", f"von on 0 {vdd:g}"]
    for index, level in enumerate(PRECHARGE_LEVELS):
        body += [f"xprecharge{index} vin 0 vout{index} on stackcap_precharge", f"vout{index} vout{index} 0 {level:g}"]
    stop = 100e-9
    waves, cpu = simulate(folder / "precharge", deck("stackcap output precharge", header, netlist, body, {},
                                                     ["i(vout0)", "i(vout1)"], transient(stop),
                                                     local=["precharge.sp"]),
                          {"precharge.sp": block})
    t = measure.vector(waves, "time")
    return [measure.mean(t, measure.vector(waves, f"i(vout{index})"), stop / 2, stop) for index in range(2)], cpu


def replay(kind, header, vdd, folder):
    """Controller energy and fires over each window of a replay, one segment in regulation."""
    lead_fires, t0, windows = REPLAYS[kind]
    parts = [(t0 + index * REPLAY_CLOCKS * CLOCK, t0 + (index + 1) * REPLAY_CLOCKS * CLOCK)
             for index in range(len(windows))]
    clocks = math.ceil(parts[-1][1] / CLOCK) + 1
    first = math.floor(t0 / CLOCK)
    bits = [int((lead_fires if index < first else windows[min((index - first) // REPLAY_CLOCKS,
                                                               len(windows) - 1)] == "f") and index % 2 == 0)
            for index in range(clocks)]
    _, details = controller_power.replay_power(*controller_power.sampled_run(bits, vdd), t0, parts[-1][1], header,
                                               vdd, folder, segments=1, states=("light",), parts=parts)
    if details["states"]["light"] != (kind == "light"):
        raise BlockError(f"the {kind} replay started with the light-load state at {details['states']['light']}")
    found = [(power * REPLAY_CLOCKS * CLOCK, max(toggles)) for power, toggles in details["parts"]]
    for (_, fires), window in zip(found, windows):
        if bool(fires) != (window == "f"):
            raise BlockError(f"the {kind} replay fired {fires} times in a window set to "
                             f"{'fire' if window == 'f' else 'hold'}")
    return found, details["cpu_seconds"]


def powerdown(header, vdd, folder):
    leakage, details = controller_power.static_powerdown(header, vdd, folder, settle=POWERDOWN_SETTLE,
                                                         measure=POWERDOWN_MEASURE, transient_start=True)
    return (leakage, details["transient_start"]), details["cpu_seconds"]


# parameters

def block_runs(header, netlist, vdd, folder):
    """Every block run at one corner, two at a time: the model's parameters, the CPU seconds of each run, and notes
    on how well each run settled."""
    folder = Path(folder)
    netlist_text = "\n".join([Path(netlist).read_text(), run.STDCELLS.read_text(),
                              *(parent.read_text() for parent in run.PARENTS)])
    top_text = run.TOP.read_text()
    jobs = {
        **{f"controller_{kind}": (lambda kind=kind: replay(kind, header, vdd, folder / f"controller_{kind}"))
           for kind in REPLAYS},
        "controller_off": lambda: powerdown(header, vdd, folder / "controller_off"),
        "segment": lambda: segment_run(header, netlist, vdd, folder, netlist_text),
        "leak": lambda: leak_run(header, netlist, vdd, folder, netlist_text),
        "aux": lambda: aux_run(header, netlist, vdd, folder, top_text),
        "precharge": lambda: precharge_run(header, netlist, vdd, folder, top_text),
    }
    with ThreadPoolExecutor(max_workers=2) as pool:
        futures = {name: pool.submit(job) for name, job in jobs.items()}
    results, cpu, errors = {}, {}, []
    for name, future in futures.items():
        try:
            results[name], cpu[name] = future.result()
        except (BlockError, controller_power.PowerError, measure.MeasureError) as error:
            errors.append(f"{name}: {error}")
    if errors:
        raise BlockError("; ".join(errors))

    points = results["segment"]
    (quiet, _), = results["controller_quiet"]
    (firing, fires), = results["controller_firing"]
    (light_quiet, _), (light_firing, light_fires) = results["controller_light"]
    parameters = {
        **segment_figures(points),
        "seg_ileak": results["leak"]["held"][0],
        "seg_ileak_off": results["leak"]["off"][0],
        **results["aux"],
        "pre_i0": results["precharge"][0],
        "pre_i1": results["precharge"][1],
        "pre_v1": PRECHARGE_LEVELS[1],
        "ctrl_eclock": quiet / REPLAY_CLOCKS,
        "ctrl_efire": (firing - quiet) / fires,
        "ctrl_eclock_light": light_quiet / REPLAY_CLOCKS,
        "ctrl_efire_light": (light_firing - light_quiet) / light_fires,
        "ctrl_pleak_off": results["controller_off"][0],
    }
    missing = [key for key in KEYS if not math.isfinite(parameters.get(key, math.nan))]
    if missing:
        raise BlockError(f"no figure for {missing}")
    notes = [f"segment at {point['vout']:.4f} V: {point['q_out'] * 1e12:.4f} pC out and {point['q_in'] * 1e12:.4f} pC "
             f"in per toggle, over {point['periods']} periods within {point['spread'] * 1e12:.4f} pC of each other"
             for point in points]
    notes += [f"segment {name}: {first * 1e9:.3f} nA then {second * 1e9:.3f} nA over the two halves of the window"
              for name, (_, first, second) in results["leak"].items()]
    notes.append(f"controller fires in the replays' firing windows of {REPLAY_CLOCKS} clocks: {fires} at full rate, "
                 f"{light_fires} in the light-load state")
    if results["controller_off"][1]:
        notes.append("controller in power-down: every stepping to the operating point failed, so the run started "
                     "from ngspice's transient start")
    return {key: parameters[key] for key in KEYS}, cpu, notes


def block_parameters(header, netlist, vdd, folder):
    """The real-number model's parameters at the corner of header, in SI units."""
    return block_runs(header, netlist, vdd, folder)[0]


def main():
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_CORNER"):
        if not os.environ.get(key):
            run.fail(f"{key} is not set; signoff runs this bench")
    try:
        parameters, cpu, notes = block_runs(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                                            float(os.environ["SIGNOFF_VDD"]), os.environ["SIGNOFF_DIR"])
    except (BlockError, controller_power.PowerError, measure.MeasureError) as error:
        run.fail(str(error))
    for key, value in parameters.items():
        print(f"{key} = {value:.6g}")
    print(f"seg_rout_ohm = {CLOCK / parameters['seg_g']:.2f}")
    for name, seconds in cpu.items():
        print(f"cpu_minutes_{name} = {seconds / 60:.3f}")
    print(f"cpu_minutes = {sum(os.times()[2:4]) / 60:.3f}")
    for note in notes:
        print(f"# {note}")


if __name__ == "__main__":
    main()
