# =============================================================================
# lane.py                      Transistor read lane at one corner
# =============================================================================

import json
import shutil
import sys
from dataclasses import asdict, dataclass, field
from os import environ
from time import process_time

import numpy as np

from rx import deck, measure
from rx.plots import plot_eye
from rx.rawfile import read_raw
from rx.vcd import bus_values, read_vcd
from rx.spice import SimulationError, corner_from_environment, run_deck, run_statistics
from rx.stimulus import build_stream

SEED = 0x7F
GATE_COUNT = 10
PREAMBLE_EDGES = 2

# The deserialiser loads its first group on the third gated rising edge, with
# the decisions of the four edges before it. The first two of them never came
# (edges -1 and 0), so the first register bit counts as sampled on edge -1 and
# the slip drops it together with the preamble bits.
FIRST_SAMPLED_EDGE = -1

# Trapezoidal integration with a looser truncation check, on KLU. The 5 ps
# ceiling keeps the lock-point delays within 0.3 ps of a run at ngspice's
# default tolerances, where a 20 ps ceiling moved them by 4 to 5 ps. Every deck
# starts from uic after an idle lead-in, because the operating point of the
# whole lane took longer than 7 ns of its transient.
TRAN_OPTIONS = ".option method=trap trtol=40 reltol=5e-3 klu"
TRAN_STEP    = "5p"

# The lane deck holds XSPICE bridges, and ngspice then cuts trtol to 1 unless
# xtrtol is set, which took 1.6 times the iterations. The run stops
# LANE_TAIL_UI after the last postamble, once the last word has been flagged.
LANE_OPTIONS = ".option method=trap reltol=5e-3 abstol=1e-10 vntol=1e-4 klu"
LANE_XTRTOL  = 7
LANE_STEP    = "20p"
LANE_TAIL_UI = 8

# Strobe edges of a stage 1 run. Its margin covers the driver and channel,
# which put each pad edge about 0.43 ns after its source edge.
FRONT_FIRST       = 2
FRONT_EDGES       = 5
STROBE_EDGE_V     = 0.05
FIRST_ALLOWANCE_S = 1.5e-9
FRONT_MARGIN_S    = 0.6e-9

# search steps, and first guesses from the typical corner
SECANT_RUNS           = 4
WINDOW_UI             = 0.45
BRACKET_UI            = 0.05
SLICER_GUESS_UI       = 0.3
SLOPE_GUESS_S         = 7e-12
QUARTER_SLOPE_GUESS_S = 28e-12


@dataclass
class Codes:
    vref_select: int = 0
    vref_v: float = 0.0
    trim_even: int = 0
    trim_odd: int = 0
    trim_pd1: int = 0
    n1: int = 2
    dcdl: int = 0
    dcdl_q: int = 0
    split: int = 0
    gate_count: int = GATE_COUNT
    slip: int = 0
    how: dict = field(default_factory=dict)


# -----------------------------------------------------------------------------
# Netlist of the lane
# -----------------------------------------------------------------------------

def pads(pins=("dq", "dqs_t", "dqs_c")):
    # Every termination enable is a logic level from its block's supply rail.
    rail = {"dq": "vdd_dq", "dqs_t": "vdd_stb", "dqs_c": "vdd_stb"}
    lines = ["* pads with termination on"]
    lines += [f"xpad_{pin} pad_{pin} {rail[pin]} {rail[pin]} 0 dq_pad" for pin in pins]
    return "\n".join(lines)


def reference(codes):
    taps = deck.rails(deck.one_hot(codes.vref_select, deck.VREF_TAPS), "vdd_dq")
    lines = ["* reference", f"xvref {taps} vref vdd_dq 0 vref_ladder"]

    # The tap and its 1 pF decoupling settle with a time constant of about
    # 2.2 ns, so vref starts at its tap voltage instead of zero. The kit's MIM
    # capacitor sits behind a series resistor, and its inner node needs the
    # same start or it pulls vref back to zero.
    if codes.vref_v > 0:
        lines.append(f".ic v(vref)={codes.vref_v:.5f} v(xvref.xcdec.1)={codes.vref_v:.5f}")
    return "\n".join(lines)


def data_sampler(codes):
    even = deck.rails(deck.signed(codes.trim_even, deck.TRIM_BITS), "vdd_dq")
    odd = deck.rails(deck.signed(codes.trim_odd, deck.TRIM_BITS), "vdd_dq")
    return f"* data sampler\nxsamp pad_dq vref clk_e clk_o 0 {even} {odd} q_even q_odd vdd_dq 0 dq_sampler"


def strobe_front(codes):
    """Strobe receiver, gate, stage 1 line and PD1."""
    count = deck.rails(deck.binary(codes.gate_count, 4), "vdd_stb")
    line = deck.line_code(codes.dcdl, deck.DCDL_COARSE, "vdd_stb")
    pd1 = deck.rails(deck.signed(codes.trim_pd1, deck.TRIM_BITS), "vdd_stb")
    unused = deck.rails([0] * deck.TRIM_BITS, "vdd_stb")
    return "\n".join([
        "* strobe receiver, gate and stage 1",
        "xdqs_rx pad_dqs_t pad_dqs_c dqs_rx_out vdd_stb 0 dqs_rx",
        f"xgate dqs_rx_out arm {count} gated gate_open vdd_stb 0 dqs_gate",
        "* the gate has no reset and starts closed",
        ".ic v(gate_open)=0",
        f"xdcdl gated dqs_edge {line} vdd_stb 0 dcdl",
        "",
        "* PD1 clocked through a sampling-clock buffer; its odd slicer idles",
        "xbuf_pd1 dqs_edge clk_pd1 vdd_stb 0 clkbuf",
        f"xpd1 pad_dqs_t pad_dqs_c clk_pd1 0 0 {pd1} {unused} q_pd1 q_pd1_odd vdd_stb 0 dq_sampler",
    ])


