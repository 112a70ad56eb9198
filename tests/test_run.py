import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import run  # noqa: E402


def test_converter_run_stops_on_the_fire_that_closes_the_window():
    lines = run.closing_fires(1.2, 2.5e-6, 3.6e-6)
    conditions = [line.split("stop when ")[1] for line in lines if "stop when" in line]
    assert conditions == ["v(phase0_d) < 0.6", "v(phase0_d) > 0.6", "v(elapsed) > $&close_time",
                          "v(phase0_d) < 0.6", "v(phase0_d) > 0.6", "v(elapsed) > $&close_time"]
    assert "let close_time = time[length(time) - 1] + 2.501e-06" in lines
    assert lines[-1] == "end"


def test_no_resume_after_the_stop_time():
    lines = run.closing_fires(1.2, 2.5e-6, 3.6e-6)
    guards = [index for index, line in enumerate(lines) if line.startswith("if now < ")]
    resumes = [index for index, line in enumerate(lines) if line.strip() == "resume"]
    assert len(guards) == len(resumes) == 6
    assert all(guard < resume for guard, resume in zip(guards, resumes))
    assert all(lines[guard] == "if now < 3.5964e-06" for guard in guards)
