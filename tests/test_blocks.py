import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import blocks  # noqa: E402
import measure  # noqa: E402
import run  # noqa: E402

TOP = run.TOP.read_text()


def instances(subckt):
    return [line.split()[0] for line in subckt.splitlines() if line.startswith("x")]


# segment figures

def point(vout, q_out, q_in):
    return {"vout": vout, "q_out": q_out, "q_in": q_in}


def test_segment_figures_recover_a_linear_segment():
    g, vnl, ratio, qpar = 90e-12, 0.75, 0.62, 1.2e-12
    points = [point(vout, g * (vnl - vout), ratio * g * (vnl - vout) + qpar) for vout in (0.55, 0.65)]
    figures = blocks.segment_figures(points)
    assert figures["seg_g"] == pytest.approx(g)
    assert figures["seg_vnl"] == pytest.approx(vnl)
    assert figures["seg_ratio"] == pytest.approx(ratio)
    assert figures["seg_qpar"] == pytest.approx(qpar)


def test_segment_figures_take_a_no_load_level_below_the_higher_level():
    figures = blocks.segment_figures([point(0.55, 3e-12, 3e-12), point(0.65, -1e-12, 1e-12)])
    assert figures["seg_vnl"] == pytest.approx(0.625)
    assert figures["seg_g"] == pytest.approx(40e-12)


@pytest.mark.parametrize("charges", [(5e-12, 6e-12), (-1e-12, -2e-12)])
def test_segment_figures_refuse_a_segment_that_gives_more_higher_or_none(charges):
    with pytest.raises(blocks.BlockError):
        blocks.segment_figures([point(0.55, charges[0], 4e-12), point(0.65, charges[1], 4e-12)])


# comparator and clock path

VDD = 1.2
STEP = 0.25e-9


def aux_waves(held_changes=(), toggling_changes=(2, 4, 6, 8, 10), q_clock=0.12e-12, q_change=0.015e-12,
              held_level=0.0):
    """Both copies of the auxiliary run, changes given in clocks: a constant current of q_clock a clock, and a 2 ns
    pulse of q_change at each change of the decision, 4 ns after its clock edge."""
    clock = blocks.CLOCK
    t = np.arange(0, (blocks.AUX_SETTLE_CLOCKS + blocks.AUX_MEASURE_CLOCKS) * clock + STEP / 2, STEP)
    clk = np.where(((t - 1e-9) % clock < clock / 2) & (t >= 1e-9), VDD, 0.0)
    waves = {"time": t}
    for index, (changes, start) in enumerate(((held_changes, held_level), (toggling_changes, VDD))):
        below = np.full(t.size, start)
        current = np.full(t.size, -q_clock / clock)
        for change in changes:
            at = change * clock + 4e-9
            below[t >= at] = VDD - below[t >= at][0]
            pulse = (t >= at) & (t < at + 2e-9)
            current[pulse] -= q_change / (np.count_nonzero(pulse) * STEP)
        waves.update({f"i(vsupply{index})": current, f"below_d{index}": below, f"clk_d{index}": clk})
    return waves


def test_aux_figures_split_the_charge_per_clock_and_per_change():
    figures = blocks.aux_figures(aux_waves(), VDD)
    assert figures["aux_qclock"] == pytest.approx(0.12e-12, rel=1e-3)
    assert figures["aux_qchange"] == pytest.approx(0.015e-12, rel=2e-2)


def test_aux_figures_refuse_decisions_that_did_not_change_as_set():
    with pytest.raises(blocks.BlockError, match="held comparator's decision changed 1 times"):
        blocks.aux_figures(aux_waves(held_changes=(7,)), VDD)
    with pytest.raises(blocks.BlockError, match="toggling comparator's decision changed 3 times"):
        blocks.aux_figures(aux_waves(toggling_changes=(2, 4, 6, 8)), VDD)
    with pytest.raises(blocks.BlockError, match="below VREF"):
        blocks.aux_figures(aux_waves(held_level=VDD), VDD)


def test_aux_figures_refuse_a_stopped_clock_and_a_missing_vector():
    waves = aux_waves()
    waves["clk_d1"] = np.where(waves["time"] < 8 * blocks.CLOCK, waves["clk_d1"], 0.0)
    with pytest.raises(blocks.BlockError, match="clock did not run"):
        blocks.aux_figures(waves, VDD)
    waves = aux_waves()
    del waves["i(vsupply0)"]
    with pytest.raises(measure.MeasureError):
        blocks.aux_figures(waves, VDD)


# top-level pieces

def test_auxiliary_blocks_leave_out_segments_phase_buffers_and_precharge_device():
    aux = blocks.top_subckt(TOP, lambda line: not blocks.NOT_AUXILIARY.match(line), "stackcap_aux")
    names = instances(aux)
    assert not [name for name in names if name.startswith(("xseg", "xphase")) or name == "xprecharge"]
    for kept in ("xclock_gate", "xclock_buf", "xcomparator", "xvref_decap1", "xbelow_out", "xrun3", "xboost3",
                 "xprecharge_drive", "xready"):
        assert kept in names
    assert aux.startswith(".subckt stackcap_aux VIN VSS VOUT VREF CLK EN READY\n+ CLK_D")
    assert aux.rstrip().endswith(".ends stackcap_aux")


def test_precharge_keeps_its_driver():
    block = blocks.top_subckt(TOP, blocks.PRECHARGE.match, "stackcap_precharge", ["VIN", "VSS", "VOUT", "PRECHARGE_D"])
    assert block.splitlines()[0] == ".subckt stackcap_precharge VIN VSS VOUT PRECHARGE_D"
    assert instances(block) == ["xprecharge_drive", "xprecharge"]


def test_phase_buffer_is_the_top_level_cell():
    assert blocks.phase_buffer(TOP) == "sg13g2_buf_1"
    with pytest.raises(blocks.BlockError):
        blocks.phase_buffer(TOP.replace("xphase0 ", "xphase9 "))


def test_missing_blocks_fail():
    with pytest.raises(blocks.BlockError):
        blocks.top_subckt(TOP, lambda line: line.startswith("xnothing"), "empty")


# segment run control

def test_segment_run_resumes_only_before_its_longest_stop():
    lines = blocks.segment_analysis()
    check = (blocks.SETTLE_PERIODS + blocks.MEASURE_PERIODS) * blocks.PHASE_PERIOD
    longest = (blocks.SETTLE_PERIODS + blocks.LONGER_MEASURE_PERIODS) * blocks.PHASE_PERIOD
    assert lines[0] == f"stop when time > {check:.6e}"
    assert lines[1] == f"tran 1n {longest:.6e} uic"
    guard = lines.index(f"if now < {longest * 0.999:.6e}")
    assert guard < lines.index("    resume")
    assert sum(line.strip().startswith("meas tran") for line in lines) == 4