def strobe_quarter(codes):
    """Stage 2: four segments, sampling taps and PD2."""
    base = codes.dcdl_q
    long_code = deck.line_code(base + codes.split, deck.DCDL_Q_COARSE, "vdd_stb")
    short_code = deck.line_code(base - codes.split, deck.DCDL_Q_COARSE, "vdd_stb")
    return "\n".join([
        "* stage 2 segments",
        f"xseg_a dqs_edge tap_a {long_code} vdd_stb 0 dcdl_q",
        f"xseg_b tap_a    tap_b {short_code} vdd_stb 0 dcdl_q",
        f"xseg_c tap_b    tap_c {long_code} vdd_stb 0 dcdl_q",
        f"xseg_d tap_c    tap_d {short_code} vdd_stb 0 dcdl_q",
        "",
        "* sampling taps; b and d carry equal buffers so every segment sees one load",
        "xbuf_e tap_a clk_e   vdd_stb 0 clkbuf",
        "xbuf_b tap_b clk_b   vdd_stb 0 clkbuf",
        "xbuf_o tap_c clk_o   vdd_stb 0 clkbuf",
        "xbuf_d tap_d clk_d   vdd_stb 0 clkbuf",
        "xpd2   tap_d dqs_edge q_pd2 vdd_stb 0 pd2",
    ])


def supplies():
    return "\n".join([
        "* supplies: one DQ path, the strobe path, and bench logic",
        "vdq  vdd_dq  0 {vdd}",
        "vstb vdd_stb 0 {vdd}",
        "vlog vdd_log 0 {vdd}",
    ])


def read_logic(windows, name, node, corner):
    """A read-logic output with real edges behind 200 ohm."""
    points = deck.logic_pwl(windows, corner.vdd)
    return "\n".join([
        deck.pwl_source(f"v{name}", f"{node}_src", points),
        f"r{name} {node}_src {node} 200",
    ])


def header(title, corner):
    return "\n".join([
        title,
        f".include {corner.header}",
        f".include {corner.netlist}",
        deck.bench_includes(),
    ])


# -----------------------------------------------------------------------------
# Calibration: stage 1
# -----------------------------------------------------------------------------

def strobe_front_deck(corner, stream, codes, raw_name="front.raw", allowance_s=FIRST_ALLOWANCE_S):
    """The run stops once the PD1 clock edge of strobe edge FRONT_EDGES can
    have passed, allowance_s being the longest pad-to-clock delay expected."""
    burst = stream.bursts[0]
    stop = burst.dqs_rise_s[FRONT_EDGES] + allowance_s + FRONT_MARGIN_S
    return "\n".join([
        header("stage 1 lock point of the strobe path", corner),
        supplies(),
        deck.far_end(stream, pins=("dqs_t", "dqs_c")),
        pads(("dqs_t", "dqs_c")),
        read_logic([(burst.arm_rise_s, stop)], "arm", "arm", corner),
        strobe_front(codes),
        TRAN_OPTIONS,
        ".control",
        f"tran {TRAN_STEP} {stop:.4e} 0 {TRAN_STEP} uic",
        f"write {raw_name} v(pad_dqs_t) v(pad_dqs_c) v(clk_pd1) v(q_pd1) v(gated) v(xpd1.pre_p) v(xpd1.pre_n)",
        ".endc",
        ".end",
    ])


class ShortRun(SimulationError):
    """A stage 1 run that stopped before its last PD1 clock edge."""


def strobe_edges(time, differential):
    """Rising zero crossings of a strobe that idles at zero.

    An idle strobe has both legs low, so its differential wanders about zero.
    An edge counts where the differential rises through +STROBE_EDGE_V, and its
    time is the last zero crossing before that.
    """
    marks = measure.crossings_s(time, differential, STROBE_EDGE_V, "rise")
    zeros = measure.crossings_s(time, differential, 0.0, "rise")
    edges = []
    for mark in marks:
        before = zeros[zeros <= mark]
        edges.append(before[-1] if len(before) and mark - before[-1] < 1e-9 else mark)
    return np.array(edges)


def front_result(raw, corner, stream, n1):
    """Lock-point delay, PD1 preamp delay and PD1 decisions of a stage 1 run."""
    time = raw["time"]
    pad = raw["v(pad_dqs_t)"] - raw["v(pad_dqs_c)"]
    preamp = raw["v(xpd1.pre_p)"] - raw["v(xpd1.pre_n)"]
    sources = strobe_edges(time, pad)
    preamp_rise = strobe_edges(time, preamp)
    clock_rise = measure.crossings_s(time, raw["v(clk_pd1)"], corner.vdd / 2, "rise")

    # Edges from the start-up settling come before the first strobe edge.
    if len(sources):
        clock_rise = clock_rise[clock_rise > sources[0]]
    if min(len(sources), len(clock_rise)) < FRONT_EDGES + 1:
        raise ShortRun(f"stage 1 run passed {len(clock_rise)} clock edges of {len(sources)}")
    used = range(FRONT_FIRST, FRONT_EDGES)

    # PD1 clock behind its own source edge, and the preamp's own delay
    delay_s = float(np.mean([clock_rise[k] - sources[k] for k in used]))
    preamp_s = float(np.median([preamp_rise[preamp_rise > t][0] - t for t in sources[FRONT_FIRST:FRONT_EDGES]]))

    # PD1 decisions, read just before the next clock edge
    decisions = held_values(time, raw["v(q_pd1)"], [clock_rise[k + 1] for k in used], corner.vdd, 0.1 * corner.ui_s)
    late_value = 1 if n1 % 2 == 0 else 0
    late = sum(1 for value in decisions if value == late_value) > len(decisions) / 2
    return delay_s, preamp_s, late, decisions


