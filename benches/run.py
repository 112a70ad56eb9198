"""Whole-converter benches: writes the deck, runs ngspice with the co-simulated controller, prints figures.

    python3 benches/run.py converter|wake|powerdown|quiescent

signoff runs it with SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR and SIGNOFF_CORNER set."""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import controller_power  # noqa: E402
import measure  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
STDCELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
TOP = ROOT / "cells/stackcap_analog.sp"
PARENTS = [ROOT / "cells/segment.sp"]
CLOCK = 50e-9
LOAD_OHM = 3000.0
CLOAD = 1e-9

# Records outside CI: a larger load capacitor for the wake, a longer efficiency window, a longer run and another
# load resistance (0 for none)
OVERRIDES = {"cload": os.environ.get("STACKCAP_CLOAD"), "window": os.environ.get("STACKCAP_WINDOW"),
             "stop": os.environ.get("STACKCAP_STOP"), "load_ohm": os.environ.get("STACKCAP_LOAD_OHM")}

# Blocks of the top level that draw from VIN but are not the power train. The bench feeds them through their
# own ammeter so the converter bench can split the losses.
AUXILIARY = re.compile(r"^x(en_in|gate|clock_gate|clock_buf|comparator|clk_out|en_out|below_out|phase\d|run\d?|hold3|"
                       r"boost\d+|clock_on|ready|precharge_drive)\b")

# Relative tolerance where 1e-3 does not get a run through, for the bench's run and for its controller replay
RELTOL = {("converter", "ss_cold"): 3e-4}
REPLAY_RELTOL = {("converter", "ss_cold"): controller_power.RETRY_RELTOL}

# Segments that a regulated start begins with, near where the controller settles at 200 uA
SEGMENTS = {"tt": 1, "ss_cold": 4, "ff_hot": 1}

# Each bench: how it starts, its EN waveform (rise, fall), load resistance (0 for none), run length and measured
# part.
# The wake stops 16 clocks after READY, so that its last 16-clock mean of VOUT lies wholly after READY. At tt and
# ff_hot it runs on 5 us after READY instead, over which its regulation figures are taken; ss_cold, where the load
# needs three or four segments and the packets are smallest, is left out for CPU time. Its stop is only a limit.
# The wake starts from a discharged macro, every node at 0 V with VIN up, the state of a power-up with EN low a
# moment before EN rises. wake_powerdown starts from ngspice's operating point with EN low, the state that a long
# power-down leaves: every bootstrap driver off with K and its top plate at VIN, the flying capacitors emptied and
# the rails where leakage holds them. It stops 16 clocks after READY at every corner.
# The quiescent window is just the 16 clocks of its controller slice, because with no load nothing fires after the
# start and the input current is the same from clock to clock.
# The converter window is at least 2.5 us between rising fires of phase 0, from the first after the settle time, and
# the run stops once the window has closed, so its stop is only a limit. The controller slice is 16 clocks of the
# window.
BENCHES = {
    "converter": dict(start="regulated", enable=(None, None), load_ohm=LOAD_OHM, stop=3.6e-6, settle=0.25e-6,
                      window=2.5e-6, slice=0.8e-6, slice_after=0.45e-6),
    "wake": dict(start="discharged", enable=(300e-9, None), load_ohm=LOAD_OHM, stop=12e-6, after_ready=16 * CLOCK,
                 regulation=5e-6, regulation_corners=("tt", "ff_hot")),
    "wake_powerdown": dict(start="powerdown", enable=(300e-9, None), load_ohm=LOAD_OHM, stop=12e-6,
                           after_ready=16 * CLOCK),
    "powerdown": dict(start="regulated", enable=(None, 100e-9), load_ohm=0, stop=1.6e-6, settle=0.8e-6),
    "quiescent": dict(start="regulated", enable=(None, None), load_ohm=0, stop=1.8e-6, settle=1e-6, slice=0.8e-6),
}

