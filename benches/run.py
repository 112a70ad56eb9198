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
import measure  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
STDCELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
PARENTS = ["cells/segment.sp", "cells/stackcap_analog.sp"]
CLOCK = 50e-9
LOAD_OHM = 3000.0
CLOAD = 1e-9

# Each bench: run length, EN waveform, load, start of the measured part, output start level.
BENCHES = {
    "converter": dict(stop=8e-6, enable=(50e-9, None), load=True, start=2.5e-6, vout=0.6),
    "wake": dict(stop=7e-6, enable=(300e-9, None), load=True, start=300e-9, vout=0.0),
    "powerdown": dict(stop=2.5e-6, enable=(50e-9, 450e-9), load=False, start=1.5e-6, vout=0.6),
    "quiescent": dict(stop=7e-6, enable=(50e-9, None), load=False, start=4e-6, vout=0.6),
}


def fail(message):
    print(f"error: {message}", file=sys.stderr)
    sys.exit(1)


def flying_levels(vin, vout):
    """Plate voltages of one segment at rest: cell a in its second phase, cell b in its first."""
    v1, v2 = vin / 2, vin / 4
    s3 = (vin - v2) / 2
    return {
        "xs1a.p": v1, "xs1a.n": 0.0, "xs1b.p": vin, "xs1b.n": v1,
        "xs2a.p": v2, "xs2a.n": 0.0, "xs2b.p": v1, "xs2b.n": v2,
        "xs3a.p": vout, "xs3a.n": vout - s3, "xs3b.p": vin, "xs3b.n": vin - s3,
        "v1": v1, "v2": v2,
    }


def segment_devices(netlist_text):
    """The power-train devices of segment 0, whose every node the bench saves for the stress figures."""
    ports = {"vin": "vin", "vss": "0", "vout": "vout", "phase": "xtop.phase0", "run": "xtop.run",
             "stage12": "xtop.stage12", "clamp": "xtop.clamp"}
    devices = measure.flatten(netlist_text, "segment", "xtop.xseg0", ports)
    return [device for device in devices if not device[0].startswith("xtop.xseg0.xphases")]