def lock_stage1(corner, stream, codes, folder):
    """N1 and the dcdl code at PD1's transition.

    The slicer samples later than its clock edge, so the search aims the PD1
    clock SLICER_GUESS_UI ahead of the lock crossing. A secant on the measured
    delay gets there, steps that double from BRACKET_UI find a code on each
    side of PD1's transition, and a bisection ends on the first late code.
    Only decisions within WINDOW_UI of the aim count, because PD1's decision
    is monotonic in the code over less than one UI.
    """
    ui = corner.ui_s
    last = deck.DCDL_COARSE * (deck.FINE_LOADS + 1) - 1
    cpu = {"s": 0.0}
    raws = {}
    state = {"n1": 2}

    def expected_delay(code):
        known = sorted(raws)
        if not known:
            return FIRST_ALLOWANCE_S
        if len(known) == 1:
            return result(known[0])[0] + 1.5 * SLOPE_GUESS_S * abs(code - known[0])
        nearest = sorted(known, key=lambda c: abs(c - code))[:2]
        (c0, d0), (c1, d1) = [(c, result(c)[0]) for c in sorted(nearest)]
        return d0 + (d1 - d0) / (c1 - c0) * (code - c0)

    def probe(code):
        if code not in raws:
            allowance = 1.1 * expected_delay(code) + 0.1e-9
            for attempt in range(3):
                name = f"front_{code}"
                trial = Codes(**{**asdict(codes), "dcdl": code})
                log, cpu_s = run_deck(strobe_front_deck(corner, stream, trial, f"{name}.raw", allowance),
                                      folder, name, [f"{name}.raw"])
                cpu["s"] += cpu_s
                raw = read_raw(folder / f"{name}.raw")
                try:
                    front_result(raw, corner, stream, state["n1"])
                except ShortRun:
                    if attempt == 2:
                        raise
                    allowance += 4 * ui
                    continue
                raws[code] = raw
                break
        return result(code)

    def result(code):
        return front_result(raws[code], corner, stream, state["n1"])

    def slope_near(code):
        others = [c for c in raws if c != code]
        if not others:
            return SLOPE_GUESS_S
        other = min(others, key=lambda c: abs(c - code))
        slope = (result(code)[0] - result(other)[0]) / (code - other)
        if slope <= 0:
            raise SimulationError(f"dcdl delay falls from code {min(code, other)} to {max(code, other)}")
        return slope

    # N1 from the shortest delay
    shortest, preamp_s, _, _ = probe(0)
    choices = [n1 for n1 in (2, 1) if shortest + WINDOW_UI * ui < n1 * ui + preamp_s]
    if not choices:
        raise SimulationError(f"no lock point in the line, which starts at {shortest * 1e12:.0f} ps")
    state["n1"] = n1 = choices[0]
    target = n1 * ui + preamp_s
    aim = target - SLICER_GUESS_UI * ui

    # secant on the delay toward the aim
    code = 0
    for _ in range(SECANT_RUNS):
        guess = int(np.clip(round(code + (aim - result(code)[0]) / slope_near(code)), 0, last))
        if guess == code or guess in raws:
            break
        code = guess
        probe(code)
        if abs(result(code)[0] - aim) < BRACKET_UI * ui:
            break

    # codes on both sides of PD1's transition, by doubling steps
    def inside(c):
        return abs(result(c)[0] - aim) < WINDOW_UI * ui

    step = max(1, int(round(BRACKET_UI * ui / slope_near(code))))
    while True:
        window = sorted(c for c in raws if inside(c))
        early = [c for c in window if not result(c)[2]]
        late = [c for c in window if result(c)[2]]
        if early and late:
            if max(early) > min(late):
                raise SimulationError(f"PD1 is late at code {min(late)} but early at code {max(early)}")
            break
        if not window:
            raise SimulationError(f"no stage 1 run came within {WINDOW_UI} UI of {aim * 1e12:.0f} ps")
        # Steps stop at the window's edge, where a run is still counted.
        start = min(late) if late else max(early)
        edge = aim - WINDOW_UI * ui if late else aim + WINDOW_UI * ui
        room = int(0.9 * abs(edge - result(start)[0]) / slope_near(start))
        trial = int(np.clip(start + (-1 if late else 1) * min(step, room), 0, last))
        if trial == start or trial in raws:
            raise SimulationError(f"PD1 does not change its decision within {WINDOW_UI} UI of "
                                  f"{aim * 1e12:.0f} ps or inside the line")
        probe(trial)
        step *= 2
    early_code, late_code = max(early), min(late)
    bracket = (early_code, late_code)

    # bisection to adjacent codes
    while late_code - early_code > 1:
        middle = (early_code + late_code) // 2
        if probe(middle)[2]:
            late_code = middle
        else:
            early_code = middle
    delay, _, _, decisions = result(late_code)
    how = (f"{len(raws)} runs of the strobe front end: secant on the pad-to-PD1-clock delay toward "
           f"{aim * 1e12:.0f} ps ({SLICER_GUESS_UI} UI ahead of N1 = {n1} plus the {preamp_s * 1e12:.0f} ps "
           f"PD1 preamp); PD1 early at code {bracket[0]} and late at {bracket[1]}, then changes its decision "
           f"between codes {early_code} and {late_code} (delay {delay * 1e12:.0f} ps, decisions {decisions}); "
           f"line starts at {shortest * 1e12:.0f} ps")
    return n1, late_code, target - delay, cpu["s"], how


