# =============================================================================
# measure.py                   Lane figures from bits and waveforms
# =============================================================================

import math

import numpy as np


# =============================================================================
# Input checks
# =============================================================================

def _check_bits(bits, name):
    values = list(bits)
    if not values:
        raise ValueError(f"{name} is empty")
    for index, value in enumerate(values):
        if not isinstance(value, (int, np.integer, np.bool_)) or value not in (0, 1):
            raise ValueError(f"{name}[{index}] is {value!r}, not 0 or 1")
    return [int(value) for value in values]


def _check_waveform(time_s, values, name):
    time_s = np.asarray(time_s, dtype=float)
    values = np.asarray(values, dtype=float)
    if time_s.ndim != 1 or time_s.size < 2:
        raise ValueError("time needs at least two points")
    if values.shape != time_s.shape:
        raise ValueError(f"{name} has {values.size} points against {time_s.size} times")
    if not (np.all(np.isfinite(time_s)) and np.all(np.isfinite(values))):
        raise ValueError(f"time or {name} holds a value that is not finite")
    if np.any(np.diff(time_s) < 0):
        raise ValueError("time is not monotonic")
    return time_s, values


def _check_window(time_s, t_start_s, t_stop_s):
    if not t_start_s < t_stop_s:
        raise ValueError(f"window start {t_start_s} s is not before its stop {t_stop_s} s")
    if t_start_s < time_s[0] or t_stop_s > time_s[-1]:
        raise ValueError(
            f"window {t_start_s} to {t_stop_s} s lies outside the data "
            f"({time_s[0]} to {time_s[-1]} s)"
        )


def _check_positive(value, name):
    if not (math.isfinite(value) and value > 0):
        raise ValueError(f"{name} must be positive, got {value!r}")


# =============================================================================
# Bits
# =============================================================================

def compare_bits(sent, received):
    """Return (errors, bits) comparing two equal-length bit lists as aligned."""
    sent = _check_bits(sent, "sent")
    received = _check_bits(received, "received")
    if len(sent) != len(received):
        raise ValueError(f"{len(sent)} bits sent against {len(received)} received")

    errors = sum(a != b for a, b in zip(sent, received))
    return errors, len(sent)


def words_to_bits(words, width=16):
    """Unpack words into bits in time order, with bit 0 of each word first."""
    if isinstance(width, bool) or not isinstance(width, int) or width < 1:
        raise ValueError(f"word width must be a positive integer, got {width!r}")
    words = list(words)
    if not words:
        raise ValueError("no words")

    bits = []
    for index, word in enumerate(words):
        if isinstance(word, bool) or not isinstance(word, (int, np.integer)):
            raise ValueError(f"word {index} is {word!r}, not an integer")
        if not 0 <= word < (1 << width):
            raise ValueError(f"word {index} ({word}) does not fit in {width} bits")
        bits.extend((int(word) >> bit) & 1 for bit in range(width))
    return bits


def ones_fraction(bits):
    bits = _check_bits(bits, "bits")
    return sum(bits) / len(bits)


# =============================================================================
# Energy
# =============================================================================

def energy_pj_per_bit(time_s, supply_current_a, supply_v, t_start_s, t_stop_s, bits):
    """Energy drawn from one supply over a window, in pJ per bit.

    supply_current_a is the current that the supply delivers, positive when
    it delivers power. ngspice reports the branch current of a voltage
    source as negative when the source delivers, so the caller must negate
    i(vdd) before passing it. supply_v is a scalar or a waveform on the same
    time grid. The power is integrated by the trapezoid rule on the
    simulator's own nonuniform grid, with the window edges interpolated.
    """
    time_s, current_a = _check_waveform(time_s, supply_current_a, "supply current")
    voltage_v = np.broadcast_to(np.asarray(supply_v, dtype=float), time_s.shape)
    if not np.all(np.isfinite(voltage_v)):
        raise ValueError("supply voltage holds a value that is not finite")
    _check_window(time_s, t_start_s, t_stop_s)
    if isinstance(bits, bool) or not isinstance(bits, (int, np.integer)) or bits <= 0:
        raise ValueError(f"bit count must be a positive integer, got {bits!r}")

    power_w = voltage_v * current_a
    inside = (time_s > t_start_s) & (time_s < t_stop_s)
    window_time_s = np.concatenate(([t_start_s], time_s[inside], [t_stop_s]))
    window_power_w = np.concatenate((
        [np.interp(t_start_s, time_s, power_w)],
        power_w[inside],
        [np.interp(t_stop_s, time_s, power_w)],
    ))

    energy_j = np.sum(0.5 * (window_power_w[1:] + window_power_w[:-1]) * np.diff(window_time_s))
    return float(energy_j / bits * 1e12)


# =============================================================================
# Crossings and eye
# =============================================================================

