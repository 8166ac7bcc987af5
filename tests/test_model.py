# =============================================================================
# test_model.py                Eye equations, drift and lane model
# =============================================================================

import math
from pathlib import Path

import numpy as np
import pytest

from rx import channel, fits, model
from rx.prbs import prbs7
from rx.spice import Corner

UI_PS = 625
TAU_PS = 62.5


def single_pole_pulse(tau_ps=TAU_PS, lead_ui=1, tail_ui=12):
    """A one-UI unit pulse through a single pole, on a 1 ps grid, starting after lead_ui."""
    time = np.arange(-lead_ui * UI_PS, tail_ui * UI_PS, 1.0)
    rising = 1 - np.exp(-np.clip(time, 0, None) / tau_ps)
    decaying = (1 - math.exp(-UI_PS / tau_ps)) * np.exp(-np.clip(time - UI_PS, 0, None) / tau_ps)
    return np.where(time < 0, 0.0, np.where(time < UI_PS, rising, decaying))


def rectangle(lead_ui=1, tail_ui=4):
    time = np.arange(-lead_ui * UI_PS, tail_ui * UI_PS, 1.0)
    return ((time >= 0) & (time < UI_PS)).astype(float)


# -----------------------------------------------------------------------------
# Peak distortion
# -----------------------------------------------------------------------------

def test_single_pole_eye_at_quarter_threshold():
    # The eye opens once the tail of a zero falls under the threshold (tau ln 4)
    # and closes when the next bit's rise passes it (UI + tau ln 4/3).
    width, centre = model.peak_distortion_eye(single_pole_pulse(), UI_PS, 0.25)
    left = TAU_PS * math.log(4)
    right = UI_PS + TAU_PS * math.log(4 / 3)
    assert width * 1e12 == pytest.approx(right - left, abs=2)
    assert centre * 1e12 == pytest.approx(UI_PS + 0.5 * (left + right), abs=2)


def test_single_pole_eye_is_symmetric_at_half():
    width, _ = model.peak_distortion_eye(single_pole_pulse(), UI_PS, 0.5)
    assert width * 1e12 == pytest.approx(UI_PS, abs=2)


def test_slower_pole_closes_the_eye():
    fast, _ = model.peak_distortion_eye(single_pole_pulse(TAU_PS), UI_PS, 0.25)
    slow, _ = model.peak_distortion_eye(single_pole_pulse(2 * TAU_PS), UI_PS, 0.25)
    assert (fast - slow) * 1e12 == pytest.approx(TAU_PS * math.log(3), abs=2)


def test_eye_closed_above_the_pulse():
    width, centre = model.peak_distortion_eye(single_pole_pulse(), UI_PS, 1.2)
    assert width == 0 and math.isnan(centre)