# -----------------------------------------------------------------------------
# Calibration: stage 2
# -----------------------------------------------------------------------------

def quarter_deck(corner, codes, raw_name="quarter.raw", cycles=6):
    period = 2 * corner.ui_s
    stop = (cycles + 1) * period
    clock = f"pulse(0 {{vdd}} {period / 2:.4e} 60p 60p {period / 2 - 60e-12:.4e} {period:.4e})"
    return "\n".join([
        header("stage 2 segment delay", corner),
        supplies(),
        "* strobe edge through a kit buffer, as dcdl's output stage drives it",
        f"vclk clk_src 0 {clock}",
        "rclk clk_src clk_in 200",
        "xdrive clk_in dqs_edge vdd_log 0 clkbuf",
        strobe_quarter(codes),
        TRAN_OPTIONS,
        ".control",
        f"tran {TRAN_STEP} {stop:.4e} 0 {TRAN_STEP} uic",
        f"write {raw_name} v(dqs_edge) v(tap_d) v(q_pd2)",
        ".endc",
        ".end",
    ])


def quarter_result(raw, corner):
    time = raw["time"]
    start = measure.crossings_s(time, raw["v(dqs_edge)"], corner.vdd / 2, "rise")
    end = measure.crossings_s(time, raw["v(tap_d)"], corner.vdd / 2, "rise")

    # Edges from the start-up settling come before the first strobe edge.
    if len(start):
        end = end[end > start[0]]
    if len(start) < 6 or len(end) < 4:
        raise SimulationError("stage 2 run passed too few edges")
    delays = [end[k] - start[k] for k in range(2, min(len(end), len(start)) - 1)]
    return float(np.median(delays))


def lock_stage2(corner, codes, folder):
    """dcdl_q base code whose four segments come nearest one strobe period.

    The first guess comes from the lowest code and QUARTER_SLOPE_GUESS_S,
    later ones from the runs on each side of the period.
    """
    cpu_s = 0.0
    cache = {}
    period = 2 * corner.ui_s

    def probe(code):
        nonlocal cpu_s
        if code not in cache:
            name = f"quarter_{code}"
            trial = Codes(**{**asdict(codes), "dcdl_q": code, "split": 0})
            log, cpu = run_deck(quarter_deck(corner, trial, f"{name}.raw"), folder, name, [f"{name}.raw"])
            cpu_s += cpu
            cache[code] = quarter_result(read_raw(folder / f"{name}.raw"), corner)
        return cache[code]

    last = deck.DCDL_Q_COARSE * (deck.FINE_LOADS + 1) - 1
    if probe(0) >= period:
        raise SimulationError(f"four segments at the lowest code take {probe(0) * 1e12:.0f} ps")

    # extrapolation until a code reaches the period, then interpolation
    low, high = 0, None
    while high is None or high - low > 1:
        if high is None:
            known = sorted(cache)
            slope = QUARTER_SLOPE_GUESS_S
            if len(known) > 1:
                slope = (probe(known[-1]) - probe(known[-2])) / (known[-1] - known[-2])
            if slope <= 0:
                raise SimulationError(f"segment delay falls from code {known[-2]} to {known[-1]}")
            guess = int(np.clip(round(low + (period - probe(low)) / slope), low + 1, last))
        else:
            guess = low + (period - probe(low)) / (probe(high) - probe(low)) * (high - low)
            guess = int(np.clip(round(guess), low + 1, high - 1))
        if probe(guess) < period:
            low = guess
            if low == last:
                raise SimulationError(f"four segments at the highest code take {probe(last) * 1e12:.0f} ps")
        else:
            high = guess
    best = min((low, high), key=lambda code: abs(probe(code) - period))
    how = (f"interpolation over {len(cache)} runs of the four segments: code {best} gives "
           f"{probe(best) * 1e12:.1f} ps against the {period * 1e12:.0f} ps period")
    return best, cpu_s, how


# -----------------------------------------------------------------------------
# Calibration: reference and trims
# -----------------------------------------------------------------------------

def reference_deck(corner):
    low = deck.rails(deck.one_hot(0, deck.VREF_TAPS), "vdd_dq")
    high = deck.rails(deck.one_hot(deck.VREF_TAPS - 1, deck.VREF_TAPS), "vdd_dq")
    return "\n".join([
        header("pad high level and reference ladder span", corner),
        supplies(),
        "* driver held high",
        "vsrc_dq src_dq 0 {vddq}",
        "xdrv_dq src_dq far_dq 0 dram_driver",
        "xch_dq far_dq pad_dq channel",
        pads(("dq",)),
        f"xlow  {low}  vref_low  vdd_dq 0 vref_ladder",
        f"xhigh {high} vref_high vdd_dq 0 vref_ladder",
        ".control",
        "op",
        "print v(pad_dq) v(vref_low) v(vref_high)",
        ".endc",
        ".end",
    ])


