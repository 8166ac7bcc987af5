# =============================================================================
# test_measure.py              Lane measurement tests
# =============================================================================

import math

import numpy as np
import pytest

from rx.measure import (
    channel_loss_db,
    compare_bits,
    crossings_s,
    energy_pj_per_bit,
    eye_width_ps,
    ones_fraction,
    sampling_offset_ps,
    words_to_bits,
)
from rx.prbs import prbs7

UI_S = 625e-12


# =============================================================================
# Bits
# =============================================================================

def test_compare_bits_counts_flips():
    sent = prbs7(254)
    received = list(sent)
    for index in (0, 100, 253):
        received[index] ^= 1

    assert compare_bits(sent, received) == (3, 254)
    assert compare_bits(sent, sent) == (0, 254)


def test_compare_bits_keeps_alignment():
    sent = prbs7(254)
    received = sent[1:] + sent[:1]
    errors, bits = compare_bits(sent, received)
    assert bits == 254
    assert errors > 100


def test_compare_bits_accepts_numpy():
    sent = np.array(prbs7(32))
    assert compare_bits(sent, 1 - sent) == (32, 32)


@pytest.mark.parametrize("sent, received", [
    ([0, 1, 1], [0, 1]),
    ([], []),
    ([0, 2, 1], [0, 1, 1]),
    ([0, 1, 1], [0, 1, -1]),
    ([0, 0.5, 1], [0, 1, 1]),
    ([0, 1.0, 1], [0, 1, 1]),
    (["0", "1"], [0, 1]),
    ([0, 1j], [0, 1]),
    ([0, None], [0, 1]),
])
def test_compare_bits_rejects(sent, received):
    with pytest.raises(ValueError):
        compare_bits(sent, received)


def test_words_to_bits_lsb_first():
    bits = words_to_bits([0x0001, 0x8000, 0x00F0])
    assert len(bits) == 48
    assert bits[:16] == [1] + [0] * 15
    assert bits[16:32] == [0] * 15 + [1]
    assert bits[32:48] == [0, 0, 0, 0, 1, 1, 1, 1] + [0] * 8


def test_words_to_bits_round_trip():
    sent = prbs7(160)
    words = [sum(bit << position for position, bit in enumerate(sent[start:start + 16]))
             for start in range(0, 160, 16)]
    assert words_to_bits(words) == sent
    assert words_to_bits([0b0110], width=4) == [0, 1, 1, 0]
    assert words_to_bits([0b0001], width=4) == [1, 0, 0, 0]


@pytest.mark.parametrize("words, width", [
    ([], 16),
    ([0x10000], 16),
    ([-1], 16),
    ([1.0], 16),
    (["3"], 16),
    ([3], 0),
])
def test_words_to_bits_rejects(words, width):
    with pytest.raises(ValueError):
        words_to_bits(words, width)


def test_ones_fraction():
    assert ones_fraction([1, 1, 0, 1]) == 0.75
    assert ones_fraction([0, 0, 0, 1]) == 0.25
    assert ones_fraction(prbs7(127)) == 64 / 127


@pytest.mark.parametrize("bits", [[], [0, 1, 2], [0.0, 1.0]])
def test_ones_fraction_rejects(bits):
    with pytest.raises(ValueError):
        ones_fraction(bits)


# =============================================================================
# Energy
# =============================================================================

# 2 mA triangle and plateau on an uneven grid: 4.5 pC in all
PULSE_TIME_S = np.array([0.0, 1e-9, 1.5e-9, 4e-9, 10e-9])
PULSE_CURRENT_A = np.array([0.0, 2e-3, 2e-3, 0.0, 0.0])


def test_energy_constant_current():
    time_s = np.linspace(0, 20e-9, 7)
    current_a = np.full(time_s.size, 1e-3)
    assert energy_pj_per_bit(time_s, current_a, 1.2, 5e-9, 15e-9, 10) == pytest.approx(1.2)


def test_energy_uneven_grid():
    energy = energy_pj_per_bit(PULSE_TIME_S, PULSE_CURRENT_A, 1.2, 0.0, 10e-9, 3)
    assert energy == pytest.approx(5.4 / 3)


