import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "doc"))
import plot_converter  # noqa: E402


def run_folder(root, netlists, bench="converter", corner="ss_cold"):
    (root / "netlists").mkdir()
    for name in netlists:
        (root / "netlists" / name).write_text("")
    raw = root / "spec" / bench / corner / "run.raw"
    raw.parent.mkdir(parents=True)
    raw.write_text("")
    return raw


def test_title_names_the_extracted_blocks_and_the_corner(tmp_path):
    raw = run_folder(tmp_path, ["cell_s1.schematic.spice", "cell_s3.spice", "nonoverlap.spice",
                                "phase_buffer_s3.spice", "comparator.schematic.spice"])
    assert plot_converter.run_title(raw) == \
        "stackcap converter bench at ss_cold, cell_s3, nonoverlap and phase_buffer_s3 extracted"


def test_title_of_a_schematic_run(tmp_path):
    raw = run_folder(tmp_path, ["cell_s3.schematic.spice", "comparator.schematic.spice"], bench="wake", corner="tt")
    assert plot_converter.run_title(raw) == "stackcap wake bench at tt, schematic"


def test_title_of_one_extracted_block(tmp_path):
    raw = run_folder(tmp_path, ["cell_s3.spice", "comparator.schematic.spice"])
    assert plot_converter.run_title(raw).endswith("at ss_cold, cell_s3 extracted")


def test_raw_outside_a_run_folder_fails(tmp_path):
    raw = tmp_path / "run.raw"
    raw.write_text("")
    with pytest.raises(SystemExit, match="not in a signoff run folder"):
        plot_converter.run_title(raw)


def test_run_folder_without_netlists_fails(tmp_path):
    raw = run_folder(tmp_path, [])
    with pytest.raises(SystemExit, match="holds no block netlist"):
        plot_converter.run_title(raw)