# Bootstrap drivers of each cell, whose capacitors start charged to VIN
BOOTSTRAPS = {"xs1a": ["xbmidn", "xbmidp"], "xs1b": ["xbmidn", "xbmidp"], "xs2a": ["xbtop", "xbmidn", "xbmidp"],
              "xs2b": ["xbtop", "xbmidn", "xbmidp"], "xs3a": ["xbmidn", "xbmidp", "xbbot"],
              "xs3b": ["xbmidn", "xbmidp", "xbbot"]}

STATUS = ["phase3", "phase2", "phase1", "phase0", "run", "run1", "run2", "run3", "hold3", "boost12", "boost3",
          "precharge", "clock_on", "ready"]


def start_segments(setting, corner):
    """Segment count of a regulated start: the corner's own at 200 uA, one at any lighter load."""
    return SEGMENTS[corner] if 0 < setting["load_ohm"] <= LOAD_OHM else 1


def fail(message):
    print(f"error: {message}", file=sys.stderr)
    sys.exit(1)


def flying_levels(vin, vout):
    """Plate voltages of one segment at phase 0: cell a in its second position, cell b in its first.

    Each S3 capacitor starts settled in its position, VOUT - V2 for cell a and VIN - VOUT for cell b, as it is a few
    nanoseconds after every toggle. A start at their mean (VIN - V2)/2 lifted VOUT by about 20 mV before the first
    fire, which a load draws down but no load never does."""
    v1, v2 = vin / 2, vin / 4
    return {
        "xs1a.p": v1, "xs1a.n": 0.0, "xs1b.p": vin, "xs1b.n": v1,
        "xs2a.p": v2, "xs2a.n": 0.0, "xs2b.p": v1, "xs2b.n": v2,
        "xs3a.p": vout, "xs3a.n": v2, "xs3b.p": vin, "xs3b.n": vout,
        "v1": v1, "v2": v2,
        **{f"{cell}.{driver}.top": vin for cell, drivers in BOOTSTRAPS.items() for driver in drivers},
    }


def segment_ports(segment):
    return {"vin": "vin", "vss": "0", "vout": "vout", "phase": f"xtop.phase{segment}", "run": "xtop.run",
            "run1": "xtop.run1", "run2": "xtop.run2", "run3": "xtop.run3", "hold3": "xtop.hold3",
            "boostb12": "xtop.boostb12", "boostb3": "xtop.boostb3"}


def segment_devices(netlist_text):
    """Every transistor of segment 0, whose nodes the bench saves for the stress figures."""
    return measure.flatten(netlist_text, "segment", "xtop.xseg0", segment_ports(0))


def segment_levels(netlist_text, vin, vout, prefix, ports):
    """Initial node voltages of one segment at phase 0, under its instance path prefix.

    A kit MIM capacitor has a 55 mohm resistor in front of its capacitance, so the capacitor's own inner node
    (instance.1) needs the level of its first plate too, or it starts empty whatever the plates say."""
    wanted = {f"{prefix}.{node}": volts for node, volts in flying_levels(vin, vout).items()}
    known = {node for device in measure.flatten(netlist_text, "segment", prefix, ports) for node in device[2:6]}
    plates = measure.flatten(netlist_text, "segment", prefix, ports, ("cap_cmim",), 2)
    known |= {node for plate in plates for node in plate[2:4]}
    # An extracted cell is flat, so a driver's node xbmidn.top is its net xbmidn_top.
    for node in [node for node in wanted if node not in known]:
        cell = measure.CELL.match(node)
        flat = f"{cell[1]}.{node[len(cell[1]) + 1:].replace('.', '_')}" if cell else node
        if flat in known:
            wanted[flat] = wanted.pop(node)
    missing = sorted(set(wanted) - known)
    if missing:
        fail(f"the regulated start names nodes that the netlist lacks: {missing[:4]}")
    levels = dict(wanted)
    for path, _, plus, minus, _ in plates:
        if plus in wanted:
            levels[f"{path}.1"] = wanted[plus]
        elif plus == ports["vin"]:
            levels[f"{path}.1"] = vin
    return levels


def start_levels(netlist_text, vdd):
    """Initial node voltages of a regulated start, for every segment."""
    levels = {}
    for segment in range(4):
        levels.update(segment_levels(netlist_text, vdd, 0.6, f"xtop.xseg{segment}", segment_ports(segment)))
    return levels