def deck(name, setting, vdd, devices):
    enable_on, enable_off = setting["enable"]
    enable = f"pwl(0 0 {enable_on} 0 {enable_on + 0.2e-9} {{vdd}}"
    enable += f" {enable_off} {{vdd}} {enable_off + 0.2e-9} 0)" if enable_off else ")"
    levels = {}
    for segment in range(4):
        for node, volts in flying_levels(vdd, setting["vout"] if setting["vout"] > 0 else 0.6).items():
            levels[f"xtop.xseg{segment}.{node}"] = volts
    if setting["vout"] == 0:
        for segment in range(4):
            levels[f"xtop.xseg{segment}.xs3a.p"] = 0.45 * vdd
            levels[f"xtop.xseg{segment}.xs3a.n"] = 0.45 * vdd - 3 * vdd / 8
    levels["vref"] = 0.6
    levels["vout"] = setting["vout"]
    levels["vout_pin"] = setting["vout"]
    nodes = sorted({node for device in devices for node in device[2:6]} - {"0"})
    load = f"rload vout 0 {LOAD_OHM:g}" if setting["load"] else "* no load"
    lines = [
        f"* stackcap {name} bench",
        f".include {os.environ['SIGNOFF_HEADER']}",
        f".include {os.environ['SIGNOFF_NETLIST']}",
        f".include {STDCELLS}",
        *(f".include {ROOT / parent}" for parent in PARENTS),
        "",
        "* supply, clock, enable and reference, each through a source impedance",
        "vsupply vin_source 0 {vdd}",
        "rsupply vin_source vin 0.05",
        "vclk clk_source 0 pulse(0 {vdd} 0 0.2n 0.2n 24.8n 50n)",
        "rclk clk_source clk 100",
        f"ven en_source 0 {enable}",
        "ren en_source en 1k",
        "vref_source vref_source 0 0.6",
        "rref vref_source vref 5k",
        "",
        "* output: the converter's current is measured in vsense",
        "xtop vin 0 vout_pin vref clk en ready clk_d en_d below_d phase0_d phase1_d phase2_d phase3_d run_d stage12_d",
        "+ clamp_d clock_on_d ready_d stackcap_analog",
        "vsense vout_pin vout 0",
        f"cload vout 0 {CLOAD:g}",
        load,
        "cready ready 0 5f",
        "",
        "* controller",
        "abridge_in [clk_d en_d below_d] [clk_dd en_dd below_dd] bridge_in",
        ".model bridge_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=20p fall_delay=20p",
        "acontroller [clk_dd en_dd below_dd] [phase3_dd phase2_dd phase1_dd phase0_dd run_dd stage12_dd clamp_dd",
        "+ clock_on_dd ready_dd] controller",
        '.model controller d_cosim simulation="ivlng" sim_args=["ctrl.vvp"] delay=10p',
        "abridge_out [phase3_dd phase2_dd phase1_dd phase0_dd run_dd stage12_dd clamp_dd clock_on_dd ready_dd]",
        "+ [phase3_d phase2_d phase1_d phase0_d run_d stage12_d clamp_d clock_on_d ready_d] bridge_out",
        ".model bridge_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=100p t_fall=100p",
        "",
        ".ic " + " ".join(f"v({node})={volts:.4f}" for node, volts in levels.items()),
        ".options method=gear reltol=1e-3 trtol=20 abstol=1e-10",
        ".control",
        "set num_threads=1",
        "save " + " ".join(["time", "i(vsupply)", "i(vsense)", "vin", "vout", "clk", "xtop.clk_core", "en", "xtop.phase0",
                            "xtop.phase1", "xtop.phase2", "xtop.phase3", "xtop.run", "ready", "xtop.below",
                            *(node for node in nodes if node not in ("vin", "vout"))]),
        f"tran 1n {setting['stop']:g} uic",
        "set filetype=binary",
        "write run.raw",
        "rusage all",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def controller_power(corner, folder):
    """The co-simulated controller's power from OpenSTA on its synthesized netlist, in watts."""
    vcd = folder / "controller.vcd"
    if not vcd.is_file():
        fail("the co-simulation wrote no controller.vcd")
    done = subprocess.run(["bash", str(ROOT / "flow/controller_power.sh"), corner, str(vcd)], capture_output=True, text=True)
    found = dict(re.findall(r"(?m)^(controller_\w+) = (\S+)$", done.stdout))
    if done.returncode or "controller_power_uw" not in found or "controller_leakage_uw" not in found:
        fail(f"controller power did not run: {done.stdout[-400:]} {done.stderr[-400:]}")
    return float(found["controller_power_uw"]) * 1e-6, float(found["controller_leakage_uw"]) * 1e-6


def main():
    if len(sys.argv) not in (2, 3) or sys.argv[1] not in BENCHES:
        fail(f"usage: run.py {'|'.join(BENCHES)}")
    name = sys.argv[1]
    setting = BENCHES[name]
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_VDD"):
        if not os.environ.get(key):
            fail(f"{key} is not set; signoff runs this bench")
    folder = Path(os.environ["SIGNOFF_DIR"])
    corner, vdd = os.environ["SIGNOFF_CORNER"], float(os.environ["SIGNOFF_VDD"])
    netlist_text = "\n".join(Path(path).read_text() for path in
                             [os.environ["SIGNOFF_NETLIST"], STDCELLS, *(ROOT / parent for parent in PARENTS)])
    devices = segment_devices(netlist_text)
    if "--measure-only" not in sys.argv:
        simulate(name, setting, vdd, devices, folder)
    report(name, setting, vdd, corner, devices, folder)


def simulate(name, setting, vdd, devices, folder):
    program = ROOT / "build/ctrl/ctrl.vvp"
    if not program.is_file():
        fail("build/ctrl/ctrl.vvp is missing; run make first")
    shutil.copy(program, folder / "ctrl.vvp")
    (folder / "run.sp").write_text(deck(name, setting, vdd, devices))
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


def report(name, setting, vdd, corner, devices, folder):
    waves = measure.read_raw(folder / "run.raw")

    t = measure.vector(waves, "time")
    vin, vout = measure.vector(waves, "vin"), measure.vector(waves, "vout")
    iin, iout = -measure.vector(waves, "i(vsupply)"), measure.vector(waves, "i(vsense)")
    clock_falls = measure.crossings(t, measure.vector(waves, "xtop.clk_core"), vdd / 2, -1)
    power, leakage = controller_power(corner, folder)
    print(f"controller_uw = {power * 1e6:.3f}")

    if name == "converter":
        fires = measure.crossings(t, measure.vector(waves, "xtop.phase0"), vdd / 2)
        t0, t1 = measure.firing_window(fires, setting["start"], 5e-6)
        print(f"window_us = {(t1 - t0) * 1e6:.3f}")
        print(f"vout_mean = {measure.mean(t, vout, t0, t1):.5f}")
        print(f"iout_ua = {measure.mean(t, iout, t0, t1) * 1e6:.3f}")
        print(f"iin_ua = {measure.mean(t, iin, t0, t1) * 1e6:.3f}")
        print(f"efficiency = {measure.efficiency(t, vin, iin, vout, iout, t0, t1, power):.3f}")
        print(f"ripple_mv = {measure.peak_to_peak(t, vout, t0, t1) * 1e3:.3f}")
        fired = [measure.crossings(t, measure.vector(waves, f"xtop.phase{k}"), vdd / 2) for k in range(4)]
        firing = measure.edges_with_event(clock_falls, np.concatenate(fired), CLOCK / 2)
        print(f"fire_density = {measure.share_of(firing, clock_falls, t0, t1):.4f}")
        print(f"segments_active = {sum(measure.share_of(f, clock_falls, t0, t1) > 0 for f in fired)}")
    elif name == "wake":
        enable = measure.crossings(t, measure.vector(waves, "en"), vdd / 2, +1)
        if enable.size != 1:
            fail("EN must rise exactly once in the wake bench")
        wake = measure.settle_time(t, vout, 0.6, 0.03 * 0.6, enable[0], average_over=16 * CLOCK)
        print(f"wake_us = {wake * 1e6:.4f}")
        ready = measure.crossings(t, measure.vector(waves, "ready"), vdd / 2, +1)
        if ready.size:
            print(f"ready_us = {(ready[0] - enable[0]) * 1e6:.4f}")
        else:
            print("# READY never rose in the run")
    elif name == "powerdown":
        t0, t1 = setting["start"], t[-1]
        current = measure.mean(t, iin, t0, t1) + leakage / vdd
        print(f"controller_leakage_uw = {leakage * 1e6:.4f}")
        print(f"iin_ua = {current * 1e6:.4f}")
    elif name == "quiescent":
        t0, t1 = setting["start"], t[-1]
        current = measure.mean(t, iin, t0, t1) + power / vdd
        print(f"iq_ua = {current * 1e6:.4f}")
        print(f"vout_mean = {measure.mean(t, vout, t0, t1):.5f}")

    if name in ("converter", "wake"):
        start = setting["start"] if name == "converter" else 100e-9
        worst = measure.device_stress(waves, devices, start)
        lowest = measure.lowest_n_node(waves, devices, start)
        off, on = measure.switch_drive(waves, devices, start)
        print(f"stress_vgs_max = {worst['vgs'][0]:.4f}")
        print(f"stress_vgd_max = {worst['vgd'][0]:.4f}")
        print(f"stress_vds_max = {worst['vds'][0]:.4f}")
        print(f"stress_over_vin_mv = {(max(v for v, _ in worst.values()) - vdd) * 1e3:.2f}")
        print(f"n_node_min = {lowest[0]:.4f}")
        print(f"switch_off_vgs_max = {off[0]:.4f}")
        print(f"switch_on_vgs_min = {on[0]:.4f}")
        for key, (value, where) in worst.items():
            print(f"# worst {key} {value:.3f} V at {where}")
        print(f"# lowest n+ node {lowest[0]:.3f} V at {lowest[1]}; off {off[1]}; on {on[1]}")


if __name__ == "__main__":
    main()
