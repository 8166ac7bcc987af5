# =============================================================================
# test_model_row.py            Tracking row of the model at one corner
# =============================================================================

import pytest

from rx import model_row
from rx.spice import SimulationError

CONFIG = """
[[cell]]
name      = "a"
schematic = ["cells/a.sp", "$PDK_ROOT/lib/std.spice"]

[[cell]]
name      = "b"
schematic = "cells/b.sp"

[[cell]]
name      = "c"
schematic = ["cells/c.sp", "$PDK_ROOT/lib/std.spice"]
"""


def test_cell_files_are_listed_once_with_the_kit_expanded(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/kit")
    path = tmp_path / "rx.toml"
    path.write_text(CONFIG)
    assert model_row.cell_files(path) == ["cells/a.sp", "/kit/lib/std.spice", "cells/b.sp", "cells/c.sp"]


def test_configuration_without_cells_is_refused(tmp_path):
    path = tmp_path / "rx.toml"
    path.write_text('name = "rx"\n')
    with pytest.raises(ValueError):
        model_row.cell_files(path)


def test_project_cells_include_both_delay_lines():
    files = model_row.cell_files()
    assert "cells/dcdl_q.sp" in files and "cells/dcdl_cell.sp" in files


def test_figure_is_the_last_one_printed():
    text = "# case full_training pass\ntracking_grid_ps = 29.1\ntracking_error_ps = 44.4\ntracking_error_ps = 34.25\n"
    assert model_row.printed_figure(text) == 34.25


@pytest.mark.parametrize("text", ["", "tracking_grid_ps = 29.1\n", "tracking_error_ps = nan ps\n",
                                  "tracking_error_ps = 3x.1\n", "tracking_error_ps = nan\n"])
def test_missing_or_garbled_figure_fails(text):
    with pytest.raises(SimulationError):
        model_row.printed_figure(text)


def test_failed_cases_are_read():
    text = ("# case full_training                pass\n"
            "# case tracking_ramp_bursty         FAIL worst sampling error 44.1 ps over the ramp with 25% reads\n"
            "# case stream_dither                FAIL sampling instants dither 31.1 ps peak to peak\n")
    assert model_row.failed_cases(text) == [
        ("tracking_ramp_bursty", "worst sampling error 44.1 ps over the ramp with 25% reads"),
        ("stream_dither", "sampling instants dither 31.1 ps peak to peak")]


def test_row_within_and_over_its_limit():
    assert model_row.verdict("tracking_error_ps = 34.4\n", "ff", 40) == (["tracking_error_ps = 34.4"], 0)
    lines, code = model_row.verdict("tracking_error_ps = 41.2\n", "ff", 40)
    assert code == 1 and "ps of tracking" in lines[-1]


def test_failed_tracking_case_misses_the_row():
    text = "# case tracking_ramp_bursty         FAIL worst sampling error 44.1 ps\ntraining_time_us = 58.3\n"
    lines, code = model_row.verdict(text, "ff", 40)
    assert code == 1
    assert "tracking_ramp_bursty" in lines[0] and "40 ps of tracking" in lines[-1]


def test_failed_other_case_leaves_the_figure_to_judge():
    text = "# case stream_dither                FAIL dither 31.1 ps\ntracking_error_ps = 34.4\n"
    assert model_row.verdict(text, "ff", 40) == (["tracking_error_ps = 34.4"], 0)


def test_no_figure_and_no_failed_case_fails():
    with pytest.raises(SimulationError):
        model_row.verdict("# case full_training                pass\n", "ff", 40)


def test_bench_gets_the_corner_and_its_parameters(tmp_path):
    entry = {"name": "ff", "process": "ff", "vdd": 1.26, "temp": -40, "params": {"vddq": 0.63, "gbps": 1.6}}
    corner = model_row.corner_for(entry, tmp_path, ["cells/dq_pad.sp"])
    environment = model_row.bench_environment(entry, corner)
    assert environment["SIGNOFF_VDD"] == "1.26" and environment["SIGNOFF_TEMP"] == "-40"
    assert environment["SIGNOFF_VDDQ"] == "0.63" and environment["SIGNOFF_GBPS"] == "1.6"
    assert environment["SIGNOFF_PROCESS"] == "ff" and environment["SIGNOFF_DIR"] == str(tmp_path)