def choose_reference(corner, folder):
    log, cpu_s = run_deck(reference_deck(corner), folder, "reference")
    values = {}
    for name in ("pad_dq", "vref_low", "vref_high"):
        found = [line.split("=")[-1] for line in log.splitlines() if line.strip().startswith(f"v({name})")]
        if not found:
            raise SimulationError(f"reference run printed no v({name})")
        values[name] = float(found[-1])
    target = values["pad_dq"] / 2
    step = (values["vref_high"] - values["vref_low"]) / (deck.VREF_TAPS - 1)
    select = int(round((target - values["vref_low"]) / step))
    if not 0 <= select < deck.VREF_TAPS:
        raise SimulationError(f"pad mid-level {target:.3f} V lies outside the ladder")
    volts = values["vref_low"] + select * step
    how = (f"pad high level {values['pad_dq'] * 1e3:.1f} mV from an operating point of driver, "
           f"channel and pad; ladder {values['vref_low'] * 1e3:.1f} to {values['vref_high'] * 1e3:.1f} mV; "
           f"tap {select} ({volts * 1e3:.1f} mV) is nearest the mid-level {target * 1e3:.1f} mV")
    return select, volts, cpu_s, how


def trim_deck(corner, codes, raw_name="trim.raw", cycles=6):
    period = 2 * corner.ui_s
    stop = (cycles + 1) * period
    even = deck.rails(deck.signed(codes.trim_even, deck.TRIM_BITS), "vdd_dq")
    odd = deck.rails(deck.signed(codes.trim_odd, deck.TRIM_BITS), "vdd_dq")
    clock = f"pulse(0 {{vdd}} {{delay}} 60p 60p {period / 2 - 60e-12:.4e} {period:.4e})"
    return "\n".join([
        header("sampler offset with the calibration switch closed", corner),
        supplies(),
        "* pad driven low; cal_en ties the preamp input to vref",
        "vsrc_dq src_dq 0 0",
        "xdrv_dq src_dq far_dq 0 dram_driver",
        "xch_dq far_dq pad_dq channel",
        "xpad_dq pad_dq vdd_dq vdd_dq 0 dq_pad",
        reference(codes),
        "* sampling clocks through their buffers",
        "vclk_e ce_src 0 " + clock.replace("{delay}", f"{period / 2:.4e}"),
        "vclk_o co_src 0 " + clock.replace("{delay}", f"{period:.4e}"),
        "rclk_e ce_src ce_in 200",
        "rclk_o co_src co_in 200",
        "xbuf_e ce_in clk_e vdd_stb 0 clkbuf",
        "xbuf_o co_in clk_o vdd_stb 0 clkbuf",
        f"xsamp pad_dq vref clk_e clk_o vdd_dq {even} {odd} q_even q_odd vdd_dq 0 dq_sampler",
        TRAN_OPTIONS,
        ".control",
        f"tran {TRAN_STEP} {stop:.4e} 0 {TRAN_STEP} uic",
        f"write {raw_name} v(clk_e) v(clk_o) v(q_even) v(q_odd)",
        ".endc",
        ".end",
    ])


def slicer_decisions(raw, corner, clock, output):
    time = raw["time"]
    edges = measure.crossings_s(time, raw[f"v({clock})"], corner.vdd / 2, "rise")
    if len(edges) < 4:
        raise SimulationError(f"trim run passed {len(edges)} edges of {clock}")
    reads = [edge + 0.9 * 2 * corner.ui_s for edge in edges[1:-1]]
    reads = [t for t in reads if t < time[-1]]
    return [int(np.interp(t, time, raw[f"v({output})"]) > corner.vdd / 2) for t in reads]


def choose_trims(corner, codes, folder):
    """Trim codes of both slicers at the decision boundary with inputs shorted.

    A positive code biases a slicer's decision low, so each search starts at
    zero, steps outward by doubling until the decision flips, and bisects.
    Each slicer ends on the lowest code that decides zero.
    """
    cpu_s = 0.0
    cache = {}

    def probe(even, odd):
        nonlocal cpu_s
        if (even, odd) not in cache:
            trial = Codes(**{**asdict(codes), "trim_even": even, "trim_odd": odd})
            name = f"trim_{even}_{odd}"
            log, cpu = run_deck(trim_deck(corner, trial, f"{name}.raw"), folder, name, [f"{name}.raw"])
            cpu_s += cpu
            raw = read_raw(folder / f"{name}.raw")
            ones_even = measure.ones_fraction(slicer_decisions(raw, corner, "clk_e", "q_even"))
            ones_odd = measure.ones_fraction(slicer_decisions(raw, corner, "clk_o", "q_odd"))
            cache[(even, odd)] = (ones_even, ones_odd)
        return cache[(even, odd)]

    def update(brackets, trial):
        ones = probe(*trial)
        for side, bracket in enumerate(brackets):
            if bracket[0] is None or bracket[1] is None or bracket[1] - bracket[0] > 1:
                bracket[0 if ones[side] > 0.5 else 1] = trial[side]

    # [highest code that decides one, lowest code that decides zero]
    low_code, high_code = -(1 << (deck.TRIM_BITS - 1)), (1 << (deck.TRIM_BITS - 1)) - 1
    brackets = [[None, None], [None, None]]
    update(brackets, (0, 0))

    step = 1
    while any(None in bracket for bracket in brackets):
        trial = []
        for side, (below, above) in enumerate(brackets):
            if above is None and below == high_code or below is None and above == low_code:
                raise SimulationError(f"slicer {('even', 'odd')[side]} does not flip over the trim range")
            if above is None:
                trial.append(min(below + step, high_code))
            elif below is None:
                trial.append(max(above - step, low_code))
            else:
                trial.append(above)
        update(brackets, tuple(trial))
        step *= 2

    while any(above - below > 1 for below, above in brackets):
        update(brackets, tuple((below + above) // 2 if above - below > 1 else above
                               for below, above in brackets))
    (even_below, even), (odd_below, odd) = brackets
    how = (f"{len(cache)} runs with cal_en high and the pad driven low, stepping out from zero and "
           f"bisecting: even slicer flips between {even_below} and {even}, odd between {odd_below} and {odd}")
    return even, odd, cpu_s, how


