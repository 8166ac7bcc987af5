# =============================================================================
# test_fits.py                 Block fits from simulation output
# =============================================================================

import math

import numpy as np
import pytest

from rx import fits
from rx.spice import SimulationError

HEADER = """* tt
.lib models.lib mos_tt
.temp 27
.param vdd=1.2
.param vddq=0.6
"""


# -----------------------------------------------------------------------------
# Missing and garbled output
# -----------------------------------------------------------------------------

def test_missing_raw_file_fails(tmp_path):
    with pytest.raises(SimulationError):
        fits.load_raw(tmp_path / "strobe.raw")


def test_garbled_raw_file_fails(tmp_path):
    path = tmp_path / "line.raw"
    path.write_text("Title: line\nPlotname: Transient Analysis\nno colon here\n")
    with pytest.raises(SimulationError):
        fits.load_raw(path)


def test_truncated_raw_file_fails(tmp_path):
    path = tmp_path / "front.raw"
    path.write_bytes(b"Title: front\nDate: today\nPlotname: Transient Analysis\nFlags: real\n"
                     b"No. Variables: 2\nNo. Points: 10\nVariables:\n\t0\ttime\ttime\n\t1\tv(a)\tvoltage\n"
                     b"Binary:\n" + np.zeros(5).tobytes())
    with pytest.raises(SimulationError):
        fits.load_raw(path)


def test_missing_and_non_finite_vectors_fail():
    raw = {"time": np.array([0.0, 1.0]), "v(a)": np.array([0.0, np.nan])}
    with pytest.raises(SimulationError):
        fits.vector(raw, "v(b)")
    with pytest.raises(SimulationError):
        fits.vector(raw, "v(a)")


def test_pd2_log_without_its_figures_fails():
    with pytest.raises(SimulationError):
        fits.pd2_result("early = 1.0e-11\nlate = 1.05e-11\n", 1.2)


def test_pd2_log_gives_the_instant():
    log = "early = 1.0e-11\nlate = 1.05e-11\npd2_skew_s = 1.2e-11\nq_read = 1.19\n"
    assert fits.pd2_result(log, 1.2)["pd2_instant_s"] == pytest.approx(1.2e-11)


def test_pd2_bisection_at_its_limit_fails():
    log = "early = -1.5e-10\nlate = -1.495e-10\npd2_skew_s = -1.5e-10\nq_read = 1.19\n"
    with pytest.raises(SimulationError):
        fits.pd2_result(log, 1.2)


def test_preamp_log_gives_termination_and_ladder_step():
    log = "\n".join(["vref_low_v = 0.03", "vref_high_v = 0.408", "pad_high_v = 0.36", "pad_mid_v = 0.18",
                     "vref_mid_v = 0.18", "preamp_ac_gain = 2", "preamp_ac_pole_hz = 3e9",
                     "preamp_noise_v = 8e-4"])
    result = fits.preamp_result(log, 0.6)
    assert result["termination_ohm"] == pytest.approx(60.0)
    assert result["vref_step_v"] == pytest.approx(0.006)
    with pytest.raises(SimulationError):
        fits.preamp_result(log.replace("preamp_noise_v", "preamp_noise"), 0.6)
    with pytest.raises(SimulationError):
        fits.preamp_result(log.replace("pad_high_v = 0.36", "pad_high_v = 0.7"), 0.6)


def test_condition_header_replaces_supply_and_temperature():
    text = fits.condition_header(HEADER, fits.Condition("hot", 1.14, 105.0))
    assert ".temp 105" in text and ".param vdd=1.14" in text
    assert ".temp 27" not in text and ".param vddq=0.6" in text
    with pytest.raises(SimulationError):
        fits.condition_header(HEADER.replace(".temp 27\n", ""), fits.conditions()[0])


# -----------------------------------------------------------------------------
# Preamp and slicer fits
# -----------------------------------------------------------------------------

def test_single_pole_fit_recovers_gain_and_pole():
    x = np.where(np.arange(3000) % 1000 < 500, 0.2, -0.2)
    tau = 80e-12
    y = 1.9 * fits.single_pole(x, tau) + 0.004
    result = fits.fit_single_pole(x, y)
    assert result["gain"] == pytest.approx(1.9, rel=0.01)
    assert result["pole_hz"] == pytest.approx(1 / (2 * math.pi * tau), rel=0.03)
    assert result["offset_v"] == pytest.approx(0.004, abs=1e-4)


def test_window_means_of_a_ramp():
    grid = np.arange(0, 1000) * 1e-12
    means = fits.window_means(grid, grid * 1e9, [300e-12, 600e-12], 40e-12)
    assert means == pytest.approx([0.3, 0.6], abs=1e-3)


