# =============================================================================
# model.py                     Read lane model from fitted block figures
# =============================================================================

import argparse
import math
import os
import sys
from dataclasses import dataclass, field
from functools import lru_cache
from pathlib import Path

import numpy as np
from scipy.signal import lfilter
from scipy.special import erfc

from rx import channel, deck
from rx.fits import NOMINAL_T, NOMINAL_V, Fit, fit_corner
from rx.spice import SimulationError, corner_from_environment

STEP_S         = 1e-12
DRIVER_OHM     = 40.0
DRIVER_F       = 200e-15
PAD_F          = 200e-15
EDGE_S         = 150e-12
SWEEP_STOP_HZ  = 40e9
SWEEP_POINTS   = 4001
CURSOR_FLOOR_V = 1e-5
SIGMA_J_S      = 2e-12
TARGET_BER     = 1e-12
VOLT_BIN_V     = 0.25e-3
DQ_COUNT       = 8
TRIM_LIMIT     = (1 << (deck.TRIM_BITS - 1)) - 1


# -----------------------------------------------------------------------------
# Pulse response
# -----------------------------------------------------------------------------

@lru_cache(maxsize=4)
def channel_network(folder=None, board=None):
    return channel.ac_network(0, SWEEP_STOP_HZ, SWEEP_POINTS, folder=folder, board=board)


def pad_pulse(network, ui_s, vddq, termination_ohm, span_uis=24, launch_s=0.0):
    """h_pad(t) for one bit of VDDQ from driver through channel into the pad, launched at launch_s."""
    time_s, volts = channel.pulse_response(network, width_s=ui_s, edge_s=EDGE_S, amplitude_v=vddq,
                                           start_s=launch_s, step_s=STEP_S, source_ohm=DRIVER_OHM,
                                           source_f=DRIVER_F, load_ohm=termination_ohm, load_f=PAD_F)
    keep = int(round(span_uis * ui_s / STEP_S))
    return volts[:keep]


def single_pole(x, pole_hz, step_s=STEP_S):
    decay = math.exp(-2 * math.pi * pole_hz * step_s)
    filtered, _ = lfilter([1 - decay], [1, -decay], x, zi=[decay * x[0]])
    return filtered


def aperture_average(x, aperture_s, step_s=STEP_S):
    """Mean of x over aperture_s centred on each sample."""
    width = max(1, int(round(aperture_s / step_s)))
    return np.convolve(x, np.ones(width) / width, mode="same")


def preamp_pulse(h_pad, gain, pole_hz, aperture_s):
    """h_pre as the slicer sees it: A h_pad through the pole, averaged over w_a."""
    return aperture_average(gain * single_pole(h_pad, pole_hz), aperture_s)


# -----------------------------------------------------------------------------
# Eyes
# -----------------------------------------------------------------------------

def cursors(h, samples_per_ui, index):
    """c_k = h(t + k UI) for every k with t at sample index: (main, others)."""
    before = np.arange(index - samples_per_ui, -1, -samples_per_ui)
    after = np.arange(index + samples_per_ui, len(h), samples_per_ui)
    return h[index], h[np.concatenate([before, after])]


def phases(h, samples_per_ui):
    """Sample indices from 1.5 UI before the pulse peak to 1.5 UI after it."""
    peak = int(np.argmax(h))
    reach = 3 * samples_per_ui // 2
    return np.arange(max(0, peak - reach), min(len(h), peak + reach))


def peak_distortion(h, samples_per_ui, threshold_v):
    """Inner eye levels over phase for a bipolar view of unipolar bits.

    With c_k = h_k / 2 about the mean level m = sum c_k, the inner levels are
    m + c_0 - sum |c_k| (a one) and m - c_0 + sum |c_k| (a zero), k != 0.
    Returns (phases as sample indices, upper, lower) around the pulse peak.
    """
    indices = phases(h, samples_per_ui)
    upper, lower = np.empty(len(indices)), np.empty(len(indices))
    for row, index in enumerate(indices):
        main, others = cursors(h, samples_per_ui, index)
        half_main, half_others = main / 2, others / 2
        mean = half_main + half_others.sum()
        spread = np.abs(half_others).sum()
        upper[row] = mean + half_main - spread - threshold_v
        lower[row] = mean - half_main + spread - threshold_v
    return indices, upper, lower