# -----------------------------------------------------------------------------
# The lane
# -----------------------------------------------------------------------------

PREAMP_OUT = ("xsamp.pre_p", "xsamp.pre_n")
# rx_deser2's reset rises, falls and rises again before RESET_S, because
# Icarus fires an asynchronous reset only on a falling edge, and a reset held
# low from time zero left word_valid unknown, so no word was ever flagged.
RESET_S = 1e-9
WORD_BITS = 16


def deserialiser(codes, corner, folder):
    slip = deck.rails(deck.binary(codes.slip, 4), "vdd_log")
    evens = " ".join(f"d_even{bit}" for bit in (3, 2, 1, 0))
    odds = " ".join(f"d_odd{bit}" for bit in (3, 2, 1, 0))
    words = " ".join(f"word{bit}" for bit in reversed(range(WORD_BITS)))
    image = deck.ROOT / "build" / "rtl" / "rx_deser2.vvp"
    if not image.exists():
        raise SimulationError(f"{image} is missing; run make rtl")

    # ngspice lowers the case of sim_args, so the image is read from the run folder.
    shutil.copyfile(image, folder / "rx_deser2.vvp")
    return "\n".join([
        "* deserialiser on transistors, run by the gate's open flag",
        f"xdeser q_even q_odd clk_e clk_o gate_open {evens} {odds} wclk vdd_dq 0 deser",
        "* divider starts cleared, as every burst leaves it",
        ".ic v(xdeser.xj0.qb)={vdd} v(xdeser.xj1.qb)={vdd}",
        "",
        "* 2:1 stage in d_cosim; slip and reset are logic levels from the rails",
        f"aadc [wclk rst gate_open {slip} {evens} {odds}]",
        f"+ [wclk_d rst_n run_d slip3 slip2 slip1 slip0 de3 de2 de1 de0 do3 do2 do1 do0] bridge_in",
        f".model bridge_in adc_bridge(in_low={{vdd / 2}} in_high={{vdd / 2}} rise_delay=1p fall_delay=1p)",
        f"ardes [wclk_d rst_n run_d slip3 slip2 slip1 slip0 de3 de2 de1 de0 do3 do2 do1 do0]",
        f"+ [{words} word_valid] rx_deser2",
        '.model rx_deser2 d_cosim simulation="ivlng" sim_args=["rx_deser2.vvp"]',
    ])


def lane_stop_s(stream):
    return min(stream.stop_s, stream.bursts[-1].end_s + LANE_TAIL_UI * stream.ui_s)


def lane_deck(corner, stream, codes, folder):
    words = " ".join(f"word{bit}" for bit in reversed(range(WORD_BITS)))
    probes = " ".join([
        "v(pad_dq) v(pad_dqs_t) v(pad_dqs_c) v(vref)",
        f"v({PREAMP_OUT[0]}) v({PREAMP_OUT[1]})",
        "v(clk_e) v(clk_o) v(clk_pd1) v(dqs_edge) v(tap_d)",
        "v(q_pd1) v(q_pd2) v(q_even) v(q_odd) v(gate_open) v(wclk)",
        "i(vdq) i(vstb)",
    ])
    return "\n".join([
        header("read lane, pad to word", corner),
        supplies(),
        deck.far_end(stream),
        pads(),
        reference(codes),
        data_sampler(codes),
        strobe_front(codes),
        strobe_quarter(codes),
        "* read logic: arm and the deserialiser run window",
        read_logic([(b.arm_rise_s, b.arm_fall_s) for b in stream.bursts], "arm", "arm", corner),
        read_logic([(b.run_rise_s, b.run_fall_s) for b in stream.bursts], "run", "run", corner),
        read_logic([(RESET_S / 4, RESET_S / 2), (RESET_S, stream.stop_s)], "rst", "rst", corner),
        deserialiser(codes, corner, folder),
        LANE_OPTIONS,
        ".control",
        f"set xtrtol={LANE_XTRTOL}",
        f"tran {LANE_STEP} {lane_stop_s(stream):.4e} 0 {LANE_STEP} uic",
        "rusage traniter tranpoints accept rejected",
        f"write lane.raw {probes}",
        f"eprvcd {words} word_valid > words.vcd",
        ".endc",
        ".end",
    ])


# -----------------------------------------------------------------------------
# Lane figures
# -----------------------------------------------------------------------------

def received_words(vcd_path):
    """(time, word) at each toggle of word_valid."""
    vcd = read_vcd(vcd_path)
    if "word_valid" not in vcd:
        raise SimulationError(f"{vcd_path} has no word_valid")
    words = bus_values(vcd, "word", WORD_BITS)
    toggles = vcd["word_valid"]
    result = []
    for (time_s, value), (_, previous) in zip(toggles[1:], toggles[:-1]):
        if value not in "01" or previous not in "01":
            raise SimulationError(f"word_valid is {value} at {time_s * 1e9:.3f} ns")
        if value == previous:
            continue
        current = [entry for entry in words if entry.time_s <= time_s + 1e-15]
        if not current or current[-1].value is None:
            raise SimulationError(f"word is unknown at {time_s * 1e9:.3f} ns")
        result.append((time_s, current[-1].value))
    return result


def burst_errors(stream, words):
    """Errors and bits over every burst, at the fixed alignment."""
    errors = bits = 0
    for index, burst in enumerate(stream.bursts):
        start = burst.preamble_s
        stop = stream.bursts[index + 1].preamble_s if index + 1 < len(stream.bursts) else stream.stop_s + 1e-9
        inside = [word for time_s, word in words if start <= time_s < stop]
        sent = burst.bits
        got = measure.words_to_bits(inside, WORD_BITS) if inside else []
        compared = min(len(sent), len(got))
        if compared:
            wrong, _ = measure.compare_bits(sent[:compared], got[:compared])
            errors += wrong
        # missing bits and extra words count as errors
        errors += abs(len(sent) - len(got))
        bits += len(sent)
    return errors, bits


