# =============================================================================
# test_logic_bench.py          Logic bench result reading
# =============================================================================

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tb"))

from run import BenchError, case_results, unknown_count  # noqa: E402

RESULTS = """<testsuites><testsuite name="all">
<testcase name="registers" classname="test_logic"/>
<testcase name="tracking" classname="test_logic"><failure error_type="AssertionError" error_msg="dither 3 steps&#10;assert 3 &lt;= 1"/></testcase>
<testcase name="reset" classname="test_logic"><error message="crashed"/></testcase>
</testsuite></testsuites>
"""


def write(tmp_path, text, name="results.xml"):
    path = tmp_path / name
    path.write_text(text)
    return path


def test_cases_pass_and_fail(tmp_path):
    cases = case_results(write(tmp_path, RESULTS))
    assert [(name, passed) for name, passed, _ in cases] == [("registers", True), ("tracking", False), ("reset", False)]
    assert cases[1][2] == "dither 3 steps"


def test_selected_cases(tmp_path):
    cases = case_results(write(tmp_path, RESULTS), ["tracking"])
    assert [name for name, _, _ in cases] == ["tracking"]
    with pytest.raises(BenchError):
        case_results(write(tmp_path, RESULTS), ["centring"])


def test_skipped_case_fails(tmp_path):
    text = RESULTS.replace('<testcase name="registers" classname="test_logic"/>',
                           '<testcase name="registers" classname="test_logic"><skipped/></testcase>')
    with pytest.raises(BenchError):
        case_results(write(tmp_path, text))


@pytest.mark.parametrize("text", ["", "<testsuites><testsuite", "<testsuites></testsuites>"])
def test_garbled_results_fail(tmp_path, text):
    with pytest.raises(BenchError):
        case_results(write(tmp_path, text))


def test_missing_results_fail(tmp_path):
    with pytest.raises(BenchError):
        case_results(tmp_path / "results.xml")


def test_unknown_count(tmp_path):
    assert unknown_count(write(tmp_path, "12\n", "unknown.txt")) == 12
    for text in ("", "twelve", "-1"):
        with pytest.raises(BenchError):
            unknown_count(write(tmp_path, text, "unknown.txt"))
    with pytest.raises(BenchError):
        unknown_count(tmp_path / "absent.txt")


# -----------------------------------------------------------------------------
# Model bench figures
# -----------------------------------------------------------------------------

from model_bench import read_figures, worst_phases, worst_tracking  # noqa: E402


def test_worst_tracking_in_both_orders(tmp_path):
    low_first = write(tmp_path, "tracking_grid_ps = 12.5\ntracking_bursty_ps = 31\ntracking_stream_ps = 20\n"
                      "tracking_reverse_ps = 18\n", "a.txt")
    high_first = write(tmp_path, "tracking_grid_ps = 31\ntracking_bursty_ps = 12.5\ntracking_stream_ps = 20\n"
                       "tracking_reverse_ps = 18\n", "b.txt")
    assert worst_tracking(read_figures(low_first)) == 31
    assert worst_tracking(read_figures(high_first)) == 31


def phase_text(even, odd):
    cases = ("grid", "bursty", "stream", "reverse")
    return "".join(f"tracking_{case}_even_ps = {value}\ntracking_{case}_odd_ps = {other}\n"
                   for case, value, other in zip(cases, even, odd))


def test_worst_phases_in_both_orders(tmp_path):
    low_first = write(tmp_path, phase_text((10, 12, 31, 9), (22, 5, 7, 8)), "e.txt")
    high_first = write(tmp_path, phase_text((31, 12, 10, 9), (8, 7, 5, 22)), "f.txt")
    assert worst_phases(read_figures(low_first)) == (31, 22)
    assert worst_phases(read_figures(high_first)) == (31, 22)


def test_phase_figure_missing_fails(tmp_path):
    text = phase_text((10, 12, 31, 9), (22, 5, 7, 8)).replace("tracking_reverse_odd_ps", "tracking_reverse_ps")
    with pytest.raises(BenchError):
        worst_phases(read_figures(write(tmp_path, text, "g.txt")))


def test_tracking_figure_missing_fails(tmp_path):
    with pytest.raises(BenchError):
        worst_tracking(read_figures(write(tmp_path, "tracking_grid_ps = 12\n", "c.txt")))


@pytest.mark.parametrize("text", ["tracking_grid_ps 12\n", "tracking_grid_ps = twelve\n"])
def test_garbled_figures_fail(tmp_path, text):
    with pytest.raises(BenchError):
        read_figures(write(tmp_path, text, "d.txt"))


def test_missing_figures_fail(tmp_path):
    with pytest.raises(BenchError):
        read_figures(tmp_path / "absent.txt")


# -----------------------------------------------------------------------------
# Plant sampling errors
# -----------------------------------------------------------------------------

def ideal_plant():
    from plant import IdealAnalog, Lane, Plant
    return Plant(dut=None, analog=IdealAnalog(), lane=Lane(skew_s=(0.0, 40e-12) + (0.0,) * 6))


class VrefCodes:
    vref = 26


def test_errors_signed_and_wrapped():
    plant = ideal_plant()
    unit = 625e-12
    even, odd = plant.errors(0, VrefCodes, 312.5e-12 + 2 * unit + 10e-12, 312.5e-12 + 3 * unit - 20e-12)
    assert even == pytest.approx(10e-12, abs=1e-15)
    assert odd == pytest.approx(-20e-12, abs=1e-15)
    assert plant.samples == [(0, 0, even), (0, 1, odd)]


def test_phase_errors_mean_and_worst():
    from plant import phase_errors_ps
    samples = [(0, 0, 10e-12), (1, 0, -30e-12), (0, 1, 4e-12), (1, 1, 8e-12)]
    figures = phase_errors_ps(samples)
    assert figures["even"] == pytest.approx((-10.0, 30.0))
    assert figures["odd"] == pytest.approx((6.0, 8.0))
    assert phase_errors_ps(list(reversed(samples))) == figures


def test_phase_errors_without_a_phase_fail():
    from plant import phase_errors_ps
    with pytest.raises(AssertionError):
        phase_errors_ps([(0, 0, 10e-12), (1, 0, 5e-12)])
    with pytest.raises(AssertionError):
        phase_errors_ps([])


def test_errors_follow_skew():
    plant = ideal_plant()
    even, _ = plant.errors(1, VrefCodes, 312.5e-12 + 625e-12, 0.0)
    assert even == pytest.approx(-40e-12, abs=1e-15)


def test_lead_counts_bits_ahead():
    plant = ideal_plant()
    assert plant.lead(0, VrefCodes, 312.5e-12 + 2 * 625e-12 + 100e-12) == 6
    assert plant.lead(0, VrefCodes, 312.5e-12 + 5 * 625e-12 - 100e-12) == 3
    with pytest.raises(AssertionError):
        plant.lead(0, VrefCodes, 312.5e-12 + 9 * 625e-12)