def open_run(indices, open_mask):
    """Longest run of open phases as (first, last) sample indices, or None."""
    best, start = None, None
    for position, is_open in enumerate(list(open_mask) + [False]):
        if is_open and start is None:
            start = position
        elif not is_open and start is not None:
            if best is None or position - start > best[1] - best[0] + 1:
                best = (start, position - 1)
            start = None
    if best is None:
        return None
    return indices[best[0]], indices[best[1]]


def peak_distortion_eye(h, samples_per_ui, threshold_v, step_s=STEP_S):
    """(width_s, centre_s) of the peak-distortion eye at threshold_v."""
    indices, upper, lower = peak_distortion(h, samples_per_ui, threshold_v)
    run = open_run(indices, (upper > 0) & (lower < 0))
    if run is None:
        return 0.0, float("nan")
    first, last = run
    return (last - first + 1) * step_s, 0.5 * (first + last) * step_s


def isi_distribution(others, bin_v=VOLT_BIN_V):
    """PMF of sum +-c_k over equiprobable signs, on a grid of bin_v."""
    pmf = np.array([1.0])
    for cursor in others:
        if abs(cursor) < CURSOR_FLOOR_V:
            continue
        shift = int(round(abs(cursor) / bin_v))
        widened = np.zeros(len(pmf) + 2 * shift)
        widened[:len(pmf)] += 0.5 * pmf
        widened[2 * shift:] += 0.5 * pmf
        pmf = widened
    span = (len(pmf) - 1) // 2
    return np.arange(-span, span + 1) * bin_v, pmf


def q_function(x):
    return 0.5 * erfc(x / math.sqrt(2))


def error_rate(h, samples_per_ui, threshold_v, sigma_n_v):
    """Bit error rate over phase from ISI and Gaussian noise, before jitter."""
    indices = phases(h, samples_per_ui)
    rates = np.empty(len(indices))
    for row, index in enumerate(indices):
        main, others = cursors(h, samples_per_ui, index)
        half_others = others / 2
        mean = main / 2 + half_others.sum()
        levels, pmf = isi_distribution(half_others)
        one = mean + main / 2 + levels
        zero = mean - main / 2 + levels
        miss_one = q_function((one - threshold_v) / sigma_n_v)
        miss_zero = q_function((threshold_v - zero) / sigma_n_v)
        rates[row] = 0.5 * float(np.dot(pmf, miss_one + miss_zero))
    return indices, rates


def with_jitter(rates, sigma_j_s, step_s=STEP_S):
    reach = int(math.ceil(7 * sigma_j_s / step_s))
    offsets = np.arange(-reach, reach + 1) * step_s
    kernel = np.exp(-0.5 * (offsets / sigma_j_s) ** 2)
    kernel /= kernel.sum()
    padded = np.concatenate([np.full(reach, rates[0]), rates, np.full(reach, rates[-1])])
    return np.convolve(padded, kernel, mode="valid")


def statistical_eye(h, samples_per_ui, threshold_v, sigma_n_v, offset_v, sigma_j_s=SIGMA_J_S,
                    target=TARGET_BER, step_s=STEP_S):
    """Width and centre at the target rate, worst of a residual offset either way."""
    best = None
    for shift in (-offset_v, offset_v):
        indices, rates = error_rate(h, samples_per_ui, threshold_v + shift, sigma_n_v)
        rates = with_jitter(rates, sigma_j_s, step_s)
        run = open_run(indices, rates < target)
        width, centre = (0.0, float("nan")) if run is None else \
            ((run[1] - run[0] + 1) * step_s, 0.5 * (run[0] + run[1]) * step_s)
        if best is None or width < best[0]:
            best = (width, centre, indices, rates)
    return best