def predicted_slip(n1):
    """Leading stream bits that rx_deser2 drops so that bit 0 lands in word bit 0.

    Gated edge k comes from the source rising edge 2 (k - 1 - PREAMBLE_EDGES)
    UI from the first data bit, and its even tap samples N1 UI later.
    """
    first_bit = n1 + 2 * (FIRST_SAMPLED_EDGE - 1 - PREAMBLE_EDGES)
    if first_bit > 0:
        raise SimulationError(f"with N1 = {n1} the deserialiser misses data bits 0 to {first_bit - 1}")

    # rx_deser2 holds three groups, so a slip beyond one group loses the last bits
    if -first_bit > 8:
        raise SimulationError(f"with N1 = {n1} the slip of {-first_bit} bits is beyond rx_deser2's 8")
    return -first_bit


def held_values(time, values, clock_edges, vdd, before_s):
    reads = [edge - before_s for edge in clock_edges if edge - before_s > time[0]]
    return [int(np.interp(t, time, values) > vdd / 2) for t in reads]


def vref_shortfall_mv(time, vref, at_s, steady_start_s, steady_stop_s):
    """How far vref at at_s lies below its mean over the steady window."""
    if not time[0] <= at_s <= time[-1] or not time[0] <= steady_start_s < steady_stop_s <= time[-1]:
        raise SimulationError("vref is not recorded over the instants asked for")
    inside = (time >= steady_start_s) & (time <= steady_stop_s)
    return float((np.mean(vref[inside]) - np.interp(at_s, time, vref)) * 1e3)


def lane_figures(raw, corner, stream, codes, folder, slicer_delay_s):
    time = raw["time"]
    burst = stream.bursts[-1]
    ui = corner.ui_s
    steady_start = burst.first_bit_s + 16 * ui
    steady_stop = burst.first_bit_s + (len(burst.bits) - 8) * ui
    figures = {}

    # energy of one DQ path and the strobe path
    supply = corner.vdd
    window_bits = round((steady_stop - steady_start) / ui)
    dq = measure.energy_pj_per_bit(time, -raw["i(vdq)"], supply, steady_start, steady_stop, window_bits)
    strobe = measure.energy_pj_per_bit(time, -raw["i(vstb)"], supply, steady_start, steady_stop, window_bits)
    figures["energy_dq_pj_per_bit"] = dq
    figures["energy_strobe_pj_per_bit"] = strobe
    figures["energy_pj_per_bit"] = dq + strobe

    # reference settled before the first preamble
    figures["vref_shortfall_mv"] = vref_shortfall_mv(
        time, raw["v(vref)"], stream.bursts[0].preamble_s, steady_start, steady_stop)

    # eyes at the pad and at the preamp output
    pad_width, pad_centre = measure.eye_width_ps(
        time, raw["v(pad_dq)"] - raw["v(vref)"], ui, steady_start, steady_stop)
    preamp = raw[f"v({PREAMP_OUT[0]})"] - raw[f"v({PREAMP_OUT[1]})"]
    preamp_width, preamp_centre = measure.eye_width_ps(time, preamp, ui, steady_start, steady_stop)
    figures["pad_eye_width_ps"] = pad_width
    figures["eye_width_ps"] = preamp_width
    figures["preamp_delay_ps"] = ((preamp_centre - pad_centre) % ui) * 1e12
    window = {"positive": PREAMP_OUT[0], "negative": PREAMP_OUT[1], "ui_s": ui,
              "start_s": steady_start, "stop_s": steady_stop, "centre_s": preamp_centre,
              "title": f"preamp output, PRBS7 at {corner.gbps} Gb/s, {corner.name}, transistors"}
    (folder / "eye_window.json").write_text(json.dumps(window, indent=1))
    plot_eye(time, preamp, ui, steady_start, steady_stop, preamp_centre, folder / "eye.png", window["title"])

    # Sampling instants against the preamp eye centre. A slicer samples
    # slicer_delay_s after its clock edge, as stage 1 training measured on PD1.
    for phase, clock in (("even", "v(clk_e)"), ("odd", "v(clk_o)")):
        edges = measure.crossings_s(time, raw[clock], corner.vdd / 2, "rise") + slicer_delay_s
        edges = [t for t in edges if steady_start < t < steady_stop]
        offsets, worst = measure.sampling_offset_ps(edges, preamp_centre, ui)
        figures[f"sample_{phase}_ps"] = float(np.mean(offsets))
        figures[f"sample_{phase}_worst_ps"] = worst

    # phase detectors at the chosen codes
    pd1_edges = [t for t in measure.crossings_s(time, raw["v(clk_pd1)"], corner.vdd / 2, "rise")
                 if steady_start < t < steady_stop]
    pd2_edges = [t for t in measure.crossings_s(time, raw["v(dqs_edge)"], corner.vdd / 2, "rise")
                 if steady_start < t < steady_stop]
    figures["pd1_ones_fraction"] = measure.ones_fraction(
        held_values(time, raw["v(q_pd1)"], pd1_edges[1:], corner.vdd, 0.1 * ui))
    figures["pd2_ones_fraction"] = measure.ones_fraction(
        held_values(time, raw["v(q_pd2)"], pd2_edges[1:], corner.vdd, 0.1 * ui))
    return figures