def slicer_case(instant_s, offset_v, aperture_s=20e-12):
    """Alternating rising and falling ramps swept past the clock, with decisions."""
    step = 1e-12
    grid = np.arange(0, 40e-9, step)
    y = np.zeros_like(grid)
    clocks, decisions = [], []
    for index in range(40):
        clock = 0.5e-9 + index * 1e-9
        edge = clock + instant_s + (index - 20) * 3e-12
        sign = 1 if (index // 2) % 2 == 0 else -1
        segment = (grid >= clock - 0.4e-9) & (grid < clock + 0.6e-9)
        y[segment] = sign * np.clip((grid[segment] - edge) / 50e-12, -1, 1) * 0.3
        mean = fits.window_means(grid, y, [clock + instant_s], aperture_s)[0]
        clocks.append(clock)
        decisions.append(mean > offset_v)
    return grid, y, np.array(clocks), np.array(decisions)


def test_slicer_fit_recovers_instant_and_offset():
    grid, y, clocks, decisions = slicer_case(150e-12, 0.02)
    result = fits.fit_slicer(grid, y, clocks, decisions, np.arange(0, 300e-12, 1e-12), 20e-12)
    assert result["instant_s"] == pytest.approx(150e-12, abs=2e-12)
    assert result["offset_v"] == pytest.approx(0.02, abs=0.012)


def test_slicer_fit_tells_offset_sign():
    grid, y, clocks, decisions = slicer_case(150e-12, -0.05)
    result = fits.fit_slicer(grid, y, clocks, decisions, np.arange(0, 300e-12, 1e-12), 20e-12)
    assert result["offset_v"] < -0.03


def test_slicer_that_never_changes_fails():
    grid, y, clocks, decisions = slicer_case(150e-12, 0.0)
    with pytest.raises(SimulationError):
        fits.fit_slicer(grid, y, clocks, np.ones_like(decisions), np.arange(0, 300e-12, 1e-12), 20e-12)


def test_vernier_gives_each_slicer_both_edges():
    plan = fits.vernier_plan(100e-12, 40e-12, 8)
    assert plan.rises == [True, True, False, False, True, True, False, False]
    steps = plan.steps(1e-9, 625e-12)
    levels = [level for _, level in steps]
    assert all(a != b for a, b in zip(levels, levels[1:]))
    assert len(steps) == 8 + 4


def test_slicer_fit_outside_its_search_fails():
    grid, y, clocks, decisions = slicer_case(290e-12, 0.0)
    with pytest.raises(SimulationError):
        fits.fit_slicer(grid, y, clocks, decisions, np.arange(0, 250e-12, 1e-12), 20e-12)


def fine_raw(delays_s, vdd=1.2):
    time = np.arange(0, 2e-9, 1e-12)
    raw = {"time": time}
    for prefix, out in (("lin", "lout"), ("qin", "qout")):
        for code, delay in zip(fits.FINE_CODES, delays_s):
            raw[f"v({prefix}{code})"] = np.where(time > 0.3e-9, vdd, 0.0)
            raw[f"v({out}{code})"] = np.where(time > 0.3e-9 + delay, vdd, 0.0)
    return raw


def test_fine_table_joins_measured_codes():
    delays = [200e-12 + 7e-12 * code for code in fits.FINE_CODES]
    table = fits.fine_result(fine_raw(delays), 1.2)["dcdl_fine_s"]
    assert len(table) == 16
    assert table[0] == pytest.approx(0, abs=1e-12)
    assert table[7] == pytest.approx(49e-12, abs=1.5e-12)
    assert table[15] == pytest.approx(105e-12, abs=1.5e-12)


def test_fine_table_that_falls_fails():
    delays = [200e-12 + 7e-12 * code for code in fits.FINE_CODES]
    delays[3] = delays[2] - 5e-12
    with pytest.raises(SimulationError):
        fits.fine_result(fine_raw(delays), 1.2)


def test_check_times_the_segment_from_its_driver():
    time = np.arange(0, 2e-9, 1e-12)
    raw = {"time": time,
           "v(ck)": np.where(time > 0.5e-9, 1.2, 0.0),
           "v(line_out)": np.where(time > 1.3e-9, 1.2, 0.0),
           "v(seg_in)": np.where(time > 0.75e-9, 1.2, 0.0),
           "v(seg_out)": np.where(time > 1.1e-9, 1.2, 0.0)}
    result = fits.check_result(raw, 1.2)
    assert result["check_dcdl_s"] == pytest.approx(800e-12, abs=2e-12)
    assert result["check_dcdl_q_s"] == pytest.approx(350e-12, abs=2e-12)
    del raw["v(seg_in)"]
    with pytest.raises(SimulationError):
        fits.check_result(raw, 1.2)