# -----------------------------------------------------------------------------
# Block delays
# -----------------------------------------------------------------------------

@dataclass
class Drift:
    """D(V, T) = D_0 (1 + alpha_V (V - V_0) + alpha_T (T - T_0)), element by element."""
    nominal_s: np.ndarray
    alpha_v: np.ndarray
    alpha_t: np.ndarray

    @classmethod
    def from_fit(cls, values, name):
        return cls(np.asarray(values[f"{name}_s"], float), np.asarray(values[f"{name}_alpha_v"], float),
                   np.asarray(values[f"{name}_alpha_t"], float))

    def factor(self, vdd, temp):
        return 1 + self.alpha_v * (vdd - NOMINAL_V) + self.alpha_t * (temp - NOMINAL_T)

    def at(self, vdd, temp):
        return self.nominal_s * self.factor(vdd, temp)


@dataclass
class Line:
    """Delay of a line over code = 16 coarse + fine, with the coarse cell's drift.

    first_fine_s, where given, is the fine table of coarse 0, whose loads sit
    on another node than those of the higher coarse codes.
    """
    coarse: Drift
    fine_s: np.ndarray
    first_fine_s: np.ndarray = None

    def delay(self, code, vdd, temp):
        coarse, fine = divmod(int(code), deck.FINE_LOADS + 1)
        if not 0 <= coarse < len(self.coarse.nominal_s):
            raise ValueError(f"line code {code} is out of range")
        factor = self.coarse.factor(vdd, temp)[coarse]
        table = self.first_fine_s if coarse == 0 and self.first_fine_s is not None else self.fine_s
        return float((self.coarse.nominal_s[coarse] + table[fine]) * factor)

    @property
    def codes(self):
        return len(self.coarse.nominal_s) * (deck.FINE_LOADS + 1)


# -----------------------------------------------------------------------------
# Lane
# -----------------------------------------------------------------------------

@dataclass
class Codes:
    """Trained codes of the lane, as the register block holds them."""
    dcdl: int = 0
    dcdl_q: int = 0
    split: int = 0
    vref: int = 26
    trim_even: list = field(default_factory=lambda: [0] * DQ_COUNT)
    trim_odd: list = field(default_factory=lambda: [0] * DQ_COUNT)
    trim_pd1: int = 0


@dataclass
class DqFault:
    """Static errors of one DQ: skew from DQS at the source, raw slicer offsets at the pad."""
    skew_s: float = 0.0
    offset_even_v: float = 0.0
    offset_odd_v: float = 0.0