# -----------------------------------------------------------------------------
# Main
# -----------------------------------------------------------------------------

def calibrate(corner, folder):
    """Codes from block runs at this corner, the slicer delay and the CPU of each phase."""
    cpu = {}
    codes = Codes()

    # reference and trims
    codes.vref_select, codes.vref_v, cpu["reference"], codes.how["vref_select"] = choose_reference(
        corner, folder / "reference")
    codes.trim_even, codes.trim_odd, cpu["trims"], codes.how["trims"] = choose_trims(corner, codes, folder / "trims")
    codes.trim_pd1 = codes.trim_even
    codes.how["trim_pd1"] = "PD1 is the same cell as the data sampler and takes the even slicer's code"

    # strobe path, stage 1 then stage 2
    training = build_stream(seed=SEED, gbps=corner.gbps, vddq=corner.vddq, burst_bits=(16,), lead_s=2e-9)
    codes.n1, codes.dcdl, slicer_delay_s, cpu["stage1"], codes.how["dcdl"] = lock_stage1(
        corner, training, codes, folder / "stage1")
    codes.dcdl_q, cpu["stage2"], codes.how["dcdl_q"] = lock_stage2(corner, codes, folder / "stage2")
    codes.slip = predicted_slip(codes.n1)
    codes.how["slip"] = (f"predicted: with N1 = {codes.n1} the first register bit was sampled on gated "
                         f"edge {FIRST_SAMPLED_EDGE}, which is data bit {-codes.slip}, so bit 0 is stream "
                         f"bit {codes.slip}")
    codes.how["gate_count"] = "preamble of 2 rising edges plus BL/2 of BL16"
    codes.how["split"] = "no static skew is trained in this lane"
    (folder / "codes.json").write_text(json.dumps(asdict(codes), indent=1))
    return codes, slicer_delay_s, cpu


def width_error_pct(model_ps, transistor_ps):
    """Model eye width against the transistor eye, in percent of the latter."""
    for name, value in (("model", model_ps), ("transistor", transistor_ps)):
        if not np.isfinite(value) or value <= 0:
            raise SimulationError(f"the {name} eye width is {value!r}, not a positive width")
    return abs(model_ps - transistor_ps) / transistor_ps * 100


def model_figures(corner, folder, codes, transistor_width_ps):
    """The model's eye and sampling instants at the lane's corner and codes.

    The model is fitted here from its own block runs at the corner, so the
    comparison reads no other bench's results.
    """
    from rx.fits import fit_corner
    from rx.model import Codes as ModelCodes, Plant, channel_network

    fit = fit_corner(corner, folder / "fits", environ.get("SIGNOFF_PROCESS", ""))
    (folder / "model_fit.json").write_text(fit.to_json())
    plant = Plant(fit, gbps=corner.gbps, vddq=corner.vddq, network=channel_network(str(folder / "channel")))
    _, width = plant.eye(codes.vref_select)
    if not width > 0:
        raise SimulationError(f"the model's eye is closed at Vref code {codes.vref_select}")
    model_codes = ModelCodes(dcdl=codes.dcdl, dcdl_q=codes.dcdl_q, vref=codes.vref_select)
    even, odd = plant.strobe_delays(model_codes, corner.vdd, corner.temp)[0]
    figures = {
        "model_eye_width_ps": width * 1e12,
        "eye_width_error_pct": width_error_pct(width * 1e12, transistor_width_ps),
        "model_sample_even_ps": even * 1e12,
        "model_sample_odd_ps": odd * 1e12,
    }
    return figures, sum(fit.cpu_s.values())


def main():
    corner = corner_from_environment()
    folder = corner.folder
    stream = build_stream(seed=SEED, gbps=corner.gbps, vddq=corner.vddq)
    codes, slicer_delay_s, cpu = calibrate(corner, folder)

    # the whole lane
    lane_folder = folder / "lane"
    lane_folder.mkdir(parents=True, exist_ok=True)
    log, cpu["lane"] = run_deck(lane_deck(corner, stream, codes, lane_folder), lane_folder, "lane",
                                ["lane.raw", "words.vcd"])
    if f"Override trtol to {LANE_XTRTOL}" not in log:
        raise SimulationError("the lane ran without its own truncation check, see lane.log")
    statistics = run_statistics(log)
    raw = read_raw(lane_folder / "lane.raw")
    words = received_words(lane_folder / "words.vcd")
    errors, bits = burst_errors(stream, words)
    figures = {"errors": errors, "bits": bits, "words": len(words)}
    figures.update(lane_figures(raw, corner, stream, codes, folder, slicer_delay_s))
    figures["slicer_delay_ps"] = slicer_delay_s * 1e12
    model, cpu["model_fits"] = model_figures(corner, folder, codes, figures["eye_width_ps"])
    figures.update(model)
    simulated_bits = sum(len(burst.bits) for burst in stream.bursts)
    figures["cpu_s_per_bit"] = cpu["lane"] / simulated_bits
    figures["cpu_s_calibration"] = sum(cpu.values()) - cpu["lane"]
    figures.update({f"cpu_s_{phase}": seconds for phase, seconds in cpu.items()})
    figures["cpu_s_script"] = process_time()
    figures.update({f"lane_{key}": value for key, value in statistics.items()})
    figures.update({"n1": codes.n1, "dcdl_code": codes.dcdl, "dcdl_q_code": codes.dcdl_q,
                    "vref_code": codes.vref_select, "slip": codes.slip})
    (folder / "figures.json").write_text(json.dumps(figures, indent=1))

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SimulationError, ValueError, OSError) as failure:
        print(f"lane: {failure}", file=sys.stderr)
        sys.exit(1)