def split_top(text):
    """The top level with its auxiliary blocks moved onto a port VIN_AUX."""
    lines = []
    for line in text.splitlines():
        if AUXILIARY.match(line.lower()):
            line = re.sub(r"\bVIN\b", "VIN_AUX", line)
        elif line.lower().startswith(".subckt stackcap_analog "):
            line = line.replace(" VIN VSS ", " VIN VIN_AUX VSS ", 1)
        lines.append(line)
    top = "\n".join(lines) + "\n"
    if top.count("VIN_AUX") < 10:
        fail("the top level no longer has the auxiliary blocks this bench splits off")
    return top


def closing_fires(vdd, window, stop):
    """Control lines that run on from the settle time to the first rise of PHASE0_D, then for at least window, then
    to the next rise of PHASE0_D and 5 ns past it, so the efficiency window closes on a fire of the same phase.

    A resume after the run has reached its stop time would start the run again, so every step checks the time."""
    level = f"{vdd / 2:g}"
    steps = [f"v(phase0_d) < {level}", f"v(phase0_d) > {level}", "v(elapsed) > $&close_time",
             f"v(phase0_d) < {level}", f"v(phase0_d) > {level}", "v(elapsed) > $&close_time"]
    lines = []
    for index, condition in enumerate(steps):
        if index == 2:
            lines.append(f"let close_time = time[length(time) - 1] + {window + 1e-9:g}")
        elif index == 5:
            lines.append("let close_time = time[length(time) - 1] + 5e-9")
        lines += ["let now = time[length(time) - 1]", f"if now < {stop * 0.999:g}", "  delete all",
                  f"  stop when {condition}", "  resume", "end"]
    return lines