class Plant:
    """The read lane at one corner for a testbench: eight DQs and the strobe path.

    Times are in seconds and voltages in volts. Sampling instants are given at
    the preamp output, where the eye is measured, as the signed distance from
    the eye centre (positive when late). A vote of 1 means the PD sampled a
    high level: PD1 saw the strobe high, PD2 saw the end of segment d ahead of
    the next dqs_edge. Every DQ is launched dq_skew_s after its place against
    the strobe, the board's skew, and each DQ's fault skew comes on top.
    """

    def __init__(self, fit, gbps=None, vddq=None, faults=None, duty_error_s=0.0, pd1_offset_v=0.0,
                 network=None, dq_skew_s=0.0):
        self.fit = fit
        values = fit.values
        gbps = gbps if gbps is not None else values.get("gbps", 1.6)
        vddq = vddq if vddq is not None else values.get("vddq", 0.6)
        self.ui_s = 1e-9 / gbps
        self.samples_per_ui = int(round(self.ui_s / STEP_S))
        self.vddq = vddq
        self.faults = list(faults) if faults is not None else [DqFault() for _ in range(DQ_COUNT)]
        self.duty_error_s = duty_error_s
        self.pd1_offset_v = pd1_offset_v

        # blocks
        self.front = Drift.from_fit(values, "rx_gate")
        self.clkbuf = Drift.from_fit(values, "clkbuf")
        self.pd2_instant = Drift.from_fit(values, "pd2_instant")
        self.instant = Drift.from_fit(values, "slicer_instant")
        self.line = Line(Drift.from_fit(values, "dcdl_coarse"), np.asarray(values["dcdl_fine_s"]))
        first_fine = values.get("dcdl_q_first_fine_s")
        self.segment = Line(Drift.from_fit(values, "dcdl_q_coarse"), np.asarray(values["dcdl_q_fine_s"]),
                            None if first_fine is None else np.asarray(first_fine))

        # Fits made before the path deck have no tap terms, and read as before.
        fine_zero = np.zeros(deck.FINE_LOADS + 1)
        self.tap_clkbuf = Drift.from_fit(values, "tap_clkbuf") if "tap_clkbuf_s" in values else self.clkbuf
        self.tap_clkbuf_fine_s = np.asarray(values.get("tap_clkbuf_fine_s", fine_zero), float)
        self.drive_fine_s = np.asarray(values.get("dcdl_q_drive_fine_s", [fine_zero, fine_zero]), float)
        self.first_segment_s = values.get("dcdl_q_first_s", 0.0)
        self.last_segment_s = values.get("dcdl_q_last_s", 0.0)
        self.gain = values["preamp_gain"]
        self.pole_hz = values["preamp_pole_hz"]
        self.aperture_s = values["slicer_aperture_s"]
        self.sigma_n_v = values["preamp_noise_v"]
        self.trim_step_v = values["trim_step_v"] / self.gain
        self.vref_low_v = values["vref_low_v"]
        self.vref_step_v = values["vref_step_v"]

        # pulse responses of the data and of the strobe
        network = network if network is not None else channel_network()
        self.dq_skew_s = dq_skew_s
        self.h_pad = pad_pulse(network, self.ui_s, vddq, values["termination_ohm"], launch_s=dq_skew_s)
        self.h_pre = preamp_pulse(self.h_pad, self.gain, self.pole_hz, self.aperture_s)
        self.h_strobe_pad, self.h_strobe_pre = self.h_pad, self.h_pre
        if dq_skew_s:
            self.h_strobe_pad = pad_pulse(network, self.ui_s, vddq, values["termination_ohm"])
            self.h_strobe_pre = preamp_pulse(self.h_strobe_pad, self.gain, self.pole_hz, self.aperture_s)
        self._strobe = None
        self._pad_crossing = None

    # reference and eyes -----------------------------------------------------

    def vref_v(self, code):
        if not 0 <= code < deck.VREF_TAPS:
            raise ValueError(f"Vref code {code} is out of range")
        return self.vref_low_v + code * self.vref_step_v

    def threshold_v(self, vref_code, offset_v=0.0):
        """Decision threshold at the preamp output for a pad-referred offset."""
        return self.gain * (self.vref_v(vref_code) + offset_v)

    def eye(self, vref_code, offset_v=0.0):
        """Peak-distortion eye at the preamp output: (centre_s, width_s).

        The centre is the time after the bit's place at the far-end source,
        which is the strobe's timing, so it holds the board's DQ skew.
        """
        width, centre = peak_distortion_eye(self.h_pre, self.samples_per_ui, self.threshold_v(vref_code, offset_v))
        return centre, width

    def statistical_eye(self, vref_code, residual_offset_v):
        """Eye width and centre at 1e-12 under Gaussian noise, 2 ps rms jitter and the offset."""
        width, centre, _, _ = statistical_eye(self.h_pre, self.samples_per_ui, self.threshold_v(vref_code),
                                              self.sigma_n_v, self.gain * residual_offset_v)
        return centre, width

    # strobe -----------------------------------------------------------------

    def strobe_level(self, time_s):
        """Differential strobe at PD1's preamp output, periodic in two UI.

        Rising source edges sit at even multiples of a UI and falling ones one
        UI later plus the duty error.
        """
        if self._strobe is None:
            self._strobe = self.periodic_strobe(self.h_strobe_pre)
        index = int(round(time_s / STEP_S)) % len(self._strobe)
        return float(self._strobe[index])

    def step_response(self, h):
        step = np.zeros(len(h))
        for start in range(0, len(h), self.samples_per_ui):
            step[start:] += h[:len(h) - start]
        return step

    def periodic_strobe(self, h):
        """Steady differential response to the strobe's source, one period from a rising edge."""
        step = self.step_response(h)
        period = 2 * self.samples_per_ui
        fall = self.samples_per_ui + int(round(self.duty_error_s / STEP_S))
        phase = np.arange(period)

        def at(index):
            return np.where(index < 0, 0.0, step[np.clip(index, 0, len(step) - 1)])

        single = np.zeros(period)
        for back in range(len(step) // period):
            single += at(phase + back * period) - at(phase + back * period - fall)
        return 2 * single - step[-1]

    def _pad_strobe_s(self):
        """Rising strobe crossing at the pad after its source edge."""
        if self._pad_crossing is None:
            wave = self.periodic_strobe(self.h_strobe_pad)
            rising = np.flatnonzero((wave[:-1] <= 0) & (wave[1:] > 0))
            if len(rising) != 1:
                raise ValueError(f"the model strobe at the pad crosses upward {len(rising)} times a period")
            self._pad_crossing = float(rising[0] + 0.5) * STEP_S
        return self._pad_crossing

    # paths ------------------------------------------------------------------

    def _segments(self, codes):
        base, split = codes.dcdl_q, codes.split
        return [base + split, base - split, base + split, base - split]

    def dqs_edge_s(self, codes, vdd, temp):
        """dqs_edge after the rising source edge at time 0."""
        return self.front.at(vdd, temp) + self.line.delay(codes.dcdl, vdd, temp) + self._pad_strobe_s()

    def segment_delays(self, segments, vdd, temp):
        """Delays of segments a to d at their codes, in their places in stage 2.

        Each segment's table figure is taken with a segment at fine code 0
        before it and a segment after it. Here a follows the line, d drives
        PD2, and the fine loads of each tap slow the segment after it, by one
        table for a segment at coarse 0 and another above it.
        """
        delays = [self.segment.delay(code, vdd, temp) for code in segments]
        scale = self.segment.coarse.factor(vdd, temp)[0]
        fines = [code % (deck.FINE_LOADS + 1) for code in segments]
        delays[0] += self.first_segment_s * scale
        for place in range(1, 4):
            row = 0 if segments[place] <= deck.FINE_LOADS else 1
            delays[place] += self.drive_fine_s[row][fines[place - 1]] * scale
        delays[3] += self.last_segment_s * scale
        return delays

    def tap_clock_s(self, code, vdd, temp):
        """Clock buffer delay from a tap whose segment is at this code."""
        fine = int(code) % (deck.FINE_LOADS + 1)
        return float(self.tap_clkbuf.at(vdd, temp) + self.tap_clkbuf_fine_s[fine]
                     * self.clkbuf.factor(vdd, temp))

    def tap_instants(self, dcdl, segments, vdd, temp):
        """Absolute sampling instants (even, odd) after the rising source edge for four segment codes."""
        edge = self.dqs_edge_s(Codes(dcdl=dcdl), vdd, temp)
        a, b, c, _ = self.segment_delays(segments, vdd, temp)
        slicer = self.instant.at(vdd, temp)
        return (edge + a + self.tap_clock_s(segments[0], vdd, temp) + slicer,
                edge + a + b + c + self.tap_clock_s(segments[2], vdd, temp) + slicer)

    def sampling_instants(self, codes, vdd, temp):
        """Absolute sampling instants (even, odd) after the rising source edge."""
        return self.tap_instants(codes.dcdl, self._segments(codes), vdd, temp)

    def strobe_delays(self, codes, vdd, temp):
        """Per DQ, (even, odd) sampling instants less the eye centre, wrapped to +-UI/2."""
        centre, _ = self.eye(codes.vref)
        even, odd = self.sampling_instants(codes, vdd, temp)
        result = []
        for fault in self.faults:
            result.append(tuple(self.wrap(instant - centre - fault.skew_s) for instant in (even, odd)))
        return result

    def wrap(self, time_s):
        return (time_s + self.ui_s / 2) % self.ui_s - self.ui_s / 2

    def pd1_vote(self, codes, vdd, temp):
        instant = self.dqs_edge_s(codes, vdd, temp) + self.clkbuf.at(vdd, temp) + self.instant.at(vdd, temp)
        threshold = self.gain * (self.pd1_offset_v + codes.trim_pd1 * self.trim_step_v)
        return int(self.strobe_level(instant) > threshold)

    def pd2_vote(self, codes, vdd, temp):
        line = sum(self.segment_delays(self._segments(codes), vdd, temp))
        lead = 2 * self.ui_s - line
        return int(lead > -self.pd2_instant.at(vdd, temp))

    # slicers ----------------------------------------------------------------

    def slicer_decision(self, dq, phase, trim_code, bits=None, codes=None, vdd=NOMINAL_V,
                        temp=NOMINAL_T):
        """Decision of one slicer.

        With bits None the calibration switch is closed: both inputs sit at
        vref and the slicer reads 1 when its trimmed offset is below zero. A
        positive trim code raises the pad-referred threshold.
        """
        if not -TRIM_LIMIT - 1 <= trim_code <= TRIM_LIMIT:
            raise ValueError(f"trim code {trim_code} is out of range")
        fault = self.faults[dq]
        raw = fault.offset_even_v if phase == "even" else fault.offset_odd_v
        offset = raw + trim_code * self.trim_step_v
        if bits is None:
            return int(offset < 0)
        return self.decide(bits, dq, phase, codes, vdd, temp, offset)

    def decide(self, bits, dq, phase, codes, vdd, temp, offset_v=0.0):
        """Decisions on a bit stream at this phase's sampling instant, one for each bit.

        Bit j is decided at the sample where it is the main cursor.
        """
        even, odd = self.sampling_instants(codes, vdd, temp)
        instant = (even if phase == "even" else odd) - self.faults[dq].skew_s
        index = int(round(instant / STEP_S)) % self.samples_per_ui
        taps = self.h_pre[index::self.samples_per_ui]
        main = int(np.argmax(taps))
        bits = np.asarray(bits, float)
        levels = np.convolve(bits, taps)[main:main + len(bits)]
        return (levels > self.threshold_v(codes.vref, offset_v)).astype(int)

    # reference lock -----------------------------------------------------------

    def lock(self, n1=2, vdd=NOMINAL_V, temp=NOMINAL_T, vref_code=26):
        """Codes at both PD transitions, as training on the model would find them.

        Stage 1 takes the PD1 transition (low to high for even N1) whose
        sampling instant is nearest N1 UI after the strobe's rising crossing
        at the pad. Stage 2 takes the first base code at which PD2 reads the
        segments long.
        """
        codes = Codes(vref=vref_code)
        votes = [self.pd1_vote(Codes(dcdl=code), vdd, temp) for code in range(self.line.codes)]
        wanted = (0, 1) if n1 % 2 == 0 else (1, 0)
        changes = [code for code in range(1, len(votes)) if (votes[code - 1], votes[code]) == wanted]
        if not changes:
            raise ValueError(f"PD1 has no transition for N1 = {n1} over the line")
        target = n1 * self.ui_s + self._pad_strobe_s()
        reach = [self.dqs_edge_s(Codes(dcdl=code), vdd, temp) + self.clkbuf.at(vdd, temp)
                 + self.instant.at(vdd, temp) for code in changes]
        codes.dcdl = changes[int(np.argmin([abs(instant - target) for instant in reach]))]
        for base in range(self.segment.codes):
            codes.dcdl_q = base
            if self.pd2_vote(codes, vdd, temp) == 0:
                return codes
        raise ValueError("PD2 reads the segments short at every base code")

    # tracking ---------------------------------------------------------------

    def tracking_s(self, codes, points):
        """Worst distance of either sampling instant from the eye centre over (V, T) points."""
        worst = 0.0
        for vdd, temp in points:
            for even, odd in self.strobe_delays(codes, vdd, temp):
                worst = max(worst, abs(even), abs(odd))
        return worst


def plant_from_file(path, **options):
    return Plant(Fit.from_json(Path(path).read_text()), **options)


# -----------------------------------------------------------------------------
# Eye plot beside the transistor lane
# -----------------------------------------------------------------------------

def error_map(h, samples_per_ui, thresholds_v, sigma_n_v, sigma_j_s=SIGMA_J_S, stride=2):
    """log10 error rate over (threshold, phase) with noise and jitter."""
    indices = phases(h, samples_per_ui)[::stride]
    rates = np.empty((len(thresholds_v), len(indices)))
    for column, index in enumerate(indices):
        main, others = cursors(h, samples_per_ui, index)
        half_others = others / 2
        mean = main / 2 + half_others.sum()
        levels, pmf = isi_distribution(half_others)
        one = (mean + main / 2 + levels)[None, :] - thresholds_v[:, None]
        zero = thresholds_v[:, None] - (mean - main / 2 + levels)[None, :]
        rates[:, column] = 0.5 * ((q_function(one / sigma_n_v) + q_function(zero / sigma_n_v)) @ pmf)
    jittered = np.array([with_jitter(row, sigma_j_s, stride * STEP_S) for row in rates])
    return indices * STEP_S, np.log10(np.clip(jittered, 1e-30, None))


def plot_eyes(plant, vref_code, lane_run, path):
    """Transistor eye of a lane run beside the model's statistical eye, both at the preamp output."""
    import json

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    from rx.rawfile import read_raw

    window = json.loads((Path(lane_run) / "eye_window.json").read_text())
    raw = read_raw(Path(lane_run) / "lane" / "lane.raw")
    time = raw["time"]
    preamp = raw[f"v({window['positive']})"] - raw[f"v({window['negative']})"]
    ui = window["ui_s"]
    figure, (left, right) = plt.subplots(1, 2, figsize=(8.0, 3.2), dpi=90, sharey=True)

    # transistor traces, two UI centred on the eye
    origin = window["centre_s"] - ui
    first = int(np.ceil((window["start_s"] - origin) / (2 * ui)))
    last = int(np.floor((window["stop_s"] - origin) / (2 * ui))) - 1
    for index in range(first, last + 1):
        start = origin + index * 2 * ui
        grid = np.linspace(start, start + 2 * ui, 250)
        left.plot((grid - start) * 1e12, np.interp(grid, time, preamp) * 1e3, color="tab:blue",
                  linewidth=0.5, alpha=0.35)
    left.set_title(window["title"], fontsize=8)
    left.set_xlabel("time (ps)")
    left.set_ylabel("preamp output (mV)")

    # model, with the threshold moved to zero to share the axis
    threshold = plant.threshold_v(vref_code)
    centre, width = plant.eye(vref_code)
    volts = np.linspace(-0.45, 0.45, 91) + threshold
    times, log_rates = error_map(plant.h_pre, plant.samples_per_ui, volts, plant.sigma_n_v)
    shown = (times - centre + plant.ui_s) * 1e12
    contours = right.contourf(shown, (volts - threshold) * 1e3, log_rates, levels=[-30, -12, -9, -6, -3, 0],
                              cmap="Blues_r")
    right.contour(shown, (volts - threshold) * 1e3, log_rates, levels=[-12], colors="tab:red", linewidths=0.8)
    right.set_xlim(0, 2 * plant.ui_s * 1e12)
    right.set_title(f"model, statistical eye (log10 BER), {width * 1e12:.0f} ps peak distortion", fontsize=8)
    right.set_xlabel("time (ps)")
    figure.colorbar(contours, ax=right, fraction=0.05)
    for axes in (left, right):
        axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path)
    plt.close(figure)