def crossings_s(time_s, volts, threshold_v, direction):
    """Times at which a waveform crosses threshold_v, linearly interpolated.

    direction is "rise", "fall" or "both". A waveform that only touches the
    threshold does not cross it. A run of samples lying exactly on the
    threshold counts as one crossing at the middle of the run.
    """
    if direction not in ("rise", "fall", "both"):
        raise ValueError(f"direction must be rise, fall or both, got {direction!r}")
    time_s, volts = _check_waveform(time_s, volts, "voltage")
    if not math.isfinite(threshold_v):
        raise ValueError(f"threshold {threshold_v!r} is not finite")

    # sides of the threshold, samples on it dropped
    offset_v = volts - threshold_v
    off_index = np.flatnonzero(offset_v != 0)
    if off_index.size < 2:
        return np.array([])
    side = np.sign(offset_v[off_index])
    change = np.flatnonzero(side[1:] != side[:-1])
    before = off_index[change]
    after = off_index[change + 1]

    # interpolate, or take the middle of the samples on the threshold
    times = np.empty(before.size)
    adjacent = after == before + 1
    b, a = before[adjacent], after[adjacent]
    times[adjacent] = time_s[b] - offset_v[b] * (time_s[a] - time_s[b]) / (offset_v[a] - offset_v[b])
    b, a = before[~adjacent], after[~adjacent]
    times[~adjacent] = 0.5 * (time_s[b + 1] + time_s[a - 1])

    rising = side[change + 1] > 0
    if direction == "rise":
        return times[rising]
    if direction == "fall":
        return times[~rising]
    return times


def eye_width_ps(time_s, diff_v, ui_s, t_start_s, t_stop_s, threshold_v=0.0):
    """Horizontal eye opening at threshold_v, as (width_ps, centre_phase_s).

    Every crossing in the window is folded modulo ui_s, and the eye is the
    largest circular gap between the folded phases. centre_phase_s is the
    middle of that gap, in seconds from t = 0 modulo one UI.
    """
    _check_positive(ui_s, "UI")
    time_s, diff_v = _check_waveform(time_s, diff_v, "voltage")
    _check_window(time_s, t_start_s, t_stop_s)

    times = crossings_s(time_s, diff_v, threshold_v, "both")
    times = times[(times >= t_start_s) & (times <= t_stop_s)]
    if times.size < 2:
        raise ValueError(f"{times.size} crossings in the window, at least two are needed")

    phases_s = np.sort(np.mod(times, ui_s))
    gaps_s = np.diff(np.append(phases_s, phases_s[0] + ui_s))
    widest = int(np.argmax(gaps_s))
    centre_phase_s = float(np.mod(phases_s[widest] + gaps_s[widest] / 2, ui_s))
    return float(gaps_s[widest] * 1e12), centre_phase_s


def sampling_offset_ps(sample_times_s, centre_phase_s, ui_s):
    """Signed distance of each sampling instant from the nearest eye centre.

    The eye centres are centre_phase_s + k * ui_s. Offsets are in ps and
    positive when the sample is late. Returns (offsets_ps, worst_ps), where
    the worst is the offset of largest magnitude with its sign kept.
    """
    _check_positive(ui_s, "UI")
    if not math.isfinite(centre_phase_s):
        raise ValueError(f"eye centre {centre_phase_s!r} is not finite")
    times = np.asarray(sample_times_s, dtype=float)
    if times.ndim != 1 or times.size == 0:
        raise ValueError("no sampling instants")
    if not np.all(np.isfinite(times)):
        raise ValueError("a sampling instant is not finite")

    offsets_s = np.mod(times - centre_phase_s + ui_s / 2, ui_s) - ui_s / 2
    offsets_ps = [float(offset * 1e12) for offset in offsets_s]
    worst_ps = offsets_ps[int(np.argmax(np.abs(offsets_s)))]
    return offsets_ps, worst_ps


# =============================================================================
# Channel
# =============================================================================

def channel_loss_db(freq_hz, s21, at_hz):
    """Insertion loss -20 log10 |S21| at at_hz, positive for a lossy channel.

    The loss in dB is interpolated linearly in frequency between points.
    """
    freq_hz = np.asarray(freq_hz, dtype=float)
    s21 = np.asarray(s21, dtype=complex)
    if freq_hz.ndim != 1 or freq_hz.size < 2:
        raise ValueError("frequency needs at least two points")
    if s21.shape != freq_hz.shape:
        raise ValueError(f"S21 has {s21.size} points against {freq_hz.size} frequencies")
    if not (np.all(np.isfinite(freq_hz)) and np.all(np.isfinite(s21))):
        raise ValueError("frequency or S21 holds a value that is not finite")
    if np.any(np.diff(freq_hz) <= 0):
        raise ValueError("frequency is not strictly increasing")
    if not (math.isfinite(at_hz) and freq_hz[0] <= at_hz <= freq_hz[-1]):
        raise ValueError(f"{at_hz} Hz lies outside the data ({freq_hz[0]} to {freq_hz[-1]} Hz)")
    magnitude = np.abs(s21)
    if np.any(magnitude == 0):
        raise ValueError("S21 is zero at some frequency")

    loss_db = -20 * np.log10(magnitude)
    return float(np.interp(at_hz, freq_hz, loss_db))