def test_inner_levels_follow_cursor_signs():
    # one negative post-cursor of 0.2 lowers the one level and raises the zero level
    h = np.zeros(5 * UI_PS)
    h[UI_PS:2 * UI_PS] = 1.0
    h[2 * UI_PS:3 * UI_PS] = -0.2
    indices, upper, lower = model.peak_distortion(h, UI_PS, 0.0)
    row = int(np.flatnonzero(indices == UI_PS + UI_PS // 2)[0])
    mean = 0.5 - 0.1
    assert upper[row] == pytest.approx(mean + 0.5 - 0.1)
    assert lower[row] == pytest.approx(mean - 0.5 + 0.1)


def test_cursors_pick_whole_ui_offsets():
    h = np.arange(10.0)
    main, others = model.cursors(h, 3, 4)
    assert main == 4
    assert sorted(others) == [1, 7]


# -----------------------------------------------------------------------------
# Statistical eye
# -----------------------------------------------------------------------------

def test_jitter_alone_takes_seven_sigma_each_side():
    # A clean rectangle has no ISI, so only 2 ps rms jitter closes its edges,
    # by 7.03 sigma each side at 1e-12.
    width, centre, _, _ = model.statistical_eye(rectangle(), UI_PS, 0.5, 0.01, 0.0, sigma_j_s=2e-12)
    assert width * 1e12 == pytest.approx(UI_PS - 2 * 7.03 * 2, abs=2)
    assert centre * 1e12 == pytest.approx(1.5 * UI_PS, abs=2)


def test_noise_closes_the_statistical_eye():
    # Q(0.5 / 0.06) is 4e-17 and Q(0.4 / 0.06) is 1.3e-11
    open_width, _, _, _ = model.statistical_eye(rectangle(), UI_PS, 0.5, 0.06, 0.0)
    offset_width, _, _, _ = model.statistical_eye(rectangle(), UI_PS, 0.5, 0.06, 0.1)
    assert open_width > 500e-12
    assert offset_width == 0


def test_isi_distribution_of_two_cursors():
    levels, pmf = model.isi_distribution(np.array([0.01, 0.002]), bin_v=0.001)
    assert pmf.sum() == pytest.approx(1.0)
    assert set(np.round(levels[pmf > 0], 6)) == {-0.012, -0.008, 0.008, 0.012}


def test_aperture_average_of_a_step():
    step = np.concatenate([np.zeros(100), np.ones(100)])
    averaged = model.aperture_average(step, 20e-12)
    assert averaged[100] == pytest.approx(0.5, abs=0.06)
    assert averaged[89] == pytest.approx(0) and averaged[111] == pytest.approx(1)


def test_single_pole_reaches_63_percent_at_tau():
    response = model.single_pole(np.ones(1000), 1 / (2 * math.pi * 100e-12))
    assert response[0] == pytest.approx(1.0)
    rising = model.single_pole(np.concatenate([np.zeros(10), np.ones(1000)]), 1 / (2 * math.pi * 100e-12))
    assert rising[110] == pytest.approx(1 - math.exp(-1), abs=0.01)


# -----------------------------------------------------------------------------
# Drift
# -----------------------------------------------------------------------------

def test_drift_fit_recovers_both_coefficients():
    alpha_v, alpha_t = -0.5, 2e-3
    nominal = 100e-12
    low = nominal * (1 + alpha_v * (fits.LOW_V - fits.NOMINAL_V))
    hot = nominal * (1 + alpha_t * (fits.HOT_T - fits.NOMINAL_T))
    fitted_v, fitted_t = fits.drift(nominal, low, hot)
    assert fitted_v == pytest.approx(alpha_v)
    assert fitted_t == pytest.approx(alpha_t)

    # swapped conditions give other coefficients
    swapped_v, swapped_t = fits.drift(nominal, hot, low)
    assert swapped_v != pytest.approx(alpha_v)
    assert swapped_t != pytest.approx(alpha_t)


def corner(name, vdd, temp):
    return Corner(name, vdd, temp, 0.6, 1.6, Path("header"), Path("netlist"), Path("run"))


def test_drift_points_move_to_the_corner():
    assert [(c.vdd, c.temp) for c in fits.conditions(corner("tt", 1.2, 27.0))] == \
        [(1.2, 27.0), (1.14, 27.0), (1.2, 105.0)]
    assert [(c.vdd, c.temp) for c in fits.conditions(corner("ss", 1.14, 105.0))][1:] == [(1.14, 27.0), (1.14, 105.0)]
    assert [(c.vdd, c.temp) for c in fits.conditions(corner("ff", 1.26, -40.0))][1:] == [(1.26, 27.0), (1.26, -40.0)]


def test_drift_is_exact_at_a_corner_point():
    points = fits.conditions(corner("ff", 1.26, -40.0))[1:]
    nominal = np.array([100e-12, 300e-12])
    supply = nominal * (1 + np.array([-1.0, -2.0]) * 0.06)
    cold = nominal * (1 - 0.09 - 0.02)
    alpha_v, alpha_t = fits.drift(nominal, supply, cold, points)
    assert alpha_v == pytest.approx([-1.0, -2.0])
    drift = model.Drift(nominal, alpha_v, alpha_t)
    assert drift.at(1.26, -40.0) == pytest.approx(cold)
    assert drift.at(1.26, 27.0) == pytest.approx(supply)

    # the same delays read against the default points give other coefficients
    other_v, _ = fits.drift(nominal, supply, cold)
    assert other_v != pytest.approx(alpha_v)
    with pytest.raises(fits.SimulationError):
        fits.drift(nominal, supply, cold, [points[0], points[0]])


def test_drift_applies_both_terms():
    drift = model.Drift(np.array([100e-12, 200e-12]), np.array([-0.5, -0.5]), np.array([2e-3, 2e-3]))
    assert drift.at(1.14, 105.0) == pytest.approx([100e-12 * (1 + 0.03 + 0.156), 200e-12 * (1 + 0.03 + 0.156)])
    assert drift.at(fits.NOMINAL_V, fits.NOMINAL_T) == pytest.approx([100e-12, 200e-12])


def test_drift_rejects_a_zero_delay():
    with pytest.raises(fits.SimulationError):
        fits.drift([0.0], [1e-12], [1e-12])


def test_line_adds_fine_to_coarse_with_the_cell_drift():
    coarse = model.Drift(np.array([100e-12, 200e-12]), np.array([0.0, -1.0]), np.array([0.0, 0.0]))
    line = model.Line(coarse, np.arange(16) * 5e-12)
    assert line.delay(16 + 3, fits.NOMINAL_V, fits.NOMINAL_T) == pytest.approx(215e-12)
    assert line.delay(16 + 3, fits.NOMINAL_V - 0.1, fits.NOMINAL_T) == pytest.approx(215e-12 * 1.1)
    with pytest.raises(ValueError):
        line.delay(32, fits.NOMINAL_V, fits.NOMINAL_T)


# -----------------------------------------------------------------------------
# Lane at the typical corner
# -----------------------------------------------------------------------------

FIT_TT = Path(__file__).parent / "cases" / "model_fit_tt.json"


@pytest.fixture(scope="module")
def plant(tmp_path_factory):
    network = channel.ac_network(0, model.SWEEP_STOP_HZ, model.SWEEP_POINTS, folder=tmp_path_factory.mktemp("ac"))
    return model.plant_from_file(FIT_TT, network=network)


def first_change(votes):
    changes = [index for index in range(1, len(votes)) if votes[index] != votes[index - 1]]
    assert len(changes) == 1, votes
    return changes[0]


def test_pd1_reads_high_after_the_rising_crossing(plant):
    votes = [plant.pd1_vote(model.Codes(dcdl=code, dcdl_q=8), 1.2, 27) for code in range(0, 120)]
    change = first_change(votes[20:90]) + 20
    assert votes[change - 1] == 0 and votes[change] == 1


def test_pd2_reads_high_while_the_segments_are_short(plant):
    votes = [plant.pd2_vote(model.Codes(dcdl_q=code), 1.2, 27) for code in range(0, 64)]
    change = first_change(votes)
    assert votes[0] == 1 and votes[-1] == 0
    lock = 2 * plant.ui_s + plant.pd2_instant.at(1.2, 27)
    four = [sum(plant.segment_delays([code] * 4, 1.2, 27)) for code in (change - 1, change)]
    assert four[0] < lock < four[1]


def test_split_moves_both_taps_one_way(plant):
    centred = plant.sampling_instants(model.Codes(dcdl=60, dcdl_q=8), 1.2, 27)
    split = plant.sampling_instants(model.Codes(dcdl=60, dcdl_q=8, split=2), 1.2, 27)
    moved = [b - a for a, b in zip(centred, split)]
    assert 4e-12 < moved[0] < 20e-12
    assert moved[1] == pytest.approx(moved[0], abs=3e-12)


def test_low_supply_makes_the_strobe_path_late(plant):
    codes = model.Codes(dcdl=60, dcdl_q=8)
    nominal = plant.sampling_instants(codes, 1.2, 27)[0]
    low = plant.sampling_instants(codes, 1.14, 27)[0]
    assert 50e-12 < low - nominal < 400e-12


def test_skew_moves_one_dq_only(plant):
    codes = model.Codes(dcdl=60, dcdl_q=8)
    base = plant.strobe_delays(codes, 1.2, 27)
    plant.faults[3] = model.DqFault(skew_s=40e-12)
    try:
        moved = plant.strobe_delays(codes, 1.2, 27)
    finally:
        plant.faults[3] = model.DqFault()
    assert plant.wrap(base[3][0] - moved[3][0]) == pytest.approx(40e-12)
    assert moved[0] == base[0]


def test_calibration_flips_inside_trim_reach_only(plant):
    plant.faults[1] = model.DqFault(offset_even_v=0.02)
    plant.faults[2] = model.DqFault(offset_even_v=0.5)
    try:
        reads = [plant.slicer_decision(1, "even", code) for code in range(-32, 32)]
        beyond = [plant.slicer_decision(2, "even", code) for code in range(-32, 32)]
    finally:
        plant.faults[1] = plant.faults[2] = model.DqFault()
    change = first_change(reads)
    assert reads[0] == 1 and reads[-1] == 0
    assert (change - 32) * plant.trim_step_v == pytest.approx(-0.02, abs=plant.trim_step_v)
    assert set(beyond) == {0}


def test_prbs_is_clean_at_the_eye_centre_and_not_at_its_edge(plant):
    bits = prbs7(254)
    centre, width = plant.eye(26)
    codes = model.Codes(dcdl=60, dcdl_q=8, vref=26)
    even, _ = plant.strobe_delays(codes, 1.2, 27)[0]
    assert sum(a != b for a, b in zip(bits, plant.decide(bits, 0, "even", codes, 1.2, 27))) == 0

    # moving the sampling instant by half a UI puts it on the bit boundary
    plant.faults[0] = model.DqFault(skew_s=even + plant.ui_s / 2)
    try:
        decided = plant.decide(bits, 0, "even", codes, 1.2, 27)
    finally:
        plant.faults[0] = model.DqFault()
    assert sum(a != b for a, b in zip(bits, decided)) > 10
    assert 400e-12 < width < plant.ui_s


def test_lock_sits_on_both_pd_transitions(plant):
    codes = plant.lock(n1=2)
    assert plant.pd1_vote(codes, 1.2, 27) == 1
    assert plant.pd1_vote(model.Codes(dcdl=codes.dcdl - 1), 1.2, 27) == 0
    assert plant.pd2_vote(codes, 1.2, 27) == 0
    assert plant.pd2_vote(model.Codes(dcdl_q=codes.dcdl_q - 1), 1.2, 27) == 1


def test_segments_take_their_places_in_stage_two(plant):
    # a fit without the path deck's terms reads the table alone
    plain = [plant.segment.delay(code, 1.2, 27) for code in (21, 21, 21, 21)]
    if "tap_clkbuf_s" not in plant.fit.values:
        assert plant.segment_delays([21, 21, 21, 21], 1.2, 27) == pytest.approx(plain, abs=1e-15)

    placed = model.Plant.__new__(model.Plant)
    placed.segment, placed.clkbuf = plant.segment, plant.clkbuf
    placed.tap_clkbuf = plant.clkbuf
    placed.first_segment_s, placed.last_segment_s = -12e-12, 15e-12
    placed.drive_fine_s = np.array([np.arange(16) * 2e-12, np.arange(16) * 1e-12])
    placed.tap_clkbuf_fine_s = np.arange(16) * 3e-12
    a, b, c, d = placed.segment_delays([21, 40, 24, 56], 1.2, 27)
    assert a == pytest.approx(plant.segment.delay(21, 1.2, 27) - 12e-12)
    assert b == pytest.approx(plant.segment.delay(40, 1.2, 27) + 5e-12)
    assert c == pytest.approx(plant.segment.delay(24, 1.2, 27) + 8e-12)
    assert d == pytest.approx(plant.segment.delay(56, 1.2, 27) + 8e-12 + 15e-12)

    # a segment at coarse 0 takes the other drive table
    _, b, _, _ = placed.segment_delays([21, 9, 24, 56], 1.2, 27)
    assert b == pytest.approx(plant.segment.delay(9, 1.2, 27) + 10e-12)
    assert placed.tap_clock_s(24, 1.2, 27) == pytest.approx(plant.clkbuf.at(1.2, 27) + 24e-12)
    assert placed.tap_clock_s(9, 1.2, 27) - placed.tap_clock_s(5, 1.2, 27) == pytest.approx(12e-12)


def test_instants_use_the_tap_clock_of_their_own_segment(plant):
    even, odd = plant.tap_instants(60, [9, 40, 24, 56], 1.2, 27)
    edge = plant.dqs_edge_s(model.Codes(dcdl=60), 1.2, 27)
    a, b, c, _ = plant.segment_delays([9, 40, 24, 56], 1.2, 27)
    slicer = plant.instant.at(1.2, 27)
    assert even == pytest.approx(edge + a + plant.tap_clock_s(9, 1.2, 27) + slicer)
    assert odd == pytest.approx(edge + a + b + c + plant.tap_clock_s(24, 1.2, 27) + slicer)
    assert odd - even > 600e-12


def test_segment_line_takes_its_own_fine_table_at_coarse_0():
    drift = model.Drift(nominal_s=np.array([200e-12, 300e-12, 400e-12, 500e-12]),
                        alpha_v=np.zeros(4), alpha_t=np.zeros(4))
    fine = np.linspace(0, 90e-12, 16)
    first = np.linspace(0, 84e-12, 16)
    line = model.Line(drift, fine, first)
    assert line.delay(15, model.NOMINAL_V, model.NOMINAL_T) == pytest.approx(284e-12)
    assert line.delay(31, model.NOMINAL_V, model.NOMINAL_T) == pytest.approx(390e-12)
    assert model.Line(drift, fine).delay(15, model.NOMINAL_V, model.NOMINAL_T) == pytest.approx(290e-12)