# -----------------------------------------------------------------------------
# Command
# -----------------------------------------------------------------------------

def describe(value):
    if isinstance(value, (list, tuple)):
        return "[" + ", ".join(describe(item) for item in value) + "]"
    return f"{value:.6g}"


def mid_vref_code(plant, fit):
    """Vref tap nearest half the pad's high level, as the lane picks it."""
    return int(round((fit.values["pad_high_v"] / 2 - plant.vref_low_v) / plant.vref_step_v))


def main():
    parser = argparse.ArgumentParser(description="Fit the model at the sign-off corner and print its eyes")
    parser.add_argument("--fit", help="fitted parameters to use instead of running the fits")
    parser.add_argument("--plot", help="PNG of the model eye beside a lane run's eye (needs --fit and --lane)")
    parser.add_argument("--lane", help="run folder of the lane at the fit's corner")
    arguments = parser.parse_args()

    if arguments.plot:
        if not (arguments.fit and arguments.lane):
            raise ValueError("--plot needs --fit and --lane")
        fit = Fit.from_json(Path(arguments.fit).read_text())
        plant = Plant(fit)
        plot_eyes(plant, mid_vref_code(plant, fit), arguments.lane, arguments.plot)
        return 0

    corner = corner_from_environment()
    folder = corner.folder
    folder.mkdir(parents=True, exist_ok=True)
    process = os.environ.get("SIGNOFF_PROCESS", "")
    if arguments.fit:
        fit = Fit.from_json(Path(arguments.fit).read_text())
    else:
        fit = fit_corner(corner, folder / "fits", process)
    (folder / "model_fit.json").write_text(fit.to_json())

    print(f"# fitted at {corner.name} ({process}), each figure with the deck that made it")
    # Tables print with a colon, so that only scalar figures read as name = value.
    for name, value in fit.values.items():
        joint = ":" if isinstance(value, list) else " ="
        print(f"{name}{joint} {describe(value)}    # {fit.decks[name]}")
    cpu = sum(fit.cpu_s.values())
    for name, seconds in fit.cpu_s.items():
        print(f"cpu_{name}_s = {seconds:.3g}")
    print(f"cpu_fits_s = {cpu:.4g}")

    plant = Plant(fit, gbps=corner.gbps, vddq=corner.vddq, network=channel_network(str(folder / "channel")))
    vref_code = mid_vref_code(plant, fit)
    centre, width = plant.eye(vref_code)
    widths = [plant.eye(code)[1] for code in range(deck.VREF_TAPS)]
    trained = int(np.argmax(widths))
    residual = plant.trim_step_v / 2
    stat_centre, stat_width = plant.statistical_eye(trained, residual)
    print(f"vref_code_mid = {vref_code}")
    print(f"eye_width_ps = {width * 1e12:.1f}    # peak distortion, preamp output, Vref at the pad mid-level")
    print(f"eye_centre_ps = {centre * 1e12:.1f}")
    print(f"vref_code_trained = {trained}")
    print(f"eye_width_trained_ps = {widths[trained] * 1e12:.1f}")
    print(f"stat_eye_width_ps = {stat_width * 1e12:.1f}    # estimate at 1e-12: Gaussian noise "
          f"{plant.sigma_n_v * 1e3:.2f} mV rms at the preamp output, jitter 2 ps rms, residual offset "
          f"+-{residual * 1e3:.2f} mV at the pad, trained Vref")
    codes = plant.lock(vref_code=vref_code)
    even, odd = plant.strobe_delays(codes, NOMINAL_V, NOMINAL_T)[0]
    print(f"lock_dcdl_code = {codes.dcdl}    # model PD1 transition, N1 = 2")
    print(f"lock_dcdl_q_code = {codes.dcdl_q}    # model PD2 transition")
    print(f"sample_even_ps = {even * 1e12:.1f}    # at the lock codes, from the eye centre")
    print(f"sample_odd_ps = {odd * 1e12:.1f}")
    if not (width > 0 and stat_width > 0):
        print("model: the model eye is closed", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SimulationError, ValueError, OSError, KeyError) as failure:
        print(f"model: {failure}", file=sys.stderr)
        sys.exit(1)
