import os
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def bench_run(root, run, command_log=None, deck_seconds=None):
    folder = root / run
    folder.mkdir(parents=True)
    if command_log is not None:
        (folder / "command.log").write_text(command_log)
    if deck_seconds is not None:
        (folder / "run.sp").write_text("* deck\n")
        (folder / "run.log").write_text("done\n")
        os.utime(folder / "run.sp", (1000, 1000))
        os.utime(folder / "run.log", (1000 + deck_seconds, 1000 + deck_seconds))


def report(root):
    done = subprocess.run(["bash", str(ROOT / ".ci/cpu_times"), str(root)], capture_output=True, text=True, check=True)
    return dict(line.split(": ", 1) for line in done.stdout.splitlines())


def test_every_kind_of_bench_run_is_listed(tmp_path):
    bench_run(tmp_path, "stackcap/spec/converter/tt", "efficiency = 65.2\ncpu_minutes = 12.03\n"
              "controller_replay_cpu_minutes = 1.8\nblocks_cpu_minutes = 2.901\n")
    bench_run(tmp_path, "stackcap/spec/model/ss_cold", "blocks_cpu_minutes = 3.134\nvout_mean_200u = 0.597\n")
    bench_run(tmp_path, "stackcap/spec/flow/tt", "setup_slack_ns = 5.49\ncpu_minutes = 4.500\n")
    bench_run(tmp_path, "stackcap/spec/logic/tt", "failures = 0\nunknown_outputs = 0\ncpu_minutes = 0.120\n")
    bench_run(tmp_path, "stackcap/spec/comparator/ss_cold_sample_3", deck_seconds=41)
    lines = report(tmp_path)
    assert lines["stackcap/spec/converter/tt"] == \
        "cpu_minutes = 12.03 controller_replay_cpu_minutes = 1.8 blocks_cpu_minutes = 2.901 (16.73 in all)"
    assert lines["stackcap/spec/model/ss_cold"] == "blocks_cpu_minutes = 3.134 (3.13 in all)"
    assert lines["stackcap/spec/flow/tt"] == "cpu_minutes = 4.500 (4.50 in all)"
    assert lines["stackcap/spec/logic/tt"] == "cpu_minutes = 0.120 (0.12 in all)"
    assert lines["stackcap/spec/comparator/ss_cold_sample_3"] == "wall_seconds = 41"


def test_a_run_without_cpu_time_is_named(tmp_path):
    bench_run(tmp_path, "stackcap/spec/wake/ff_hot", "wake_us = 1.94\n")
    (tmp_path / "stackcap/spec/powerdown/tt").mkdir(parents=True)
    lines = report(tmp_path)
    assert lines["stackcap/spec/wake/ff_hot"] == "no CPU time printed"
    assert lines["stackcap/spec/powerdown/tt"] == "no command.log or run.log"


def test_cpu_time_wrapper_prints_the_children_and_keeps_the_status(tmp_path):
    script = tmp_path / "burn.sh"
    script.write_text('python3 -c "\nimport time\nstart = time.process_time()\n'
                      'while time.process_time() - start < 1.5:\n    pass\n"\necho "figure = 7"\nexit "$1"\n')
    for status in (0, 3):
        done = subprocess.run(["bash", str(ROOT / "benches/cpu_time.sh"), str(script), str(status)],
                              capture_output=True, text=True)
        assert done.returncode == status
        figure, cpu = done.stdout.splitlines()
        assert figure == "figure = 7"
        assert cpu.startswith("cpu_minutes = ")
        assert 0.02 <= float(cpu.split(" = ")[1]) <= 0.035


def test_cpu_time_wrapper_without_a_script_fails():
    done = subprocess.run(["bash", str(ROOT / "benches/cpu_time.sh")], capture_output=True, text=True)
    assert done.returncode != 0
    assert "usage" in done.stderr
