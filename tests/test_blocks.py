import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import blocks  # noqa: E402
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