def deck(name, setting, vdd, corner, devices, netlist_text):
    rise, fall = setting["enable"]
    if rise is None:
        enable = f"pwl(0 {{vdd}} {fall} {{vdd}} {fall + 0.2e-9} 0)" if fall else "dc {vdd}"
    else:
        enable = f"pwl(0 0 {rise} 0 {rise + 0.2e-9} {{vdd}})"
    levels = {"vref": 0.6}
    # VREF's decoupling starts charged, since VREF comes through 5 kohm onto about 50 pF.
    for decap in re.findall(r"(?im)^(xvref_decap\d+)\s+vref\s+vss\s+cap_cmim", netlist_text):
        levels[f"xtop.{decap.lower()}.1"] = 0.6
    if setting["start"] == "regulated":
        levels.update(start_levels(netlist_text, vdd))
        levels["vout"] = levels["vout_pin"] = 0.6
    nodes = sorted({node for device in devices for node in device[2:6]} - {"0"})
    load = f"rload vout 0 {setting['load_ohm']:g}" if setting["load_ohm"] > 0 else "* no load"
    arguments = '"ctrl.vvp"'
    if setting["start"] == "regulated":
        arguments += f' "+regulated={start_segments(setting, corner)}"'
    # Only the power-down start takes ngspice's operating point; the others set their nodes and start from them.
    control = [f"tran 1n {setting['stop']:g}" + ("" if setting["start"] == "powerdown" else " uic")]
    if "window" in setting:
        control = [f"stop when v(elapsed) > {setting['settle']:g}", *control,
                   *closing_fires(vdd, setting["window"], setting["stop"])]
    if "after_ready" in setting:
        control = [f"stop when v(ready) > {vdd / 2:g}", *control,
                   "let ready_time = time[length(time) - 1]",
                   f"if ready_time < {setting['stop'] * 0.999:g}",
                   f"  let end_time = ready_time + {setting['after_ready']:g}",
                   "  delete all",
                   "  stop when v(elapsed) > $&end_time",
                   "  resume",
                   "end"]
    saved = ["time", "i(vsupply)", "i(vaux)", "i(vsense)", "vin", "vout", "elapsed", "clk", *(["phase0_d"] if "window" in setting else []), "xtop.clk_core", "en", "ready",
             "xtop.below", "clk_d", "en_d", "below_d", *(f"xtop.{signal}" for signal in STATUS if signal not in ("ready", "boost12", "boost3", "precharge")),
             "xtop.boostb12", "xtop.boostb3", "xtop.gprecharge",
             *(f"xtop.xseg{segment}.{rail}" for segment in range(4) for rail in ("v1", "v2"))]
    saved += [node for node in nodes if node not in saved]
    lines = [
        f"* stackcap {name} bench",
        f".include {os.environ['SIGNOFF_HEADER']}",
        f".include {os.environ['SIGNOFF_NETLIST']}",
        f".include {STDCELLS}",
        *(f".include {parent}" for parent in PARENTS),
        ".include top.sp",
        "",
        "* supply, clock, enable and reference, each through a source impedance",
        "vsupply vin_source 0 {vdd}",
        "rsupply vin_source vin 0.05",
        "vaux vin vin_aux 0",
        "vclk clk_source 0 pulse(0 {vdd} 0 0.2n 0.2n 24.8n 50n)",
        "rclk clk_source clk 100",
        f"ven en_source 0 {enable}",
        "ren en_source en 1k",
        "vref_source vref_source 0 0.6",
        "rref vref_source vref 5k",
        "velapsed elapsed 0 pwl(0 0 1 1)",
        "",
        "* output: the converter's current is measured in vsense",
        "xtop vin vin_aux 0 vout_pin vref clk en ready clk_d en_d below_d phase0_d phase1_d phase2_d phase3_d run_d",
        "+ run1_d run2_d run3_d hold3_d boost12_d boost3_d precharge_d clock_on_d ready_d stackcap_analog",
        "vsense vout_pin vout 0",
        f"cload vout 0 {setting.get('cload', CLOAD):g}",
        load,
        "cready ready 0 5f",
        "",
        "* controller",
        "abridge_in [clk_d en_d below_d] [clk_dd en_dd below_dd] bridge_in",
        ".model bridge_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=20p fall_delay=20p",
        "acontroller [clk_dd en_dd below_dd] [" + " ".join(f"{s}_dd" for s in STATUS) + "] controller",
        f'.model controller d_cosim simulation="ivlng" sim_args=[{arguments}] delay=10p',
        "abridge_out [" + " ".join(f"{s}_dd" for s in STATUS) + "] [" + " ".join(f"{s}_d" for s in STATUS) + "] bridge_out",
        ".model bridge_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=100p t_fall=100p",
        "",
        ".ic " + " ".join(f"v({node})={volts:.4f}" for node, volts in levels.items()),
        # reltol 1e-3 for speed where it runs through. At ss_cold the converter run stopped on 'timestep too small' at an
        # S3 turn-off (2.08 us, and 3.13 us with rshunt=1e12) and ran through at 3e-4. ngspice sets trtol back to 1
        # with XSPICE devices, so none is given.
        f".options method=gear reltol={RELTOL.get((name, corner), 1e-3):g} abstol=1e-10",
        # KLU in place of Sparse 1.3 for the converter and wake benches. In the converter bench it factors the matrix
        # (about 5,600 equations) in a third of the time, with the same iterations. The wake at tt gave the same
        # figures to four digits with it, in about the same CPU time. The other benches have not been run with it.
        *([".options klu"] if name in ("converter", "wake", "wake_powerdown") else []),
        # The operating point with EN low did not converge at ss_cold by gmin or source stepping, nor by ngspice's
        # transient operating point. A 1 Tohm shunt from every node to ground (1 pA at 1 V) let dynamic gmin
        # stepping converge at every corner; its leak was not compared with the devices' own.
        *([".options rshunt=1e12"] if setting["start"] == "powerdown" else []),
        ".control",
        "set num_threads=1",
        "save " + " ".join(saved),
        *control,
        "set filetype=binary",
        "write run.raw",
        "rusage all",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def bench_setting(name, overrides):
    """The bench's setting with the overrides that are set, each printed."""
    setting = dict(BENCHES[name])
    for key, value in overrides.items():
        if value is not None:
            print(f"# outside CI: {key} = {value}")
            try:
                setting[key] = float(value)
            except ValueError:
                fail(f"{key} = {value!r} is not a number")
    if setting["load_ohm"] < 0 or (name == "converter" and setting["load_ohm"] == 0):
        fail(f"a load of {setting['load_ohm']:g} ohm does not suit the {name} bench")
    return setting


def corner_setting(setting, corner):
    """The setting at one corner: the wake runs on into regulation at the corners where that is measured."""
    setting = dict(setting)
    if corner in setting.get("regulation_corners", ()):
        setting["after_ready"] = setting["regulation"]
    return setting


def wake_figures(t, vout, ready, enable, vdd):
    """READY's delay and the wake time after EN, or a message for each that the run did not reach.

    With no load the output can park above the band (one fire lifts 1 nF by about 38 mV), and a record still wants
    the run's other figures, so the bench says so and goes on, and the wake row gets no figure."""
    lines = []
    rises = measure.crossings(t, ready, vdd / 2, +1)
    if rises.size:
        lines.append(f"ready_us = {(rises[0] - enable) * 1e6:.4f}")
    else:
        lines.append(f"# READY did not rise by the end of the run at {t[-1] * 1e6:.2f} us")
    final = measure.mean(t, vout, t[-1] - 16 * CLOCK, t[-1])
    lines.append(f"vout_final_mean = {final:.4f}")
    try:
        wake = measure.settle_time(t, vout, 0.6, 0.03 * 0.6, enable, average_over=16 * CLOCK)
    except measure.MeasureError as error:
        if "outside the band" not in str(error):
            raise
        lines += ["wake_settled = 0", f"# the 16-clock mean of VOUT ends at {final:.4f} V, outside 0.6 V within 3%"]
    else:
        lines += ["wake_settled = 1", f"wake_us = {wake * 1e6:.4f}"]
    return lines


def main():
    if len(sys.argv) not in (2, 3) or sys.argv[1] not in BENCHES:
        fail(f"usage: run.py {'|'.join(BENCHES)} [--measure-only]")
    name = sys.argv[1]
    setting = bench_setting(name, OVERRIDES)
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_VDD"):
        if not os.environ.get(key):
            fail(f"{key} is not set; signoff runs this bench")
    folder = Path(os.environ["SIGNOFF_DIR"])
    corner, vdd = os.environ["SIGNOFF_CORNER"], float(os.environ["SIGNOFF_VDD"])
    if corner not in SEGMENTS:
        fail(f"no regulated start is known for corner {corner}")
    setting = corner_setting(setting, corner)
    top = split_top(TOP.read_text())
    netlist_text = "\n".join([Path(os.environ["SIGNOFF_NETLIST"]).read_text(), STDCELLS.read_text(),
                              *(parent.read_text() for parent in PARENTS), top])
    devices = segment_devices(netlist_text)
    if "--measure-only" not in sys.argv:
        simulate(name, setting, vdd, corner, devices, folder, top, netlist_text)
    try:
        report(name, setting, vdd, devices, folder)
    except (measure.MeasureError, controller_power.PowerError) as error:
        fail(str(error))


def simulate(name, setting, vdd, corner, devices, folder, top, netlist_text):
    program = ROOT / "build/ctrl/ctrl.vvp"
    if not program.is_file():
        fail("build/ctrl/ctrl.vvp is missing; run make first")
    shutil.copy(program, folder / "ctrl.vvp")
    (folder / "top.sp").write_text(top)
    (folder / "run.sp").write_text(deck(name, setting, vdd, corner, devices, netlist_text))
    with open(folder / "ngspice.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    text = (folder / "ngspice.log").read_text(errors="replace")
    trouble = re.findall(r"(?im)^.*(error|timestep too small|aborted).*$", text)
    if done.returncode or trouble:
        fail(f"ngspice failed ({done.returncode}): {trouble[:2]}")
    print(f"cpu_minutes = {sum(os.times()[2:4]) / 60:.2f}")
    points = re.search(r"(?im)^transient timepoints\s*=\s*(\d+)", text)
    if not points:
        fail("ngspice printed no count of timepoints")
    print(f"timepoints = {points[1]}")


def replay(waves, t0, t1, vdd, folder, segments=None, reltol=controller_power.RELTOL):
    """The controller's power over [t0, t1] on the kit's transistors, from this run's own clk, EN and decision."""
    t = measure.vector(waves, "time")
    power, details = controller_power.replay_power(
        t, measure.vector(waves, "clk_d"), measure.vector(waves, "en_d"), measure.vector(waves, "below_d"),
        t0, t1, os.environ["SIGNOFF_HEADER"], vdd, folder / "controller", segments=segments, reltol=reltol,
        light_at=lambda when: measure.vcd_level(folder / "controller.vcd", "controller.core.light", when))
    print(f"# light-load state where the transistors start: {details['run_light']} in the run, "
          f"{details['states']['light']} in "
          f"the replay (preamble for it: {int(details['light'])})")
    if reltol != controller_power.RELTOL:
        print(f"# the replay ran at reltol {reltol}")
    print(f"controller_slice_us = {t0 * 1e6:.3f} {t1 * 1e6:.3f}")
    print(f"controller_uw = {power * 1e6:.3f}")
    print(f"controller_rail_min = {details['rail_min_v']:.4f}")
    print(f"controller_replay_cpu_minutes = {details['cpu_seconds'] / 60:.2f}")
    if details["retried"]:
        print(f"# the replay stopped on 'timestep too small' and ran again at reltol {controller_power.RETRY_RELTOL}, "
              f"then also with a largest step of {controller_power.RETRY_STEP:g} s if it stopped again")
    return power


def firing_figures(waves, t, clock_falls, vdd, t0, t1):
    """Share of clocks on which any segment fires in [t0, t1), and how many segments fired there."""
    fired = [measure.crossings(t, measure.vector(waves, f"xtop.phase{k}"), vdd / 2) for k in range(4)]
    firing = measure.edges_with_event(clock_falls, np.concatenate(fired), CLOCK / 2)
    return [f"fire_density = {measure.share_of(firing, clock_falls, t0, t1):.4f}",
            f"segments_active = {sum(measure.share_of(f, clock_falls, t0, t1) > 0 for f in fired)}"]


def agreement(efficiency, load_ohm, vdd, folder):
    """The real-number model at this corner, on block runs made here, against this run's efficiency."""
    # model imports blocks, which imports this module
    import blocks
    import model
    import model_sim

    try:
        parameters = model.corner_parameters(folder, vdd)
        vvp = model_sim.build(folder / "model")
        full = model_sim.run(vvp, {**parameters, "load_resistance": load_ohm}, "regulate")
        light = model_sim.run(vvp, {**parameters, "load_current": 20e-6, "load_resistance": 0.0}, "regulate")
    except (blocks.BlockError, model_sim.ModelError, controller_power.PowerError, measure.MeasureError) as error:
        fail(f"model: {error}")
    print(f"efficiency_model = {full['efficiency']:.3f}")
    print(f"efficiency_error_pp = {abs(efficiency - full['efficiency']):.3f}")
    print(f"efficiency_20u = {light['efficiency']:.3f}")
    print(f"# model at {load_ohm:g} ohm: VOUT {full['vout_mean']:.4f} V, {full['segments']:.0f} segment(s) firing on "
          f"{full['fire_density']:.3f} of clocks; at 20 uA: {light['segments']:.0f} on {light['fire_density']:.3f}")
    split = ", ".join(f"{key[6:-3]} {light[key]:.2f} uW" for key in sorted(light) if key.startswith("power_"))
    print(f"# model input at 20 uA: {split}")


def powerdown_start(waves, devices):
    """The state that the operating point gives segment 0: flying capacitor voltages and the lowest K."""
    lines = []
    nodes = {node for device in devices for node in device[2:6]}
    plates = sorted({node[:-2] for node in nodes if re.search(r"\.xs\d[ab]\.p$", node) and node[:-1] + "n" in nodes})
    across = {cell: measure.vector(waves, f"{cell}.p")[0] - measure.vector(waves, f"{cell}.n")[0] for cell in plates}
    if not across:
        raise measure.MeasureError("no flying capacitor plate of segment 0 was found")
    worst = max(across, key=lambda cell: abs(across[cell]))
    lines.append(f"start_flying_max_v = {abs(across[worst]):.4f}")
    kicks = sorted(node for node in nodes if re.search(r"[._]k$", node))
    if not kicks:
        raise measure.MeasureError("no K node of segment 0 was found")
    lowest = min(kicks, key=lambda node: measure.vector(waves, node)[0])
    lines.append(f"start_k_min_v = {measure.vector(waves, lowest)[0]:.4f}")
    lines.append(f"# at the start: largest flying capacitor voltage in {worst}, lowest K {lowest}")
    return lines


def report(name, setting, vdd, devices, folder):
    waves = measure.read_raw(folder / "run.raw")

    t = measure.vector(waves, "time")
    vin, vout = measure.vector(waves, "vin"), measure.vector(waves, "vout")
    iin, iout = -measure.vector(waves, "i(vsupply)"), measure.vector(waves, "i(vsense)")
    iaux = measure.vector(waves, "i(vaux)")
    clock_falls = measure.crossings(t, measure.vector(waves, "xtop.clk_core"), vdd / 2, -1)

    if name == "converter":
        fires = measure.crossings(t, measure.vector(waves, "xtop.phase0"), vdd / 2, +1)
        t0, t1 = measure.firing_window(fires, setting["settle"], setting["window"])
        # The replay slice keeps its start at the first fire after 0.45 us. Its 16 clocks are not a whole number of
        # firing patterns, so the controller's figure moves with the start (11.32 uW from 0.575 us and 10.94 uW from
        # 0.275 us at tt).
        begin = fires[fires >= max(t0, setting["slice_after"])][0]
        corner = os.environ["SIGNOFF_CORNER"]
        power = replay(waves, begin, min(t1, begin + setting["slice"]), vdd, folder, start_segments(setting, corner),
                       REPLAY_RELTOL.get((name, corner), controller_power.RELTOL))
        print(f"window_us = {t0 * 1e6:.3f} {t1 * 1e6:.3f}")
        print(f"vout_mean = {measure.mean(t, vout, t0, t1):.5f}")
        mean_iout, mean_iin = measure.mean(t, iout, t0, t1), measure.mean(t, iin, t0, t1)
        mean_aux, mean_vin = measure.mean(t, iaux, t0, t1), measure.mean(t, vin, t0, t1)
        print(f"iout_ua = {mean_iout * 1e6:.3f}")
        print(f"iin_ua = {mean_iin * 1e6:.3f}")
        efficiency = measure.efficiency(t, vin, iin, vout, iout, t0, t1, power)
        print(f"efficiency = {efficiency:.3f}")
        agreement(efficiency, setting["load_ohm"], vdd, folder)
        split = measure.losses(mean_vin, mean_iin - mean_aux, mean_aux, measure.mean(t, vout, t0, t1), mean_iout)
        for key, value in split.items():
            print(f"loss_{key}_uw = {value * 1e6:.3f}")
        print(f"loss_controller_uw = {power * 1e6:.3f}")
        print(f"ripple_mv = {measure.peak_to_peak(t, vout, t0, t1) * 1e3:.3f}")
        for line in firing_figures(waves, t, clock_falls, vdd, t0, t1):
            print(line)
        inside = (t >= t0) & (t <= t1)
        for rail in ("v1", "v2"):
            level = measure.vector(waves, f"xtop.xseg0.{rail}")[inside]
            print(f"segment0_{rail}_range = {level.min():.4f} {level.max():.4f}")
    elif name in ("wake", "wake_powerdown"):
        enable = measure.crossings(t, measure.vector(waves, "en"), vdd / 2, +1)
        if enable.size != 1:
            fail("EN must rise exactly once in the wake bench")
        for line in wake_figures(t, vout, measure.vector(waves, "ready"), enable[0], vdd):
            print(line)
        # The precharge PMOS follows the comparator while the rails build, so its end is its gate's last rise.
        precharge_off = measure.crossings(t, measure.vector(waves, "xtop.gprecharge"), vdd / 2, +1)
        if precharge_off.size:
            print(f"precharge_us = {(precharge_off[-1] - enable[0]) * 1e6:.4f}")
        print(f"vout_peak = {vout[t >= enable[0]].max():.4f}")
        print(f"run_end_us = {t[-1] * 1e6:.4f}")
        ready = measure.crossings(t, measure.vector(waves, "ready"), vdd / 2, +1)
        if name == "wake_powerdown":
            for line in powerdown_start(waves, devices):
                print(line)
        if setting["after_ready"] != setting.get("regulation"):
            print("# no regulation figures: the run stops 16 clocks after READY at this corner")
        elif ready.size and t[-1] - ready[0] >= setting["after_ready"] * 0.999:
            t0, t1 = ready[0], t[-1]
            print(f"window_us = {t0 * 1e6:.3f} {t1 * 1e6:.3f}")
            print(f"vout_mean = {measure.mean(t, vout, t0, t1):.5f}")
            print(f"vout_min = {vout[(t >= t0) & (t <= t1)].min():.4f}")
            print(f"ripple_mv = {measure.peak_to_peak(t, vout, t0, t1) * 1e3:.3f}")
            for line in firing_figures(waves, t, clock_falls, vdd, t0, t1):
                print(line)
        else:
            print(f"# no regulation figures: the run ended at {t[-1] * 1e6:.3f} us, short of "
                  f"{setting['after_ready'] * 1e6:g} us after READY")
    elif name == "powerdown":
        t0, t1 = setting["settle"], t[-1]
        leakage, details = controller_power.static_powerdown(os.environ["SIGNOFF_HEADER"], vdd, folder / "controller")
        resistance, off = controller_power.header_switch(os.environ["SIGNOFF_HEADER"], vdd, folder / "header")
        current = measure.mean(t, iin, t0, t1) + leakage / vdd
        print(f"controller_leakage_uw = {leakage * 1e6:.4f}")
        print(f"core_rail_off = {details['rail_v']:.4f}")
        print(f"header_on_ohm = {resistance:.1f}")
        print(f"header_off_na = {off * 1e9:.4f}")
        print(f"iin_analog_ua = {measure.mean(t, iin, t0, t1) * 1e6:.4f}")
        print(f"iin_ua = {current * 1e6:.4f}")
    elif name == "quiescent":
        t0, t1 = setting["settle"], t[-1]
        power = replay(waves, t0, min(t1, t0 + setting["slice"]), vdd, folder, 1)
        current = measure.mean(t, iin, t0, t1) + power / vdd
        print(f"iq_ua = {current * 1e6:.4f}")
        print(f"iq_analog_ua = {measure.mean(t, iin, t0, t1) * 1e6:.4f}")
        print(f"vout_mean = {measure.mean(t, vout, t0, t1):.5f}")

    if name in ("converter", "wake", "wake_powerdown"):
        # The regulated start is an approximate state that the first two clocks put right, so the converter's stress
        # figures start at 100 ns. The wakes start from real states and are judged from 10 ns.
        start = 100e-9 if setting["start"] == "regulated" else 10e-9
        ratio, where = measure.gate_stress(waves, devices, vdd, {"switch", "driver"}, start)
        print(f"gate_stress_ratio = {ratio:.4f}")
        print(f"# largest gate voltage of a power switch or driver at {where}")
        ratio, where = measure.gate_stress(waves, devices, vdd, {"logic"}, start)
        print(f"logic_stress_ratio = {ratio:.4f}")
        print(f"# largest gate voltage of the logic at {where}")
        worst = measure.device_stress(waves, [d for d in devices if measure.device_role(d) != "logic"], start)
        lowest = measure.lowest_n_node(waves, devices, start)
        print(f"vds_max_over_vin_mv = {(worst['vds'][0] - vdd) * 1e3:.2f}")
        print(f"n_node_min = {lowest[0]:.4f}")
        print(f"# largest VDS at {worst['vds'][1]}; lowest n+ node {lowest[1]}")
        if name == "converter":
            off, on = measure.switch_drive(waves, devices, start)
            print(f"switch_off_vgs_max = {off[0]:.4f}")
            print(f"switch_on_vgs_min = {on[0]:.4f}")
            print(f"# off {off[1]}; on {on[1]}")


if __name__ == "__main__":
    main()