def test_energy_window_edges_interpolated():
    # 1 mA at both edges, 3.625 pC inside
    energy = energy_pj_per_bit(PULSE_TIME_S, PULSE_CURRENT_A, 1.2, 0.5e-9, 2.75e-9, 1)
    assert energy == pytest.approx(4.35)


def test_energy_supply_waveform():
    time_s = np.linspace(0, 10e-9, 11)
    current_a = np.full(time_s.size, 1e-3)
    supply_v = np.linspace(1.0, 1.4, 11)
    assert energy_pj_per_bit(time_s, current_a, supply_v, 0.0, 10e-9, 4) == pytest.approx(3.0)


def test_energy_sign_follows_current():
    # ngspice's own sign (negative when delivering) gives negative energy
    energy = energy_pj_per_bit(PULSE_TIME_S, -PULSE_CURRENT_A, 1.2, 0.0, 10e-9, 3)
    assert energy == pytest.approx(-5.4 / 3)


@pytest.mark.parametrize("t_start_s, t_stop_s, bits", [
    (-1e-9, 5e-9, 1),
    (1e-9, 11e-9, 1),
    (5e-9, 5e-9, 1),
    (6e-9, 5e-9, 1),
    (1e-9, 5e-9, 0),
    (1e-9, 5e-9, -4),
    (1e-9, 5e-9, 2.0),
])
def test_energy_rejects_window_and_bits(t_start_s, t_stop_s, bits):
    with pytest.raises(ValueError):
        energy_pj_per_bit(PULSE_TIME_S, PULSE_CURRENT_A, 1.2, t_start_s, t_stop_s, bits)


def test_energy_rejects_bad_waveforms():
    backwards_s = PULSE_TIME_S[[0, 2, 1, 3, 4]]
    with pytest.raises(ValueError):
        energy_pj_per_bit(backwards_s, PULSE_CURRENT_A, 1.2, 0.0, 4e-9, 1)
    with pytest.raises(ValueError):
        energy_pj_per_bit(PULSE_TIME_S, PULSE_CURRENT_A[:-1], 1.2, 0.0, 4e-9, 1)
    with pytest.raises(ValueError):
        energy_pj_per_bit(PULSE_TIME_S, [0, np.nan, 0, 0, 0], 1.2, 0.0, 4e-9, 1)
    with pytest.raises(ValueError):
        energy_pj_per_bit(PULSE_TIME_S, PULSE_CURRENT_A, [1.2, 1.2], 0.0, 4e-9, 1)
    with pytest.raises(ValueError):
        energy_pj_per_bit([], [], 1.2, 0.0, 4e-9, 1)


# =============================================================================
# Crossings
# =============================================================================

def sine_100mhz():
    time_s = np.linspace(0, 50e-9, 50001)
    return time_s, np.sin(2 * np.pi * 100e6 * time_s)


def test_crossings_of_a_sine():
    time_s, volts = sine_100mhz()
    rises = crossings_s(time_s, volts, 0.0, "rise")
    falls = crossings_s(time_s, volts, 0.0, "fall")

    # the sine starts on zero, so no rise at t = 0
    np.testing.assert_allclose(rises, np.arange(1, 5) * 10e-9, atol=1e-12)
    np.testing.assert_allclose(falls, 5e-9 + np.arange(5) * 10e-9, atol=1e-12)
    np.testing.assert_allclose(crossings_s(time_s, volts, 0.0, "both"), np.sort(np.concatenate((rises, falls))))


def test_crossings_above_zero():
    time_s, volts = sine_100mhz()
    offset_s = math.asin(0.5) / (2 * np.pi * 100e6)
    rises = crossings_s(time_s, volts, 0.5, "rise")
    falls = crossings_s(time_s, volts, 0.5, "fall")

    np.testing.assert_allclose(rises, offset_s + np.arange(5) * 10e-9, atol=1e-12)
    np.testing.assert_allclose(falls, 5e-9 - offset_s + np.arange(5) * 10e-9, atol=1e-12)


