# =============================================================================
# test_logic.py                Cases of the logic bench
# =============================================================================

import inspect
import os
import random
from pathlib import Path

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import ClockCycles, RisingEdge, Timer
from cocotb.types import LogicArray

from analog import ModelAnalog
from plant import (DQ_COUNT, IdealAnalog, Plant, Lane, Conditions, collect_words, headroom_ps, lock_n1,
                   phase_errors_ps, read_codes)

ROOT      = Path(__file__).resolve().parent.parent

# settling and measuring time at each grid point
GRID_SETTLE_NS  = 15000.0
GRID_MEASURE_NS = 5000.0

# reverse ramp: the turn after the ramp out, then 6 mV and 7.8 C a microsecond
REVERSE_TURN_NS = 12000.0
REVERSE_VDD_NS  = 20000.0
REVERSE_TEMP_NS = 18590.0
MODEL_FIT = os.environ.get("LOGIC_MODEL_FIT", str(ROOT / "tests" / "cases" / "model_fit_tt.json"))

# register offsets
CONTROL      = 0x000
STATUS       = 0x004
CAL_FAIL     = 0x008
OVERRIDE     = 0x00C
STAGE1       = 0x010
STAGE2       = 0x014
VREF         = 0x018
SLIP         = 0x01C
TRIM         = 0x020
TRAIN_CONFIG = 0x044
PATTERN      = 0x048
PRBS_SEED    = 0x04C
PRBS_ERRORS  = 0x050
PRBS_BITS_LO = 0x054
PRBS_BITS_HI = 0x058
PRBS_LOCKED  = 0x05C
DQ_ERRORS    = 0x060
WINDOW       = 0x070
VREF_WINDOW  = 0x074
REQUESTS     = 0x078

# status codes and steps
STATUS_DONE      = 2
STATUS_GATE_TIME = 5
STATUS_NO_SLIP   = 10
STEP_BITS        = {"offset": 1, "lock": 2, "gate": 4, "centre": 8, "vref": 16}

# STATUS and TRAIN_CONFIG fields
SPLIT_LIMITED  = 1 << 12
WINDOW_AT_END  = 1 << 13
CONFIG_RESET   = (2 << 12) | (2 << 8) | 24

# CONTROL fields
TRACK          = 1 << 8
ODT_EN         = 1 << 10
PRBS_CLEAR     = 1 << 11
PRBS_ENABLE    = 1 << 12
REQUESTS_ON    = 1 << 16
CONTROL_RESET  = (0x1F << 1) | TRACK | ODT_EN | PRBS_ENABLE | REQUESTS_ON

INPUTS  = ("psel", "penable", "pwrite", "paddr", "pwdata", "read_arm", "prbs_step",
           "wclk", "gate_open", "d_even", "d_odd", "pd1", "pd2")
OUTPUTS = ("prdata", "pready", "pslverr", "read_request", "keepalive_request", "gap_request",
           "read_data", "read_valid", "prbs_word", "gate_arm", "gate_len", "odt_en", "dcdl_sel",
           "dcdl_fine", "segment_sel", "segment_fine", "vref_sel", "cal_en", "te", "to")


# -----------------------------------------------------------------------------
# Bench pieces
# -----------------------------------------------------------------------------

async def start(dut, cycles=5, clock=True):
    if clock:
        cocotb.start_soon(Clock(dut.clk, 10, "ns").start())
    for name in INPUTS:
        getattr(dut, name).value = 0
    dut.rst_n.value = 0
    await ClockCycles(dut.clk, cycles)
    dut.rst_n.value = 1
    await ClockCycles(dut.clk, 2)


class Apb:
    def __init__(self, dut):
        self.dut = dut

    async def write(self, address, data):
        dut = self.dut
        await RisingEdge(dut.clk)
        dut.psel.value = 1
        dut.pwrite.value = 1
        dut.paddr.value = address
        dut.pwdata.value = data
        await RisingEdge(dut.clk)
        dut.penable.value = 1
        await RisingEdge(dut.clk)
        dut.psel.value = 0
        dut.penable.value = 0
        dut.pwrite.value = 0

    async def read(self, address):
        dut = self.dut
        await RisingEdge(dut.clk)
        dut.psel.value = 1
        dut.pwrite.value = 0
        dut.paddr.value = address
        await RisingEdge(dut.clk)
        dut.penable.value = 1
        await Timer(1, "ns")
        value = dut.prdata.value
        await RisingEdge(dut.clk)
        dut.psel.value = 0
        dut.penable.value = 0
        if not value.is_resolvable:
            raise AssertionError(f"register {address:#05x} reads unknown bits {value}")
        return int(value)


class Controller:
    """Reads as the memory controller issues them: on request, or as traffic."""

    def __init__(self, dut, plant, gap_cycles=6, traffic=0.0, stream=False):
        self.dut = dut
        self.plant = plant
        self.gap_cycles = gap_cycles
        self.traffic = traffic
        self.stream = stream
        self.running = True
        self.reads = 0

    def wanted(self):
        dut = self.dut
        if int(dut.gap_request.value):
            return False
        if int(dut.read_request.value) or int(dut.keepalive_request.value):
            return True
        if self.stream:
            return True
        return self.plant.random.random() < self.traffic

    async def run(self):
        dut = self.dut
        while self.running:
            await RisingEdge(dut.clk)
            if not self.wanted():
                continue
            dut.read_arm.value = 1
            await ClockCycles(dut.clk, 2)
            count = 1
            while self.stream and count < 16 and not int(dut.gap_request.value):
                count += 1
            dut.read_arm.value = 0 if count == 1 else 1
            await self.plant.burst(count)
            dut.read_arm.value = 0
            self.reads += count
            await ClockCycles(dut.clk, self.gap_cycles)


