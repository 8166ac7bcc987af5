# =============================================================================
# plant.py                     Lane model around the logic
# =============================================================================

import math
import random
from dataclasses import dataclass, field

import cocotb
from cocotb.triggers import FallingEdge, RisingEdge, Timer

from rx.fits import NOMINAL_T, NOMINAL_V
from rx.model import Codes as ModelCodes
from rx.prbs import prbs7

DQ_COUNT   = 8
SAMPLERS   = DQ_COUNT + 1
BL         = 16
WORD_NS    = 10.0
WCLK_NS    = 5.0
GROUP_BITS = 8
GATE_STEP  = 3


# -----------------------------------------------------------------------------
# Codes read from the logic's outputs
# -----------------------------------------------------------------------------

def one_hot(value, width, name):
    bits = [index for index in range(width) if (value >> index) & 1]
    if len(bits) != 1:
        raise AssertionError(f"{name} is not one-hot: {value:#x}")
    return bits[0]


def thermometer(value, width, name):
    count = bin(value).count("1")
    if value != (1 << count) - 1 or count > width:
        raise AssertionError(f"{name} is not a thermometer code: {value:#x}")
    return count


def signed6(value):
    return value - 64 if value & 32 else value


@dataclass
class Codes:
    stage1: int
    segments: tuple
    vref: int
    cal_en: int
    trim_even: tuple
    trim_odd: tuple

    @property
    def coarse(self):
        return (self.stage1 // 16, tuple(code // 16 for code in self.segments))


def read_codes(dut):
    """Codes at the analog blocks' control pins, checked for their encodings."""
    for name in ("dcdl_sel", "dcdl_fine", "segment_sel", "segment_fine", "vref_sel", "cal_en", "te", "to"):
        if not getattr(dut, name).value.is_resolvable:
            raise AssertionError(f"{name} is unknown: {getattr(dut, name).value}")
    stage1 = 16 * one_hot(int(dut.dcdl_sel.value), 32, "dcdl_sel") + thermometer(int(dut.dcdl_fine.value), 15, "dcdl_fine")
    segment_sel = int(dut.segment_sel.value)
    segment_fine = int(dut.segment_fine.value)
    segments = tuple(16 * one_hot((segment_sel >> (4 * s)) & 0xF, 4, f"segment_sel[{s}]")
                     + thermometer((segment_fine >> (15 * s)) & 0x7FFF, 15, f"segment_fine[{s}]")
                     for s in range(4))
    te = int(dut.te.value)
    to = int(dut.to.value)
    return Codes(
        stage1=stage1,
        segments=segments,
        vref=one_hot(int(dut.vref_sel.value), 64, "vref_sel"),
        cal_en=int(dut.cal_en.value),
        trim_even=tuple(signed6((te >> (6 * s)) & 63) for s in range(SAMPLERS)),
        trim_odd=tuple(signed6((to >> (6 * s)) & 63) for s in range(SAMPLERS)),
    )


# -----------------------------------------------------------------------------
# Conditions and traffic
# -----------------------------------------------------------------------------

@dataclass
class Conditions:
    """Supply and temperature as functions of simulated time in ns."""
    vdd: object = lambda time_ns: 1.2
    temp: object = lambda time_ns: 27.0


@dataclass
class Lane:
    """Per-DQ skews and slicer offsets of the byte lane, and the DRAM's data."""
    skew_s: tuple = (0.0,) * DQ_COUNT
    offset_v: tuple = ((0.0, 0.0),) * SAMPLERS
    strobe_delay_s: float = 0.0
    strobe: bool = True
    seed: int = 1
    prbs_state: list = field(default_factory=lambda: [0x7F] * DQ_COUNT)
    stuck_low: tuple = ()


# -----------------------------------------------------------------------------
# The plant
# -----------------------------------------------------------------------------

class Plant:
    """Drives the strobe domain of rx_top from the model, one burst at a time."""

    def __init__(self, dut, analog, lane=None, conditions=None):
        self.dut = dut
        self.analog = analog
        self.lane = lane or Lane()
        self.conditions = conditions or Conditions()
        self.random = random.Random(self.lane.seed)
        self.inject = [0] * DQ_COUNT
        self.sent_bits = 0
        self.bursts = 0
        self.coarse_changes_open = 0
        self.coarse_change_log = []
        self.samples = []
        self.pattern_mode = False
        self.pattern = 0x50C1
        self.sent_words = []
        self.error_bits = 0

    def now_ns(self):
        return cocotb.utils.get_sim_time("ns")

    def idle(self):
        dut = self.dut
        dut.wclk.value = 0
        dut.gate_open.value = 0
        dut.d_even.value = 0
        dut.d_odd.value = 0
        dut.pd1.value = 0
        dut.pd2.value = 0

    # ------------------------------------------------------------------
    # Decisions of one burst
    # ------------------------------------------------------------------

    def burst_data(self, count):
        """BL16 data of `count` seamless bursts for every DQ."""
        data = []
        for dq in range(DQ_COUNT):
            if self.pattern_mode:
                bits = [(self.pattern >> (index % BL)) & 1 for index in range(BL * count)]
            else:
                bits = prbs7(BL * count, self.lane.prbs_state[dq])
                state = 0
                for bit in bits[-7:]:
                    state = ((state << 1) | bit) & 0x7F
                self.lane.prbs_state[dq] = state
            data.append(bits)
        for burst in range(count):
            self.sent_words.append([sum(bit << index for index, bit in enumerate(data[dq][BL * burst:BL * (burst + 1)]))
                                    for dq in range(DQ_COUNT)])
        return data

    def decide(self, codes, vdd, temp):
        """PD levels and the absolute sampling instants of both phases."""
        analog = self.analog
        extra = self.lane.strobe_delay_s
        pd1 = analog.pd1_level(codes, self.lane.offset_v[DQ_COUNT][0], extra, vdd, temp)
        pd2 = analog.pd2_level(codes.segments, vdd, temp)
        even_s, odd_s = analog.instants(codes, vdd, temp)
        return pd1, pd2, even_s + extra, odd_s + extra

    def slicer_bit(self, sampler, phase, codes, window, error_s):
        """One slicer decision. A positive offset or trim raises the threshold."""
        analog = self.analog
        trim = (codes.trim_even if phase == 0 else codes.trim_odd)[sampler]
        offset = self.lane.offset_v[sampler][phase] + trim * analog.trim_step_v
        noise = self.random.gauss(0.0, analog.noise_v)
        if (codes.cal_en >> sampler) & 1:
            return int(noise > analog.threshold_v(None, offset))
        jitter = self.random.gauss(0.0, analog.jitter_s)
        return int(analog.level_v(window, error_s + jitter) + noise > analog.threshold_v(codes.vref, offset))

    def lead(self, dq, codes, even_s):
        """Bits ahead of bit 0 in the deserialiser's first group.

        The clk_e sample nearest bit n of the burst sets n, and the first
        group holds 8 - n bits ahead of bit 0.
        """
        centre = self.analog.eye_centre_s(codes.vref) + self.lane.skew_s[dq]
        index = math.floor((even_s - centre) / self.analog.ui_s + 0.5)
        if index > GROUP_BITS:
            raise AssertionError(f"DQ {dq} samples bit 0 {index} UI after its strobe edge, beyond the preamble")
        return GROUP_BITS - index

    def errors(self, dq, codes, even_s, odd_s):
        """Sampling error of each phase from the nearest eye centre."""
        unit = self.analog.ui_s
        centre = self.analog.eye_centre_s(codes.vref) + self.lane.skew_s[dq]
        result = []
        for phase, instant in enumerate((even_s, odd_s)):
            offset = instant - centre
            result.append(offset - math.floor(offset / unit + 0.5) * unit)
            self.samples.append((dq, phase, result[-1]))
        return result

    def decisions(self, dq, sent, first, last, codes, errors, lead):
        """Slicer decisions of positions first to last - 1 of the sent bits."""
        memory = self.analog.memory
        out = []
        for position in range(first, last):
            if position >= len(sent):
                out.append(self.random.getrandbits(1))
                continue
            bit = sent[position]
            window = [sent[position + 1] if position + 1 < len(sent) else 0]
            window += [sent[position - k] if position - k >= 0 else 0 for k in range(memory - 1)]
            decision = self.slicer_bit(dq, position % 2, codes, window, errors[position % 2])
            if dq in self.lane.stuck_low:
                decision = 0
            if position >= lead and self.inject[dq] > 0 and not (codes.cal_en >> dq) & 1:
                decision ^= 1
                self.inject[dq] -= 1
            if position >= lead and decision != bit:
                self.error_bits += 1
            out.append(decision)
        return out

    # ------------------------------------------------------------------
    # Strobe-domain waveforms
    # ------------------------------------------------------------------

    async def burst(self, count=1):
        """Send `count` seamless BL16 bursts through the strobe domain.

        Fine codes may change while the gate is open, so the PD levels and
        sampling instants follow the codes on the pins group by group.
        """
        dut = self.dut
        codes = read_codes(dut)
        coarse = codes.coarse
        if not self.lane.strobe:
            await Timer(WORD_NS * count, "ns")
            return

        self.pattern_mode = int(self.dut.step.value) == GATE_STEP
        data = self.burst_data(count)
        _, _, even_s, _ = self.decide(codes, self.conditions.vdd(self.now_ns()), self.conditions.temp(self.now_ns()))
        leads = [self.lead(dq, codes, even_s) for dq in range(DQ_COUNT)]
        sent = [[0] * leads[dq] + list(data[dq]) for dq in range(DQ_COUNT)]
        groups = -(-max(len(bits) for bits in sent) // GROUP_BITS)

        dut.gate_open.value = 1
        for group in range(groups):
            time_ns = self.now_ns()
            vdd = self.conditions.vdd(time_ns)
            temp = self.conditions.temp(time_ns)
            codes = read_codes(dut)
            pd1, pd2, even_s, odd_s = self.decide(codes, vdd, temp)
            if (codes.cal_en >> DQ_COUNT) & 1:
                pd1 = self.slicer_bit(DQ_COUNT, 0, codes, None, 0.0)
            dut.pd1.value = pd1
            dut.pd2.value = pd2
            if group == 0:
                await Timer(WCLK_NS / 2, "ns")

            even = 0
            odd = 0
            for dq in range(DQ_COUNT):
                errors = self.errors(dq, codes, even_s, odd_s)
                chunk = self.decisions(dq, sent[dq], GROUP_BITS * group, GROUP_BITS * (group + 1), codes, errors,
                                       leads[dq])
                for bit in range(4):
                    even |= chunk[2 * bit] << (4 * dq + bit)
                    odd |= chunk[2 * bit + 1] << (4 * dq + bit)
            dut.d_even.value = even
            dut.d_odd.value = odd
            if group == groups - 1:
                dut.gate_open.value = 0
            await Timer(1.0, "ns")
            dut.wclk.value = 1
            await Timer(WCLK_NS / 2, "ns")
            dut.wclk.value = 0
            await Timer(WCLK_NS / 2 - 1.0, "ns")
            if read_codes(dut).coarse != coarse:
                self.coarse_changes_open += 1
                self.coarse_change_log.append((self.now_ns(), coarse, read_codes(dut).coarse, group, groups))
        self.bursts += count
        self.sent_bits += BL * count * DQ_COUNT


# -----------------------------------------------------------------------------
# Lock point on the model
# -----------------------------------------------------------------------------

def headroom_ps(line, code, vdd=NOMINAL_V, temp=NOMINAL_T):
    """Line delay below and above a code, in ps."""
    low_s = line.delay(code, vdd, temp) - line.delay(0, vdd, temp)
    high_s = line.delay(line.codes - 1, vdd, temp) - line.delay(code, vdd, temp)
    return low_s * 1e12, high_s * 1e12


def lock_n1(model, code, extra_s=0.0, vdd=NOMINAL_V, temp=NOMINAL_T):
    """UIs from the strobe's rising crossing at the pad to PD1's sampling
    instant at a stage 1 code, rounded as rx.model's lock counts them."""
    instant = (model.dqs_edge_s(ModelCodes(dcdl=code), vdd, temp) + extra_s
               + model.clkbuf.at(vdd, temp) + model.instant.at(vdd, temp))
    return round((instant - model._pad_strobe_s()) / model.ui_s)


# -----------------------------------------------------------------------------
# Sampling errors of each phase
# -----------------------------------------------------------------------------

def phase_errors_ps(samples):
    """Mean and largest magnitude of the sampling error in ps, even and odd,
    from (dq, phase, error in s) samples."""
    figures = {}
    for phase, name in ((0, "even"), (1, "odd")):
        errors = [error * 1e12 for _, which, error in samples if which == phase]
        if not errors:
            raise AssertionError(f"no {name} sample to measure")
        figures[name] = (sum(errors) / len(errors), max(abs(error) for error in errors))
    return figures


# -----------------------------------------------------------------------------
# Words out of the logic
# -----------------------------------------------------------------------------

async def collect_words(dut, words):
    """Append every word that the FIFO delivers, one list of eight a word."""
    while True:
        await RisingEdge(dut.clk)
        if int(dut.read_valid.value):
            value = int(dut.read_data.value)
            words.append([(value >> (16 * dq)) & 0xFFFF for dq in range(DQ_COUNT)])


# -----------------------------------------------------------------------------
# Slicers that always decide right
# -----------------------------------------------------------------------------

class IdealAnalog:
    """Fixed delays and an open eye, for the cases that test the logic's own
    bookkeeping (counters, slip, registers) rather than its loops."""

    ui_s        = 625e-12
    memory      = 2
    noise_v     = 0.0
    jitter_s    = 0.0
    trim_step_v = 2e-3

    def __init__(self, n1=2):
        self.n1 = n1

    def pd1_level(self, codes, offset_v, extra_s, vdd, temp):
        return 1

    def pd2_level(self, segments, vdd, temp):
        return 1

    def instants(self, codes, vdd, temp):
        even = (self.n1 + 0.5) * self.ui_s
        return even, even + self.ui_s

    def eye_centre_s(self, vref_code):
        return self.ui_s / 2

    def level_v(self, window, error_s):
        return 0.36 if window[1] else 0.0

    def threshold_v(self, vref_code, offset_v):
        return 0.18 + offset_v