def test_crossings_interpolate_and_touch():
    time_s = [0.0, 1.0, 2.0, 3.0, 4.0, 5.0, 6.0]
    volts = [0.0, 4.0, 1.0, 0.5, 1.0, 1.0, 3.0]
    np.testing.assert_allclose(crossings_s(time_s, volts, 1.0, "rise"), [0.25, 4.5])
    np.testing.assert_allclose(crossings_s(time_s, volts, 1.0, "fall"), [2.0])
    assert crossings_s(time_s, volts, 4.0, "both").size == 0
    assert crossings_s(time_s, volts, 5.0, "both").size == 0


def test_crossings_reject():
    with pytest.raises(ValueError):
        crossings_s([0.0, 1.0], [0.0, 1.0], 0.5, "up")
    with pytest.raises(ValueError):
        crossings_s([0.0, 1.0, 2.0], [0.0, 1.0], 0.5, "rise")
    with pytest.raises(ValueError):
        crossings_s([0.0, 2.0, 1.0], [0.0, 1.0, 0.0], 0.5, "rise")
    with pytest.raises(ValueError):
        crossings_s([0.0, 1.0], [0.0, np.inf], 0.5, "rise")
    with pytest.raises(ValueError):
        crossings_s([0.0, 1.0], [0.0, 1.0], np.nan, "rise")


# =============================================================================
# Eye
# =============================================================================

def nrz_waveform(bits, phase_s, early_s, edge_s, high_v=0.2, low_v=-0.2):
    """Linear-edge NRZ whose edges start phase_s into each UI.

    An edge that follows a long run of one value starts early_s earlier, so
    the folded crossings spread by early_s.
    """
    points_s = [0.0]
    points_v = [high_v if bits[0] else low_v]
    for index in range(1, len(bits)):
        if bits[index] == bits[index - 1]:
            continue
        start_s = index * UI_S + phase_s
        if index >= 2 and bits[index - 2] == bits[index - 1]:
            start_s -= early_s
        points_s += [start_s, start_s + edge_s]
        points_v += [points_v[-1], high_v if bits[index] else low_v]
    points_s.append(len(bits) * UI_S + phase_s)
    points_v.append(points_v[-1])

    time_s = np.arange(0, len(bits) * UI_S, 1e-12)
    return time_s, np.interp(time_s, points_s, points_v)


def test_eye_width_and_centre():
    time_s, diff_v = nrz_waveform(prbs7(127), 400e-12, 60e-12, 200e-12)
    width_ps, centre_phase_s = eye_width_ps(time_s, diff_v, UI_S, 2 * UI_S, 126 * UI_S)

    # crossings fold to 440 and 500 ps, so the centre wraps past one UI
    assert width_ps == pytest.approx(565, abs=1)
    assert centre_phase_s == pytest.approx(157.5e-12, abs=1e-12)


def test_eye_width_threshold():
    time_s, diff_v = nrz_waveform(prbs7(127), 100e-12, 0.0, 200e-12)
    width_ps, centre_phase_s = eye_width_ps(time_s, diff_v, UI_S, UI_S, 126 * UI_S, threshold_v=0.1)

    # rises cross at 250 ps and falls at 150 ps
    assert width_ps == pytest.approx(525, abs=1)
    assert centre_phase_s == pytest.approx(512.5e-12, abs=1e-12)


def test_eye_width_ignores_crossings_outside_window():
    time_s, diff_v = nrz_waveform(prbs7(127), 400e-12, 0.0, 200e-12)
    glitch = (time_s > 10e-12) & (time_s < 20e-12)
    diff_v = np.where(glitch, -diff_v, diff_v)
    width_ps, _ = eye_width_ps(time_s, diff_v, UI_S, 2 * UI_S, 126 * UI_S)
    assert width_ps == pytest.approx(625, abs=1)