async def wait_training(dut, apb, limit_cycles):
    for _ in range(limit_cycles // 50):
        await ClockCycles(dut.clk, 50)
        status = await apb.read(STATUS)
        if not (status >> 7) & 1 and status & 0xF not in (0, 1):
            return status
    raise AssertionError(f"training still busy after {limit_cycles} cycles")


def bench_folder():
    return Path(os.environ.get("LOGIC_BENCH_DIR", "."))


# -----------------------------------------------------------------------------
# Register access and reset values
# -----------------------------------------------------------------------------

@cocotb.test()
async def registers_reset_and_access(dut):
    await start(dut)
    apb = Apb(dut)

    resets = {CONTROL: CONTROL_RESET, OVERRIDE: 0, VREF: 26, SLIP: 10 << 16,
              TRAIN_CONFIG: CONFIG_RESET, PATTERN: 0x50C1, PRBS_SEED: 0x7F,
              PRBS_ERRORS: 0, PRBS_BITS_LO: 0, PRBS_BITS_HI: 0, PRBS_LOCKED: 0, CAL_FAIL: 0, STATUS: 0}
    for address, expected in resets.items():
        value = await apb.read(address)
        assert value == expected, f"register {address:#05x} resets to {value:#x}, expected {expected:#x}"

    for address in range(0x080, 0x100, 4):
        value = await apb.read(address)
        assert value == 0, f"reserved register {address:#05x} reads {value:#x}"

    writes = {PATTERN: 0x1234, PRBS_SEED: 0x2A, TRAIN_CONFIG: (3 << 12) | (4 << 8) | 40, OVERRIDE: 0x1F,
              VREF: 33, SLIP: (12 << 16) | 5, STAGE1: (1 << 31) | 0x123, STAGE2: (0x1D << 8) | 0x15,
              TRIM + 4 * 3: (0x21 << 8) | 0x1F}
    for address, data in writes.items():
        await apb.write(address, data)
    await ClockCycles(dut.clk, 3)
    for address, data in writes.items():
        value = await apb.read(address)
        if address == STAGE1:
            value &= (1 << 31) | 0x1FF
        if address == STAGE2:
            value &= 0x1F3F
        assert value == data, f"register {address:#05x} reads {value:#x} after writing {data:#x}"

    codes = read_codes(dut)
    assert codes.vref == 33, f"vref_sel selects tap {codes.vref} under override, expected 33"
    assert codes.stage1 == 0x123, f"dcdl code {codes.stage1} under override, expected {0x123}"
    assert codes.trim_even[3] == 0x1F - 64 * 0 and codes.trim_odd[3] == 0x21 - 64, \
        f"sampler 3 trims {codes.trim_even[3]}, {codes.trim_odd[3]} under override"


# -----------------------------------------------------------------------------
# Reset with unknown inputs
# -----------------------------------------------------------------------------

@cocotb.test()
async def reset_with_unknown_inputs(dut):
    """Every input but the clock and the idle APB select is unknown in reset."""
    cocotb.start_soon(Clock(dut.clk, 10, "ns").start())
    dut.rst_n.value = 1
    dut.psel.value = 0
    dut.penable.value = 0
    for name in INPUTS:
        if name in ("psel", "penable"):
            continue
        handle = getattr(dut, name)
        handle.value = LogicArray("X" * len(handle))
    await Timer(3, "ns")
    dut.rst_n.value = 0
    await ClockCycles(dut.clk, 3)

    # The inputs go idle with the reset's release, so that any state the reset
    # missed shows as an unknown output.
    unknown = set()
    for cycle in range(50):
        if cycle == 10:
            dut.rst_n.value = 1
            for name in INPUTS:
                getattr(dut, name).value = 0
        await RisingEdge(dut.clk)
        await Timer(1, "ns")
        for name in OUTPUTS:
            value = str(getattr(dut, name).value)
            for index, bit in enumerate(reversed(value)):
                if bit not in "01":
                    unknown.add((name, index))
    (bench_folder() / "unknown_outputs.txt").write_text(f"{len(unknown)}\n")
    names = sorted({name for name, _ in unknown})
    assert not unknown, f"{len(unknown)} output bits unknown after reset: {', '.join(names)}"


# -----------------------------------------------------------------------------
# Read-gate time-out with no strobe
# -----------------------------------------------------------------------------

@cocotb.test()
async def read_gate_timeout_without_strobe(dut):
    await start(dut)
    apb = Apb(dut)
    plant = Plant(dut, analog=None, lane=Lane(strobe=False))
    plant.idle()
    controller = Controller(dut, plant)
    cocotb.start_soon(controller.run())

    await apb.write(CONTROL, (CONTROL_RESET & ~(0x1F << 1)) | (STEP_BITS["gate"] << 1) | 1)
    status = await wait_training(dut, apb, 4000)
    controller.running = False
    assert status & 0xF == STATUS_GATE_TIME, f"status {status & 0xF}, expected the gate time-out"
    assert controller.reads > 0, "the sequencer asked for no read"


# -----------------------------------------------------------------------------
# Exact counts of injected PRBS errors
# -----------------------------------------------------------------------------

async def checked_reads(dut, apb, plant, bursts, inject=None, inject_at=4):
    """PRBS counts after `bursts` isolated reads with the slip and codes held.

    Returns PRBS_LOCKED, PRBS_ERRORS, the checked bits and the errors of each DQ.
    """
    await apb.write(CONTROL, (CONTROL_RESET & ~TRACK & ~REQUESTS_ON))
    await apb.write(SLIP, (10 << 16) | 6)
    await apb.write(OVERRIDE, 1 << 4)
    await ClockCycles(dut.clk, 8)
    await apb.write(CONTROL, (CONTROL_RESET & ~TRACK & ~REQUESTS_ON) | PRBS_CLEAR)
    await ClockCycles(dut.clk, 8)

    controller = Controller(dut, plant)
    for burst in range(bursts):
        if inject and burst == inject_at:
            plant.inject = list(inject)
        dut.read_arm.value = 1
        await ClockCycles(dut.clk, 2)
        dut.read_arm.value = 0
        await plant.burst(1)
        await ClockCycles(dut.clk, controller.gap_cycles)
    await ClockCycles(dut.clk, 20)

    locked = await apb.read(PRBS_LOCKED)
    errors = await apb.read(PRBS_ERRORS)
    bits = (await apb.read(PRBS_BITS_HI)) << 32 | await apb.read(PRBS_BITS_LO)
    per_dq = []
    for pair in range(DQ_COUNT // 2):
        value = await apb.read(DQ_ERRORS + 4 * pair)
        per_dq += [value & 0xFFFF, value >> 16]
    return locked, errors, bits, per_dq


@cocotb.test()
async def prbs_injected_error_counts(dut):
    await start(dut)
    apb = Apb(dut)
    plant = Plant(dut, analog=IdealAnalog(n1=2))
    plant.idle()

    bursts = 24
    injected = [dq + 1 for dq in range(DQ_COUNT)]
    locked, errors, bits, per_dq = await checked_reads(dut, apb, plant, bursts, inject=injected)

    assert sum(plant.inject) == 0, f"{sum(plant.inject)} errors were not injected"
    assert locked == 0xFF, f"checkers seeded {locked:#04x}, expected every DQ"
    assert errors == sum(injected), f"PRBS_ERRORS {errors}, injected {sum(injected)}"
    assert per_dq == injected, f"per-DQ errors {per_dq}, injected {injected}"
    assert bits == 16 * DQ_COUNT * (bursts - 1), f"{bits} bits checked, expected {16 * DQ_COUNT * (bursts - 1)}"


@cocotb.test()
async def prbs_stuck_dq_stays_unlocked(dut):
    await start(dut)
    apb = Apb(dut)
    stuck = 5
    plant = Plant(dut, analog=IdealAnalog(n1=2), lane=Lane(stuck_low=(stuck,)))
    plant.idle()

    bursts = 8
    locked, errors, bits, _ = await checked_reads(dut, apb, plant, bursts)

    expected = 0xFF & ~(1 << stuck)
    assert locked == expected, f"checkers locked {locked:#04x} with DQ {stuck} stuck low, expected {expected:#04x}"
    assert errors == 0, f"{errors} PRBS errors on the DQs that were not stuck"
    assert bits == 16 * (DQ_COUNT - 1) * (bursts - 1), f"{bits} bits checked, expected {16 * (DQ_COUNT - 1) * (bursts - 1)}"


# -----------------------------------------------------------------------------
# Bit 0 of every burst in word bit 0
# -----------------------------------------------------------------------------

async def send(dut, plant, count, gap_cycles):
    dut.read_arm.value = 1
    await ClockCycles(dut.clk, 2)
    dut.read_arm.value = 0 if count == 1 else 1
    await plant.burst(count)
    dut.read_arm.value = 0
    await ClockCycles(dut.clk, gap_cycles)


@cocotb.test()
async def bit_zero_alignment(dut):
    """Read-gate training at N1 of 2, 3 and 4, then isolated and seamless
    bursts and bursts at the shortest gap, every word compared."""
    misses = []
    for n1 in (2, 3, 4):
        await start(dut, clock=n1 == 2)
        apb = Apb(dut)
        plant = Plant(dut, analog=IdealAnalog(n1=n1))
        plant.idle()
        controller = Controller(dut, plant)
        task = cocotb.start_soon(controller.run())
        await apb.write(CONTROL, (CONTROL_RESET & ~(0x1F << 1) & ~TRACK) | (STEP_BITS["gate"] << 1) | 1)
        status = await wait_training(dut, apb, 3000)
        controller.running = False
        await ClockCycles(dut.clk, 40)
        task.cancel()
        if status & 0xF != STATUS_DONE:
            misses.append(f"N1 {n1}: gate training ended with status {status & 0xF}")
            continue
        slip = (await apb.read(SLIP)) & 0xF

        words = []
        monitor = cocotb.start_soon(collect_words(dut, words))
        plant.sent_words = []
        for count, gap in ((1, 6), (1, 6), (4, 6), (1, 5), (1, 5), (2, 5), (1, 5)):
            await send(dut, plant, count, gap)
        await ClockCycles(dut.clk, 20)
        monitor.cancel()
        if words != plant.sent_words:
            wrong = sum(1 for got, sent in zip(words, plant.sent_words) if got != sent)
            misses.append(f"N1 {n1} slip {slip}: {len(words)} words for {len(plant.sent_words)} sent, "
                          f"{wrong} differ")
    assert not misses, "; ".join(misses)


@cocotb.test()
async def gate_search_without_slip(dut):
    """DQ 3 one UI late at N1 of 2, and bursts of two groups at N1 of 8 with
    PATTERN set to a word that the DRAM does not send. Every slip from 0 to 8
    misses, so the gate step ends with the no-slip status."""
    misses = []
    for n1, late_dq, pattern in ((2, 3, None), (8, None, 0x1234)):
        await start(dut, clock=n1 == 2)
        apb = Apb(dut)
        skews = tuple(625e-12 if dq == late_dq else 0.0 for dq in range(DQ_COUNT))
        plant = Plant(dut, analog=IdealAnalog(n1=n1), lane=Lane(skew_s=skews))
        plant.idle()
        if pattern is not None:
            await apb.write(PATTERN, pattern)
        controller = Controller(dut, plant)
        task = cocotb.start_soon(controller.run())
        begin = cocotb.utils.get_sim_time("ns")
        await apb.write(CONTROL, (CONTROL_RESET & ~(0x1F << 1) & ~TRACK) | (STEP_BITS["gate"] << 1) | 1)
        status = await wait_training(dut, apb, 600)
        cycles = (cocotb.utils.get_sim_time("ns") - begin) / 10.0
        controller.running = False
        await ClockCycles(dut.clk, 20)
        task.cancel()
        slip = (await apb.read(SLIP)) & 0xF
        if status & 0xF != STATUS_NO_SLIP or slip != 8:
            misses.append(f"N1 {n1}: status {status & 0xF} at slip {slip} after {cycles:.0f} cycles "
                          f"and {controller.reads} reads")
    assert not misses, "; ".join(misses)


# -----------------------------------------------------------------------------
# Cases around the model
# -----------------------------------------------------------------------------

async def train(dut, apb, plant, steps=0x1F, traffic=0.0, limit_cycles=60000):
    """Full training with reads on request; returns status and word cycles."""
    controller = Controller(dut, plant, traffic=traffic)
    task = cocotb.start_soon(controller.run())
    await apb.write(CONTROL, (CONTROL_RESET & ~(0x1F << 1)) | (steps << 1) | 1)
    begin = cocotb.utils.get_sim_time("ns")
    status = await wait_training(dut, apb, limit_cycles)
    cycles = (cocotb.utils.get_sim_time("ns") - begin) / 10.0
    controller.running = False
    await ClockCycles(dut.clk, 20)
    task.cancel()
    return status, cycles


async def error_free_reads(dut, apb, plant, bursts=40):
    """PRBS errors over `bursts` isolated reads after a checker clear."""
    await apb.write(CONTROL, (CONTROL_RESET & ~REQUESTS_ON) | PRBS_CLEAR)
    await ClockCycles(dut.clk, 8)
    for _ in range(bursts):
        await send(dut, plant, 1, 6)
    await ClockCycles(dut.clk, 20)
    errors = await apb.read(PRBS_ERRORS)
    bits = (await apb.read(PRBS_BITS_HI)) << 32 | await apb.read(PRBS_BITS_LO)
    locked = await apb.read(PRBS_LOCKED)
    assert locked == (1 << DQ_COUNT) - 1, f"PRBS checkers locked on {locked:#04x} only after {bursts} reads"
    return errors, bits


def worst_sample_ps(plant, since=0):
    return max(abs(error) for _, _, error in plant.samples[since:]) * 1e12


def dither_ps(plant, since=0):
    """Largest peak-to-peak spread of one DQ's sampling instant, either phase."""
    spans = {}
    for dq, phase, error in plant.samples[since:]:
        low, high = spans.get((dq, phase), (error, error))
        spans[(dq, phase)] = (min(low, error), max(high, error))
    return max(high - low for low, high in spans.values()) * 1e12


def sample_summary(plant, since=0):
    """Mean and extremes of the sampling error in ps for each phase."""
    parts = []
    for phase, name in ((0, "even"), (1, "odd")):
        errors = [error * 1e12 for _, which, error in plant.samples[since:] if which == phase]
        parts.append(f"{name} mean {sum(errors) / len(errors):+.1f} range {min(errors):+.1f} to {max(errors):+.1f}")
    return ", ".join(parts)


def running_case():
    """Name of the case whose body is on the call stack."""
    bodies = {value.func.__code__ for value in globals().values()
              if inspect.iscoroutinefunction(getattr(value, "func", None))}
    frame = inspect.currentframe()
    while frame is not None:
        if frame.f_code in bodies:
            return frame.f_code.co_name
        frame = frame.f_back
    raise RuntimeError("a figure was recorded outside a case")


def record(name, value):
    # Each case writes a file of its own, so that the figures of a failed case can be dropped.
    folder = Path(os.environ.get("LOGIC_FIGURES_DIR", bench_folder()))
    with open(folder / f"{running_case()}.figures.txt", "a") as handle:
        handle.write(f"{name} = {value:.6g}\n")


def record_phases(prefix, samples):
    """Mean and worst error of each phase as figures; returns the worst of both."""
    phases = phase_errors_ps(samples)
    for name, (mean, worst) in phases.items():
        record(f"{prefix}_{name}_mean_ps", mean)
        record(f"{prefix}_{name}_ps", worst)
    return max(worst for _, worst in phases.values())


def model_plant(**options):
    from rx.model import plant_from_file
    options.setdefault("gbps", float(os.environ.get("LOGIC_MODEL_GBPS", "1.6")))
    options.setdefault("vddq", float(os.environ.get("LOGIC_MODEL_VDDQ", "0.6")))
    return plant_from_file(MODEL_FIT, **options)


def model_lane(seed, offset_sigma_v=8e-3, skew_span_s=15e-12, **changes):
    """A byte lane with seeded skews and raw slicer offsets."""
    draw = random.Random(seed)
    lane = Lane(
        skew_s=tuple(draw.uniform(-skew_span_s, skew_span_s) for _ in range(DQ_COUNT)),
        offset_v=tuple((draw.gauss(0, offset_sigma_v), draw.gauss(0, offset_sigma_v)) for _ in range(DQ_COUNT + 1)),
        seed=seed,
    )
    for name, value in changes.items():
        setattr(lane, name, value)
    return lane


async def trained_lane(dut, lane, conditions=None, plant_options=None, steps=0x1F, clock=True):
    await start(dut, clock=clock)
    apb = Apb(dut)
    plant = Plant(dut, analog=ModelAnalog(model_plant(**(plant_options or {}))), lane=lane, conditions=conditions)
    plant.idle()
    status, cycles = await train(dut, apb, plant, steps)
    return apb, plant, status, cycles


def assert_no_open_coarse_change(plant):
    assert plant.coarse_changes_open == 0, (f"a coarse code changed {plant.coarse_changes_open} times with the gate "
                                            f"open: {plant.coarse_change_log[:3]}")


def signed5(value):
    return value - 32 if value & 16 else value


async def lock_figures(apb, plant, status):
    """N1 and the line's headroom on both sides of the trained stage 1 code."""
    code = (await apb.read(STAGE1)) & 0x1FF
    model = plant.analog.plant
    n1 = lock_n1(model, code, plant.lane.strobe_delay_s)
    falling = (status >> 11) & 1
    assert n1 % 2 == falling, f"stage 1 locked at code {code}, N1 = {n1}, with the falling bit {falling}"
    low_ps, high_ps = headroom_ps(model.line, code)
    record("n1", n1)
    record("headroom_low_ps", low_ps)
    record("headroom_high_ps", high_ps)
    return n1, low_ps, high_ps


@cocotb.test()
async def full_training(dut):
    lane = model_lane(seed=11)
    apb, plant, status, cycles = await trained_lane(dut, lane)
    assert status & 0xF == STATUS_DONE, f"training ended with status {status & 0xF}"
    record("training_time_us", cycles / 100.0)
    failed = await apb.read(CAL_FAIL)
    assert failed == 0, f"calibration flagged slicers {failed:#x} inside trim reach"

    n1, low_ps, high_ps = await lock_figures(apb, plant, status)
    half_ui_ps = plant.analog.ui_s / 2 * 1e12
    assert 2 <= n1 <= 4, f"stage 1 locked at N1 = {n1}"
    assert min(low_ps, high_ps) > half_ui_ps, \
        f"the lock leaves {low_ps:.0f} ps below and {high_ps:.0f} ps above it, less than half a UI"
    window = await apb.read(WINDOW)
    assert not status & WINDOW_AT_END and 0 < window & 0x1FF and window >> 16 < 511, \
        f"strobe window {window & 0x1FF} to {window >> 16} with the line-end flag {(status >> 13) & 1}"

    since = len(plant.samples)
    errors, bits = await error_free_reads(dut, apb, plant)
    worst = worst_sample_ps(plant, since)
    record("trained_worst_ps", worst)
    assert bits > 0 and errors == 0, f"{errors} PRBS errors in {bits} bits after training"
    assert worst <= 40, f"a sampling instant lies {worst:.1f} ps from its eye centre after training ({sample_summary(plant, since)})"
    assert_no_open_coarse_change(plant)


@cocotb.test()
async def offset_beyond_trim_reach(dut):
    probe = ModelAnalog(model_plant())
    reach = 32 * probe.trim_step_v
    lane = model_lane(seed=12)
    offsets = list(lane.offset_v)
    offsets[5] = (1.5 * reach, offsets[5][1])
    lane.offset_v = tuple(offsets)
    apb, plant, status, cycles = await trained_lane(dut, lane)
    failed = await apb.read(CAL_FAIL)
    assert failed == 1 << 10, f"CAL_FAIL reads {failed:#x}, expected only DQ 5 even ({1 << 10:#x})"
    trim = await apb.read(TRIM + 4 * 5)
    assert trim & 0x3F == 0x20, f"DQ 5 even trim ends at code {trim & 0x3F:#x}, not at its low limit -32"
    assert status & 0xF == STATUS_DONE, f"training of the other DQs ended with status {status & 0xF}"


@cocotb.test()
async def lock_points_n1_and_polarity(dut):
    """The strobe's path made 0.5 UI shorter to 1.5 UI longer moves the first
    crossing with room to N1 of 2, 3 and 4, rising and falling."""
    misses = []
    seen = set()
    for extra_ui in (-0.5, 0.0, 0.5, 1.0, 1.5):
        lane = model_lane(seed=13, strobe_delay_s=extra_ui * 625e-12)
        apb, plant, status, cycles = await trained_lane(dut, lane, clock=extra_ui == -0.5)
        if status & 0xF != STATUS_DONE:
            misses.append(f"extra {extra_ui} UI: status {status & 0xF}")
            continue
        falling = (status >> 11) & 1
        code = (await apb.read(STAGE1)) & 0x1FF
        n1 = lock_n1(plant.analog.plant, code, lane.strobe_delay_s)
        seen.add((n1, falling))
        if n1 % 2 != falling:
            misses.append(f"extra {extra_ui} UI: N1 = {n1} at code {code} with the falling bit {falling}")
        errors, bits = await error_free_reads(dut, apb, plant, bursts=12)
        if errors or not bits:
            misses.append(f"extra {extra_ui} UI, N1 = {n1}, crossing {(status >> 8) & 7}: "
                          f"{errors} errors in {bits} bits")
        assert_no_open_coarse_change(plant)
    if {n1 for n1, _ in seen} != {2, 3, 4}:
        misses.append(f"lock points seen (N1, falling) {sorted(seen)}, not N1 of 2, 3 and 4")
    assert not misses, "; ".join(misses)


# -----------------------------------------------------------------------------
# Tracking
# -----------------------------------------------------------------------------

async def run_traffic(dut, plant, duration_ns, traffic=0.25, stream=False):
    """Reads for duration_ns, with the logic's own keep-alive and gap requests."""
    controller = Controller(dut, plant, traffic=traffic, stream=stream)
    task = cocotb.start_soon(controller.run())
    await Timer(duration_ns, "ns")
    controller.running = False
    await ClockCycles(dut.clk, 30)
    task.cancel()
    return controller.reads


class Ramp:
    """Supply and temperature that move linearly from a start time."""

    def __init__(self, start_ns, vdd=(1.2, 1.2), temp=(27.0, 27.0), vdd_ns=10000.0, temp_ns=10000.0):
        self.start_ns = start_ns
        self.vdd_span = vdd
        self.temp_span = temp
        self.vdd_ns = vdd_ns
        self.temp_ns = temp_ns

    @staticmethod
    def along(span, fraction):
        fraction = min(max(fraction, 0.0), 1.0)
        return span[0] + (span[1] - span[0]) * fraction

    def vdd(self, time_ns):
        return self.along(self.vdd_span, (time_ns - self.start_ns) / self.vdd_ns)

    def temp(self, time_ns):
        return self.along(self.temp_span, (time_ns - self.start_ns) / self.temp_ns)


async def tracked_samples(dut, ramp, stream, seed, settle_ns=0.0, duration_ns=12000.0, clock=True):
    """Train at 1.2 V and 27 C, then follow the ramp; the samples taken on it."""
    lane = model_lane(seed=seed)
    apb, plant, status, cycles = await trained_lane(dut, lane, conditions=Conditions(), clock=clock)
    assert status & 0xF == STATUS_DONE, f"training ended with status {status & 0xF}"
    ramp.start_ns = cocotb.utils.get_sim_time("ns") + settle_ns
    plant.conditions = Conditions(vdd=ramp.vdd, temp=ramp.temp)
    since = len(plant.samples)
    codes_before = plant.bursts
    await run_traffic(dut, plant, settle_ns + duration_ns, traffic=0.25, stream=stream)
    assert plant.bursts > codes_before, "no read reached the lane while tracking"
    assert_no_open_coarse_change(plant)
    return plant.samples[since:]


@cocotb.test()
async def tracking_ramp_bursty(dut):
    """60 mV down over 10 us and 27 to 105 C, 25% reads and the keep-alive."""
    samples = await tracked_samples(dut, Ramp(0, vdd=(1.2, 1.14), temp=(27.0, 105.0)), stream=False, seed=21)
    worst = record_phases("tracking_bursty", samples)
    record("tracking_bursty_ps", worst)
    assert worst <= 40, f"worst sampling error {worst:.1f} ps over the ramp with 25% reads"


@cocotb.test()
async def tracking_ramp_stream(dut):
    """The same ramp under a 100% read stream, where stale votes must be dropped."""
    samples = await tracked_samples(dut, Ramp(0, vdd=(1.2, 1.14), temp=(27.0, 105.0)), stream=True, seed=22)
    worst = record_phases("tracking_stream", samples)
    record("tracking_stream_ps", worst)
    assert worst <= 40, f"worst sampling error {worst:.1f} ps over the ramp with a 100% read stream"


class Legs:
    """Ramps one after another, each from the end of the one before."""

    def __init__(self, *ramps):
        self.ramps = ramps

    def leg(self, time_ns):
        current = self.ramps[0]
        for ramp in self.ramps[1:]:
            if time_ns >= ramp.start_ns:
                current = ramp
        return current

    def vdd(self, time_ns):
        return self.leg(time_ns).vdd(time_ns)

    def temp(self, time_ns):
        return self.leg(time_ns).temp(time_ns)


@cocotb.test()
async def tracking_ramp_reverse(dut):
    """The ramp to 1.14 V and 105 C, then back at the same rates to 1.26 V and
    -40 C with 25% reads, measured on the way back."""
    lane = model_lane(seed=27)
    apb, plant, status, cycles = await trained_lane(dut, lane, conditions=Conditions())
    assert status & 0xF == STATUS_DONE, f"training ended with status {status & 0xF}"
    begin = cocotb.utils.get_sim_time("ns")
    out = Ramp(begin, vdd=(1.2, 1.14), temp=(27.0, 105.0))
    back = Ramp(begin + REVERSE_TURN_NS, vdd=(1.14, 1.26), temp=(105.0, -40.0),
                vdd_ns=REVERSE_VDD_NS, temp_ns=REVERSE_TEMP_NS)
    path = Legs(out, back)
    plant.conditions = Conditions(vdd=path.vdd, temp=path.temp)
    await run_traffic(dut, plant, REVERSE_TURN_NS, traffic=0.25)
    since = len(plant.samples)
    await run_traffic(dut, plant, REVERSE_VDD_NS + 2000.0, traffic=0.25)
    assert len(plant.samples) > since, "no read reached the lane on the way back"
    assert_no_open_coarse_change(plant)
    worst = record_phases("tracking_reverse", plant.samples[since:])
    record("tracking_reverse_ps", worst)
    assert worst <= 40, f"worst sampling error {worst:.1f} ps over the reverse ramp with 25% reads"


@cocotb.test()
async def stream_dither(dut):
    """A 100% read stream at constant conditions: the codes dither by a step at most."""
    lane = model_lane(seed=23)
    apb, plant, status, cycles = await trained_lane(dut, lane)
    assert status & 0xF == STATUS_DONE, f"training ended with status {status & 0xF}"
    positions = []
    segments = []

    async def watch():
        while True:
            await RisingEdge(dut.clk)
            codes = read_codes(dut)
            positions.append(codes.stage1)
            segments.append(sum(codes.segments))

    watcher = cocotb.start_soon(watch())
    since = len(plant.samples)
    await run_traffic(dut, plant, 20000.0, stream=True)
    watcher.cancel()
    stage1 = max(positions) - min(positions)
    stage2 = max(segments) - min(segments)
    record("dither_stage1_steps", stage1)
    record("dither_stage2_steps", stage2)
    spread = dither_ps(plant, since)
    record("dither_ps", spread)
    worst = worst_sample_ps(plant, since)
    assert spread <= 15, (f"sampling instants dither {spread:.1f} ps peak to peak "
                          f"({stage1} stage 1 steps, {stage2} stage 2 segment steps)")
    assert worst <= 40, f"worst sampling error {worst:.1f} ps in the stream"


@cocotb.test()
async def centring_with_duty_error_and_skew(dut):
    """A 24 ps strobe duty error and every DQ 40 ps late: centring lands each
    phase within half a split step of the model's eye centre."""
    lane = model_lane(seed=24, offset_sigma_v=0.0, skew_span_s=0.0)
    lane.skew_s = (40e-12,) * DQ_COUNT
    apb, plant, status, cycles = await trained_lane(dut, lane, plant_options={"duty_error_s": 24e-12})
    assert status & 0xF == STATUS_DONE, f"training ended with status {status & 0xF}"
    since = len(plant.samples)
    errors, bits = await error_free_reads(dut, apb, plant, bursts=8)
    centre = sum(error for _, _, error in plant.samples[since:]) / len(plant.samples[since:]) * 1e12
    record("centring_offset_ps", centre)
    means = await centred_phases(apb, plant, since, "centring")
    assert errors == 0, f"{errors} PRBS errors after centring"
    assert_within_half_split(means)


@cocotb.test()
async def centring_window_at_line_end(dut):
    """HEADROOM 0 at 1.26 V and -40 C, where the lock step measures a UI of
    96 codes, and 245 ps more strobe path put the lock below code 48, so the
    centring sweep starts at code 0. DQs 150 ps early move the window onto it
    and its centre more than 8 codes below the lock."""
    fast = Conditions(vdd=lambda time_ns: 1.26, temp=lambda time_ns: -40.0)
    lane = model_lane(seed=26, skew_span_s=5e-12, strobe_delay_s=245e-12)
    lane.skew_s = tuple(skew - 150e-12 for skew in lane.skew_s)
    await start(dut)
    apb = Apb(dut)
    plant = Plant(dut, analog=ModelAnalog(model_plant()), lane=lane, conditions=fast)
    plant.idle()
    await apb.write(TRAIN_CONFIG, CONFIG_RESET & ~0xFF)
    status, cycles = await train(dut, apb, plant)
    assert status & 0xF == STATUS_DONE, f"training ended with status {status & 0xF}"

    # window and flags as trained
    lock = int(dut.train.lock_code.value)
    ui_codes = (status >> 16) & 0x1FF
    window = await apb.read(WINDOW)
    first, last = window & 0x1FF, window >> 16
    offset = first + (last - first) // 2 - lock
    split = signed5(((await apb.read(STAGE2)) >> 8) & 0x1F)
    record("line_end_lock_code", lock)
    record("line_end_split", split)
    record("line_end_window_high", last)
    assert lock < ui_codes // 2, f"lock code {lock} with a UI of {ui_codes} codes leaves the sweep inside the line"
    assert offset < -8, f"window {first} to {last} centred {offset:+d} codes from lock code {lock}, within the split"
    assert first == 0 and status & WINDOW_AT_END, \
        f"window {first} to {last} around lock code {lock}, line-end flag {(status >> 13) & 1}"
    assert bool(status & SPLIT_LIMITED) == (abs(offset) > 8) and split == max(-8, min(8, offset)), \
        (f"window centre {offset:+d} codes from lock code {lock} gives split {split} and limited flag "
         f"{(status >> 12) & 1}")

    # Vref search and reads after the flag
    vref_window = await apb.read(VREF_WINDOW)
    vref_low, vref_high = vref_window & 0x3F, (vref_window >> 8) & 0x3F
    vref = (await apb.read(VREF)) & 0x3F
    assert vref_low <= vref <= vref_high, f"Vref code {vref} outside the Vref window {vref_low} to {vref_high}"
    since = len(plant.samples)
    errors, bits = await error_free_reads(dut, apb, plant, bursts=12)
    record("line_end_worst_ps", worst_sample_ps(plant, since))
    assert bits > 0 and errors == 0, f"{errors} PRBS errors in {bits} bits after training"
    assert_no_open_coarse_change(plant)


# -----------------------------------------------------------------------------
# Centring in split steps
# -----------------------------------------------------------------------------

def phase_means_ps(plant, since=0):
    """Mean sampling error of the even and of the odd phase in ps."""
    means = []
    for phase in (0, 1):
        errors = [error for _, which, error in plant.samples[since:] if which == phase]
        if not errors:
            raise AssertionError(f"no sample of the {('even', 'odd')[phase]} phase to average")
        means.append(sum(errors) / len(errors) * 1e12)
    return means


def split_steps_ps(plant, stage1, base):
    """Mean move of the even and odd sampling instants for one split step,
    over the split's whole range at this stage 1 code and stage 2 base."""
    model = plant.analog.plant
    low = model.tap_instants(stage1, (base - 8, base + 8, base - 8, base + 8), 1.2, 27.0)
    high = model.tap_instants(stage1, (base + 8, base - 8, base + 8, base - 8), 1.2, 27.0)
    return [(late - early) / 16 * 1e12 for early, late in zip(low, high)]


async def centred_phases(apb, plant, since, name):
    """Phase means, split steps and split after centring, with their figures."""
    stage2 = await apb.read(STAGE2)
    split = signed5((stage2 >> 8) & 0x1F)
    means = phase_means_ps(plant, since)
    steps = split_steps_ps(plant, read_codes(plant.dut).stage1, stage2 & 0x3F)
    record(f"{name}_split", split)
    record(f"{name}_even_ps", means[0])
    record(f"{name}_odd_ps", means[1])
    return list(zip(("even", "odd"), means, steps))


def assert_within_half_split(phases):
    misses = [f"{name} {mean:+.1f} ps" for name, mean, step in phases if abs(mean) > step / 2]
    steps = ", ".join(f"{step / 2:.1f}" for _, _, step in phases)
    assert not misses, f"mean sampling error {', '.join(misses)} after centring, half a split step {steps} ps"


@cocotb.test()
async def centring_twice(dut):
    """Centring alone after full training, on a lane whose DQs are 20 ps late
    so that the trained split lies well away from 0. The second centring must
    leave each phase within one split step of where the first left it."""
    lane = model_lane(seed=28, skew_span_s=5e-12)
    lane.skew_s = tuple(skew + 20e-12 for skew in lane.skew_s)
    apb, plant, status, cycles = await trained_lane(dut, lane)
    assert status & 0xF == STATUS_DONE, f"training ended with status {status & 0xF}"
    since = len(plant.samples)
    errors, bits = await error_free_reads(dut, apb, plant, bursts=8)
    first = await centred_phases(apb, plant, since, "centring_first")
    assert bits > 0 and errors == 0, f"{errors} PRBS errors in {bits} bits after training"

    status, cycles = await train(dut, apb, plant, steps=STEP_BITS["centre"])
    assert status & 0xF == STATUS_DONE, f"centring alone ended with status {status & 0xF}"
    since = len(plant.samples)
    errors, bits = await error_free_reads(dut, apb, plant, bursts=8)
    second = await centred_phases(apb, plant, since, "centring_second")
    assert bits > 0 and errors == 0, f"{errors} PRBS errors in {bits} bits after centring again"

    moves = [(name, after - before, step) for (name, before, step), (_, after, _) in zip(first, second)]
    record("centring_twice_move_ps", max(abs(move) for _, move, _ in moves))
    misses = [f"{name} {move:+.1f} ps" for name, move, step in moves if abs(move) > step]
    assert not misses, (f"the second centring moved {', '.join(misses)}, more than one split step "
                        f"({', '.join(f'{step:.1f}' for _, _, step in moves)} ps)")


@cocotb.test()
async def centring_split_near_six(dut):
    """Every DQ 25 ps late and no duty error put the eye centre about six split
    steps after the lock point. Centring must set a split of 5 to 7 without the
    limit flag and land each phase within half a split step of the centre."""
    lane = model_lane(seed=27, offset_sigma_v=0.0, skew_span_s=0.0)
    lane.skew_s = (25e-12,) * DQ_COUNT
    apb, plant, status, cycles = await trained_lane(dut, lane)
    assert status & 0xF == STATUS_DONE, f"training ended with status {status & 0xF}"
    since = len(plant.samples)
    errors, bits = await error_free_reads(dut, apb, plant, bursts=8)
    phases = await centred_phases(apb, plant, since, "centring_six")
    split = signed5(((await apb.read(STAGE2)) >> 8) & 0x1F)
    assert bits > 0 and errors == 0, f"{errors} PRBS errors in {bits} bits after centring"
    assert 5 <= split <= 7 and not status & SPLIT_LIMITED, \
        f"split {split} with the limited flag {(status >> 12) & 1}, expected 5 to 7"
    assert_within_half_split(phases)


@cocotb.test()
async def tracking_settled_grid(dut):
    """Trained at 1.2 V and 27 C, then held at each point of the supply and
    temperature grid with 25% reads until settled."""
    lane = model_lane(seed=25)
    apb, plant, status, cycles = await trained_lane(dut, lane)
    assert status & 0xF == STATUS_DONE, f"training ended with status {status & 0xF}"
    worst = 0.0
    where = None
    measured = []
    for vdd in (1.14, 1.2, 1.26):
        for temp in (-40.0, 27.0, 105.0):
            plant.conditions = Conditions(vdd=lambda time_ns, vdd=vdd: vdd, temp=lambda time_ns, temp=temp: temp)
            await run_traffic(dut, plant, GRID_SETTLE_NS, traffic=0.25)
            since = len(plant.samples)
            await run_traffic(dut, plant, GRID_MEASURE_NS, traffic=0.25)
            measured += plant.samples[since:]
            point = worst_sample_ps(plant, since)
            if point > worst:
                worst, where = point, (vdd, temp)
    record_phases("tracking_grid", measured)
    record("tracking_grid_ps", worst)
    assert_no_open_coarse_change(plant)
    assert worst <= 40, f"worst settled sampling error {worst:.1f} ps at {where[0]} V and {where[1]} C"
