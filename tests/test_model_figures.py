# =============================================================================
# test_model_figures.py        Model bench figures from passing cases only
# =============================================================================

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tb"))

from model_bench import case_figures, report  # noqa: E402
from run import BenchError  # noqa: E402

FAULT = ROOT / "tests" / "faults" / "vref_past_window.patch"
MODEL_CASE = ROOT / "tests" / "cases" / "model_fit_tt.json"

TRAINING = "training_time_us = 58.3\nn1 = 2\nheadroom_low_ps = 405.6\nheadroom_high_ps = 3182\n"
FIGURES = {
    "full_training": TRAINING,
    "tracking_settled_grid": "tracking_grid_ps = 29.1\ntracking_grid_even_ps = 29.1\ntracking_grid_odd_ps = 27.5\n",
    "tracking_ramp_bursty": "tracking_bursty_ps = 37.7\ntracking_bursty_even_ps = 28.5\ntracking_bursty_odd_ps = 37.7\n",
    "tracking_ramp_stream": "tracking_stream_ps = 44.5\ntracking_stream_even_ps = 44.5\ntracking_stream_odd_ps = 36.2\n",
    "tracking_ramp_reverse": "tracking_reverse_ps = 31.0\ntracking_reverse_even_ps = 31.0\ntracking_reverse_odd_ps = 30.1\n",
}


def files(tmp_path, texts):
    paths = {}
    for name, text in texts.items():
        paths[name] = tmp_path / f"{name}.figures.txt"
        paths[name].write_text(text)
    return paths


def outcome(failed=()):
    return [(name, name not in failed, "checks failed" if name in failed else "") for name in FIGURES]


def printed(lines, name):
    return [float(match[1]) for match in (re.fullmatch(rf"{name} = (\S+)", line) for line in lines) if match]


# -----------------------------------------------------------------------------
# Figures of each case
# -----------------------------------------------------------------------------

def test_passing_cases_keep_their_figures(tmp_path):
    figures = case_figures(outcome(), files(tmp_path, FIGURES))
    assert figures["training_time_us"] == 58.3 and figures["tracking_stream_ps"] == 44.5
    assert len(figures) == 16


def test_failed_case_loses_its_figures(tmp_path):
    figures = case_figures(outcome(failed={"tracking_ramp_bursty"}), files(tmp_path, FIGURES))
    assert "tracking_bursty_ps" not in figures
    assert figures["tracking_grid_ps"] == 29.1 and figures["training_time_us"] == 58.3


def test_failed_case_is_not_read(tmp_path):
    texts = {**FIGURES, "tracking_ramp_stream": "tracking_stream_ps 44.5\n"}
    figures = case_figures(outcome(failed={"tracking_ramp_stream"}), files(tmp_path, texts))
    assert "tracking_stream_ps" not in figures


@pytest.mark.parametrize("text", ["training_time_us 58.3\n", "training_time_us = fast\n", "= 58.3\nn1 = 2\n"])
def test_garbled_figures_of_a_passing_case_fail(tmp_path, text):
    with pytest.raises(BenchError):
        case_figures(outcome(), files(tmp_path, {**FIGURES, "full_training": text}))


def test_passing_case_without_figures_fails(tmp_path):
    paths = files(tmp_path, FIGURES)
    paths["tracking_settled_grid"].unlink()
    with pytest.raises(BenchError):
        case_figures(outcome(), paths)


def test_figure_of_two_cases_fails(tmp_path):
    with pytest.raises(BenchError):
        case_figures(outcome(), files(tmp_path, {**FIGURES, "tracking_ramp_stream": "tracking_grid_ps = 31\n"}))


# -----------------------------------------------------------------------------
# Figures printed for the rows
# -----------------------------------------------------------------------------

def test_every_row_figure_from_passing_cases(tmp_path):
    lines, error = report(outcome(), case_figures(outcome(), files(tmp_path, FIGURES)))
    assert error is None
    assert printed(lines, "training_time_us") == [58.3]
    assert printed(lines, "tracking_error_ps") == [44.5]
    assert printed(lines, "tracking_even_ps") == [44.5]
    assert printed(lines, "tracking_odd_ps") == [37.7]


def test_failed_training_prints_no_figure(tmp_path):
    cases = outcome(failed={"full_training"})
    lines, error = report(cases, case_figures(cases, files(tmp_path, FIGURES)))
    assert error
    assert not [line for line in lines if not line.startswith("#")]
    assert "# case full_training                FAIL checks failed" in lines


@pytest.mark.parametrize("case", ["tracking_settled_grid", "tracking_ramp_bursty", "tracking_ramp_stream",
                                  "tracking_ramp_reverse"])
def test_failed_tracking_case_prints_no_tracking_figure(tmp_path, case):
    cases = outcome(failed={case})
    lines, error = report(cases, case_figures(cases, files(tmp_path, FIGURES)))
    assert error is None
    assert printed(lines, "tracking_error_ps") == []
    assert printed(lines, "tracking_even_ps") == [] and printed(lines, "tracking_odd_ps") == []
    assert printed(lines, "training_time_us") == [58.3]


# -----------------------------------------------------------------------------
# Planted bug: errors after a training that reports done
# -----------------------------------------------------------------------------

def test_training_with_errors_gives_no_training_time(tmp_path):
    for name in ("rtl", "tb"):
        shutil.copytree(ROOT / name, tmp_path / name, ignore=shutil.ignore_patterns("__pycache__"))
    before = (tmp_path / "rtl" / "rx_train.sv").read_text()
    subprocess.run(["patch", "-s", "-p1", "-d", str(tmp_path), "-i", str(FAULT)], check=True)
    assert (tmp_path / "rtl" / "rx_train.sv").read_text() != before

    # cocotb's runner checks results itself under pytest, so the bench runs without its marker
    environment = {**os.environ, "SIGNOFF_DIR": str(tmp_path / "out"), "SIGNOFF_GBPS": "1.6", "SIGNOFF_VDDQ": "0.6"}
    environment.pop("PYTEST_CURRENT_TEST", None)
    result = subprocess.run([sys.executable, str(tmp_path / "tb" / "model_bench.py"), "--fit", str(MODEL_CASE),
                             "--case", "full_training"], cwd=tmp_path, env=environment, capture_output=True,
                            text=True, timeout=600)
    assert re.search(r"^# case full_training\s+FAIL .*PRBS errors", result.stdout, flags=re.M), result.stdout
    assert not re.search(r"^\s*training_time_us\s*=", result.stdout, flags=re.M)
    assert result.returncode != 0