def test_eye_width_rejects():
    time_s, diff_v = nrz_waveform(prbs7(127), 400e-12, 0.0, 200e-12)

    # bits 7 to 11 are all 0, so this window holds one crossing
    run_start = prbs7(127).index(1, 1) * UI_S
    with pytest.raises(ValueError):
        eye_width_ps(time_s, diff_v, UI_S, run_start + UI_S, run_start + 4 * UI_S)
    with pytest.raises(ValueError):
        eye_width_ps(time_s, np.full(time_s.size, 0.2), UI_S, UI_S, 100 * UI_S)
    with pytest.raises(ValueError):
        eye_width_ps(time_s, diff_v, 0.0, UI_S, 100 * UI_S)
    with pytest.raises(ValueError):
        eye_width_ps(time_s, diff_v, UI_S, UI_S, 200 * UI_S)
    with pytest.raises(ValueError):
        eye_width_ps(time_s, diff_v[:-1], UI_S, UI_S, 100 * UI_S)


# =============================================================================
# Sampling offset
# =============================================================================

CENTRE_S = 157.5e-12


def test_sampling_offset_signs():
    samples_s = [CENTRE_S + 3 * UI_S + 10e-12, CENTRE_S + 5 * UI_S - 20e-12, CENTRE_S + 400e-12]
    offsets_ps, worst_ps = sampling_offset_ps(samples_s, CENTRE_S, UI_S)

    np.testing.assert_allclose(offsets_ps, [10.0, -20.0, -225.0], atol=1e-6)
    assert worst_ps == pytest.approx(-225.0)


@pytest.mark.parametrize("early_ps, late_ps, worst_ps", [
    (-20.0, 10.0, -20.0),
    (-20.0, 30.0, 30.0),
])
def test_sampling_offset_worst_in_both_orders(early_ps, late_ps, worst_ps):
    samples_s = [CENTRE_S + 7 * UI_S + early_ps * 1e-12, CENTRE_S + 9 * UI_S + late_ps * 1e-12]
    _, forward_ps = sampling_offset_ps(samples_s, CENTRE_S, UI_S)
    _, backward_ps = sampling_offset_ps(samples_s[::-1], CENTRE_S, UI_S)
    assert forward_ps == pytest.approx(worst_ps)
    assert backward_ps == pytest.approx(worst_ps)


def test_sampling_offset_rejects():
    with pytest.raises(ValueError):
        sampling_offset_ps([], CENTRE_S, UI_S)
    with pytest.raises(ValueError):
        sampling_offset_ps([1e-9, np.nan], CENTRE_S, UI_S)
    with pytest.raises(ValueError):
        sampling_offset_ps([1e-9], CENTRE_S, 0.0)
    with pytest.raises(ValueError):
        sampling_offset_ps([1e-9], np.nan, UI_S)


# =============================================================================
# Channel loss
# =============================================================================

def test_channel_loss_known_points():
    freq_hz = np.array([0.4e9, 0.8e9, 1.2e9])
    loss_db = np.array([2.0, 4.0, 6.0])
    s21 = 10 ** (-loss_db / 20) * np.exp(-1j * 2 * np.pi * freq_hz * 300e-12)

    assert channel_loss_db(freq_hz, s21, 0.8e9) == pytest.approx(4.0)
    assert channel_loss_db(freq_hz, s21, 1.0e9) == pytest.approx(5.0)
    assert channel_loss_db(freq_hz, s21, 0.4e9) == pytest.approx(2.0)


def test_channel_gain_is_negative_loss():
    assert channel_loss_db([1e9, 2e9], [2.0, 2.0], 1.5e9) == pytest.approx(-20 * math.log10(2))


@pytest.mark.parametrize("freq_hz, s21, at_hz", [
    ([0.4e9, 1.2e9], [0.8, 0.5], 0.3e9),
    ([0.4e9, 1.2e9], [0.8, 0.5], 1.3e9),
    ([0.4e9, 1.2e9], [0.8], 0.8e9),
    ([1.2e9, 0.4e9], [0.5, 0.8], 0.8e9),
    ([0.4e9, 0.4e9], [0.8, 0.5], 0.4e9),
    ([0.4e9, 1.2e9], [0.8, 0.0], 0.8e9),
    ([0.4e9, 1.2e9], [0.8, np.nan], 0.8e9),
    ([0.8e9], [0.5], 0.8e9),
])
def test_channel_loss_rejects(freq_hz, s21, at_hz):
    with pytest.raises(ValueError):
        channel_loss_db(freq_hz, s21, at_hz)
