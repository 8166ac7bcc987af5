# =============================================================================
# dcdl_segment.py              Stage 2 segments, one moving at a time
# =============================================================================

import argparse
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from rx import deck, measure
from rx.dcdl_bench import (CODE_EDGE_S, PIVOT_OPTION, STROBE_EDGE_S, TOLERANCE_OPTION, edge_delays, level_points,
                           run_line, step_table)
from rx.dcdl_boundary import LIMITS, LINE_CELLS, corner_for
from rx.lane import Codes, strobe_quarter
from rx.lines import cut_line
from rx.spice import SimulationError, kit_root

COARSE = deck.DCDL_Q_COARSE
FINE = deck.FINE_LOADS + 1
CODES = COARSE * FINE
TOP_CODE = CODES - 1

SEGMENTS = ("a", "b", "c", "d")
INPUTS = {"a": "dqs_edge", "b": "tap_a", "c": "tap_b", "d": "tap_c"}
TAPS = {"a": "tap_a", "b": "tap_b", "c": "tap_c", "d": "tap_d"}
NODES = ("dqs_edge", "tap_a", "tap_b", "tap_c", "tap_d", "clk_e", "clk_o")

# sampling clocks behind each segment
CLOCKS = {"a": ("clk_e", "clk_o"), "b": ("clk_o",), "c": ("clk_o",), "d": ()}

CELLS = LINE_CELLS + ["cells/clkbuf_deser.sp", "cells/pd2.sp"]

# The segments that hold stay near the lane's lock points, and the stage 1
# line turns at its first cell with half its fine loads on.
HELD_CODE = 8
LINE_CODE = 8

# Segment b moves through every code of coarse 0 and 1, whose fine loads sit
# on bend0 and ret1, and through the ends and the middle of coarse 2 and 3.
# The others move through the ends of every coarse code and the middles of
# coarse 0 and 1. A segment's steps inside a coarse code that it did not run
# take b's profile of that code's loaded node, scaled to its own fine range,
# and each measured middle checks a profile on another segment or another
# coarse code.
PROFILE_SEGMENT = "b"
PROFILE_COARSE = (0, 1)
CHECK_FINE = 8
CHECK_TOLERANCE_S = 1e-12

# The first edge after the start runs slower than the rest, and so does the
# first edge after a coarse change (3 ps at tt), so each takes a spare pulse.
# A deck ends by measuring its last code once more.
SETTLE_TOLERANCE_S = 1e-12

# pd2 samples tap_d on every rising dqs_edge and is precharged while dqs_edge
# is low, and its input pair leaves tap_d's load with a memory of its last
# decision. With pd2 on tap_d, d's own delay at ss moved by 6.6 ps between the
# first and second edges of a code, and by 0.0 ps without it. d therefore
# takes two edges of every code and is read on the second, and runs each
# coarse code in a deck of its own, with the other segments held where tap_d
# rises while pd2 is precharged and falls after it has decided, CLEAR_S from
# every clock edge. pd2 reaches a only through dqs_edge, by about 0.5 ps after
# a jump of 15 codes, so a's jumps are kept to 8 codes.
SETTLED = ("d",)
CLEAR_S = 100e-12

# KLU and reltol 3e-3 cut the run time by a fifth and moved no step of a
# segment by more than 0.1 ps against a reference at reltol 1e-4 and a 2 ps
# ceiling. At a 20 ps ceiling steps moved by up to 0.5 ps.
SOLVER_OPTION = ".option klu reltol=3e-3"
TRAN_STEP = "10p"

FIRST_EDGE_S = 0.3e-9

# The probe runs one pulse, which is enough for the timing of the code
# changes, until its rising edge has reached tap_d (in strobe periods).
PROBE_REACH = 3
FLAT_END_S = 1e-6

# A select change makes the new cell before it breaks the old one.
BREAK_AFTER_MAKE_S = 50e-12

# run past the last falling source edge until the end of stage 2 is in
TAIL_SCALE = 1.2
TAIL_MARGIN_S = 100e-12

# each segment's fine range must pass this part of a coarse step
LEAST_FINE_PART = 0.25


# -----------------------------------------------------------------------------
# Codes
# -----------------------------------------------------------------------------

def split(code):
    return divmod(code, FINE)


def measured_codes(segment):
    """Codes that a segment moves through, in run order."""
    codes = []
    for coarse in range(COARSE):
        if segment == PROFILE_SEGMENT and coarse in PROFILE_COARSE:
            fines = range(FINE)
        elif segment in (PROFILE_SEGMENT, "a") or coarse in PROFILE_COARSE:
            fines = (0, CHECK_FINE, FINE - 1)
        else:
            fines = (0, FINE - 1)
        codes += [coarse * FINE + fine for fine in fines]
    return codes


def deck_codes(segment):
    """Codes of each deck of a segment.

    A settled segment runs one coarse code a deck with the first code of the
    next, where the next deck starts.
    """
    codes = measured_codes(segment)
    if segment not in SETTLED:
        return [codes]
    return [[code for code in codes if split(code)[0] == coarse or code == (coarse + 1) * FINE]
            for coarse in range(COARSE)]


def pulse_codes(codes, settled=False):
    """Code of the moving segment at each pulse, and the pulse that measures each code.

    The first code and the first code after each coarse change take a spare
    pulse, as does every code of a settled deck, and the last code is
    measured once more after its pulse.
    """
    pulses, measured = [codes[0]], []
    for index, code in enumerate(codes):
        if index and (settled or split(code)[0] != split(codes[index - 1])[0]):
            pulses.append(code)
        measured.append(len(pulses))
        pulses.append(code)
    return pulses + [codes[-1]], measured


def edge_times(count, period_s):
    rises = FIRST_EDGE_S + period_s * np.arange(count)
    return rises, rises + period_s / 2


def strobe_points(count, period_s, vdd):
    rises, falls = edge_times(count, period_s)
    half = STROBE_EDGE_S / 2
    points = [(0.0, 0.0)]
    for rise, fall in zip(rises, falls):
        points += [(rise - half, 0.0), (rise + half, vdd), (fall - half, vdd), (fall + half, 0.0)]
    return points


# -----------------------------------------------------------------------------
# Timing from static probe runs
# -----------------------------------------------------------------------------

@dataclass
class Timing:
    """Arrivals after the source edge, from one static probe run.

    input_s[k] is the rising input of segment k with every segment at
    HELD_CODE, held_s[k] its own delay there, step_s the mean rise of a
    segment's delay from one code to the next, gate_s the forward gate delay
    of a segment, clock_high_s the high time of dqs_edge, and fall_low_s and
    fall_high_s how much longer a segment's falling edge takes than its
    rising one at coarse 0 and above.
    """
    input_s: dict
    held_s: dict
    step_s: float
    gate_s: float
    clock_high_s: float = 0.0
    fall_low_s: float = 0.0
    fall_high_s: float = 0.0

    def delay_estimate_s(self, segment, code):
        return self.held_s[segment] + self.step_s * (code - HELD_CODE)

    def loaded_node_s(self, segment, code):
        """Fall of the node that carries the fine loads at code, after the segment's input.

        At coarse 0 bend0 falls one gate after the input. Above, ret1 drives
        the same return gate and output stage, so it falls as much later than
        that as the code's delay exceeds the delay at code 0.
        """
        if split(code)[0] == 0:
            return self.gate_s
        return self.gate_s + self.delay_estimate_s(segment, code) - self.delay_estimate_s(segment, 0)

    def end_s(self, segment, code, held=HELD_CODE):
        """Rising edge at tap_d after the source edge, with one segment at code and the others at held."""
        return self.input_s["a"] + self.stage_two_s(segment, code, held)

    def input_at_s(self, segment, held):
        """Rising input of a segment after the source edge, with the segments before it at held."""
        before = SEGMENTS[:SEGMENTS.index(segment)]
        return self.input_s["a"] + sum(self.delay_estimate_s(name, held) for name in before)

    def tap_high_s(self, segment, code, held):
        """High time of tap_d with one segment at code and the others at held."""
        shift = lambda value: self.fall_low_s if split(value)[0] == 0 else self.fall_high_s
        return self.clock_high_s + sum(shift(code if name == segment else held) for name in SEGMENTS)

    def stage_two_s(self, segment, code, held):
        """Rising edge at tap_d after dqs_edge, with one segment at code and the others at held."""
        return sum(self.delay_estimate_s(name, code if name == segment else held) for name in SEGMENTS)


def window_margin(first, last, start, end, period_s):
    """Distance of the span first..last from the nearer end of the window start..end, repeated every period.

    Negative where the span leaves the window.
    """
    shift = np.floor((first - start) / period_s) * period_s
    return min(first - shift - start, end - (last - shift))


def clear_code(timing, segment, codes, period_s):
    """Code of the held segments that keeps tap_d furthest from pd2's clock edges over codes.

    tap_d must rise while dqs_edge is low and fall while it is high, CLEAR_S
    from every edge of dqs_edge.
    """
    high = timing.clock_high_s
    best, best_margin = None, -np.inf
    for held in range(CODES):
        rises = [timing.stage_two_s(segment, code, held) for code in codes]
        falls = [rise + timing.tap_high_s(segment, code, held) for rise, code in zip(rises, codes)]
        margin = min(window_margin(min(rises), max(rises), high, period_s, period_s),
                     window_margin(min(falls), max(falls), 0.0, high, period_s))
        if margin > best_margin:
            best, best_margin = held, margin
    if best_margin < CLEAR_S:
        raise SimulationError(f"no held code keeps tap_d {CLEAR_S * 1e12:.0f} ps from pd2's clock edges "
                              f"while segment {segment} moves over codes {min(codes)} to {max(codes)}")
    return best


def clearance_s(time, waves, vdd, measured, spares):
    """Least distance of tap_d's edges from dqs_edge's, at the rises of the measured pulses and the falls of their spares."""
    clock = np.sort(measure.crossings_s(time, waves["v(dqs_edge)"], vdd / 2, "both"))
    rises = measure.crossings_s(time, waves["v(tap_d)"], vdd / 2, "rise")[measured]
    falls = measure.crossings_s(time, waves["v(tap_d)"], vdd / 2, "fall")[spares]
    edges = np.concatenate([rises, falls])
    return float(np.min(np.abs(edges[:, None] - clock[None, :])))


def arrivals_from(time, waves, vdd, edge_s, direction="rise"):
    """Arrivals of the stage 2 nodes after the source edge at edge_s, each after the one before."""
    found, after = {}, edge_s
    for node in NODES[:5]:
        times = measure.crossings_s(time, waves[f"v({node})"], vdd / 2, direction)
        later = times[times > after]
        if not len(later):
            raise SimulationError(f"probe: no {direction} edge on {node}")
        after = float(later[0])
        found[node] = after - edge_s
    return found


def timing_from(arrivals, forward_s, clock_high_s=0.0, falls=None):
    """Timing from the probe's arrivals and the forward arrivals of its last segment.

    The probe holds a, b and c at HELD_CODE and d at TOP_CODE, so d's delay
    at HELD_CODE is taken as the mean of the other three. falls holds the
    falling arrivals of the same nodes, if measured.
    """
    chain = NODES[:5]
    own = lambda found: {segment: found[chain[index + 1]] - found[chain[index]] for index, segment in enumerate(SEGMENTS)}
    rising = own(arrivals)
    held_s = {segment: rising[segment] for segment in SEGMENTS[:-1]}
    held_s["d"] = float(np.mean(list(held_s.values())))
    step_s = (rising["d"] - held_s["d"]) / (TOP_CODE - HELD_CODE)
    if not all(value > 0 for value in rising.values()) or not step_s > 0:
        raise SimulationError("probe: a segment is no slower at its top code than at the held code")
    steps = np.diff(forward_s)
    if len(forward_s) != COARSE or not np.all(steps > 0):
        raise SimulationError("probe: forward arrivals do not rise along the segment")
    fall_low = fall_high = 0.0
    if falls is not None:
        shift = {segment: own(falls)[segment] - rising[segment] for segment in SEGMENTS}
        fall_low = float(np.mean([shift[segment] for segment in SEGMENTS[:-1]]))
        fall_high = float(shift["d"])
    return Timing(input_s={segment: arrivals[INPUTS[segment]] for segment in SEGMENTS},
                  held_s=held_s, step_s=float(step_s), gate_s=float(np.mean(steps)),
                  clock_high_s=clock_high_s, fall_low_s=fall_low, fall_high_s=fall_high)


# -----------------------------------------------------------------------------
# Code sources of the moving segment
# -----------------------------------------------------------------------------

def select_name(segment, bit):
    return f"sel{bit}_{segment}"


def fine_name(segment, bit):
    return f"fine{bit}_{segment}"


def code_changes(codes, segment, timing, period_s, held=HELD_CODE):
    """[(time, node, level)] of the moving segment's select and fine bits.

    Fine bits change a quarter period after the fall of the loaded node at
    the old code, in the middle of its low half, so no edge meets a
    capacitor that is still charging. A coarse step from c to c + 1 first
    raises sel(c + 1), which leaves the segment at code c, and drops sel(c) a
    quarter period into the half period in which fwd(c) is low. fwd(c)
    follows the input for even c and its inverse for odd c, so the break
    neither makes nor cuts an edge.
    """
    rises, _ = edge_times(len(codes), period_s)
    changes = []
    for index, (old, new) in enumerate(zip(codes, codes[1:])):
        if new == old:
            continue
        (coarse, fine), (new_coarse, new_fine) = split(old), split(new)
        if new_coarse not in (coarse, coarse + 1) or new < old:
            raise ValueError(f"codes must rise by at most one coarse cell at a time, not {old} to {new}")
        arrival = rises[index] + timing.input_at_s(segment, held)
        following = rises[index + 1] + timing.input_at_s(segment, held)
        at = arrival + timing.loaded_node_s(segment, old) + period_s / 4
        late = at > following + timing.loaded_node_s(segment, new) - CODE_EDGE_S
        changes += [(at, fine_name(segment, bit), int(bit < new_fine))
                    for bit in range(FINE - 1) if (bit < fine) != (bit < new_fine)]
        if new_coarse != coarse:
            low_half = arrival + (0 if coarse % 2 else period_s / 2)
            release = low_half + coarse * timing.gate_s + period_s / 4
            make = release - CODE_EDGE_S - BREAK_AFTER_MAKE_S
            changes += [(make, select_name(segment, new_coarse), 1), (release, select_name(segment, coarse), 0)]
            late = late or release > following - CODE_EDGE_S
        if late:
            raise SimulationError(f"no room for the change from code {old} to {new} of segment {segment}")
    return sorted(changes)


def code_sources(codes, segment, changes, vdd):
    """Sources of the moving segment's selects and fine bits, sel3 and fine14 first.

    Bits that change are B sources, because a PWL source's points are
    breakpoints and cost about a tenth of the time steps.
    """
    coarse, fine = split(codes[0])
    initial = {select_name(segment, bit): int(bit == coarse) for bit in range(COARSE)}
    initial.update({fine_name(segment, bit): int(bit < fine) for bit in range(FINE - 1)})
    lines = []
    for node in ports(segment).split():
        moves = [(at, level) for at, name, level in changes if name == node]
        points = level_points(initial[node], moves, vdd)
        if len(points) == 1:
            lines.append(f"v{node} {node} 0 {points[0][1]:.5f}")
            continue
        # A B source's pwl goes on along its last segment, so each ends flat.
        points.append((points[-1][0] + FLAT_END_S, points[-1][1]))
        lines.append(deck.pwl_expression(f"b{node}", node, points))
    return "\n".join(lines)


def ports(segment):
    selects = [select_name(segment, bit) for bit in reversed(range(COARSE))]
    fines = [fine_name(segment, bit) for bit in reversed(range(FINE - 1))]
    return " ".join(selects + fines)


# -----------------------------------------------------------------------------
# Deck
# -----------------------------------------------------------------------------

def stage_two(netlist, codes, moving=None):
    """Subcircuit cuts, the stage 1 line and stage 2 as the lane places it.

    codes gives each segment's static code. The moving segment keeps all its
    cells and takes its code from the nodes of ports(moving); the others are
    cut after the cell beyond their turn.
    """
    line_cut, line_name, _ = cut_line(netlist, "dcdl", deck.DCDL_COARSE, split(LINE_CODE)[0] + 2)
    cuts, cells = {}, []
    for segment, code in zip(SEGMENTS, codes):
        kept = COARSE if segment == moving else split(code)[0] + 2
        text, name, _ = cut_line(netlist, "dcdl_q", COARSE, kept)
        cuts[name] = text
        cells.append(name)
    lines = strobe_quarter(Codes(segments=tuple(codes)), tuple(cells)).splitlines()
    if moving is not None:
        index = next(index for index, line in enumerate(lines) if line.startswith(f"xseg_{moving} "))
        name, start, end = lines[index].split()[:3]
        lines[index] = f"{name} {start} {end} {ports(moving)} vdd_stb 0 dcdl_q"
    line_code = deck.line_code(LINE_CODE, deck.DCDL_COARSE, "vdd_stb")
    return "\n".join([
        line_cut,
        *[text for text in cuts.values() if text],
        "",
        "* strobe through the gate's output AND and the stage 1 line, as in the lane",
        "xdrive in stb vdd_stb vdd_stb 0 sg13g2_and2_2",
        f"xline in dqs_edge {line_code} vdd_stb 0 {line_name}",
        "",
        "* dqs_edge loads: PD1's clock buffer and pd2's clock",
        "xbuf_pd1 dqs_edge clk_pd1 vdd_stb 0 clkbuf",
        "",
        *lines,
    ])


def stage_deck(corner, title, codes, count, stop_s, moving=None, sources="", probes=()):
    netlist = corner.netlist.read_text()
    stdcells = kit_root() / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"
    include = [] if ".subckt sg13g2_and2_2" in netlist.lower() else [f".include {stdcells}"]
    saved = " ".join([f"v({node})" for node in ("stb",) + NODES] + list(probes))
    return "\n".join([
        title,
        f".include {corner.header}",
        f".include {corner.netlist}",
        *include,
        "vstb vdd_stb 0 {vdd}",
        "vdcb vdd_dcb 0 {vdd}",
        "",
        PIVOT_OPTION,
        TOLERANCE_OPTION,
        SOLVER_OPTION,
        "",
        deck.pwl_source("vsrc", "stb", strobe_points(count, corner.tck_s, corner.vdd)),
        stage_two(netlist, codes, moving),
        sources,
        "",
        ".control",
        f"tran {TRAN_STEP} {stop_s:.5e}",
        "rusage traniter tranpoints accept rejected",
        f"write line.raw {saved}",
        ".endc",
        ".end",
    ])


def forward_arrivals(raw, vdd, rise_s, segment):
    """Input and forward node arrivals of one segment after the source edge."""
    names = [f"v({INPUTS[segment]})"] + [f"v(xseg_{segment}.fwd{cell})" for cell in range(1, COARSE)]
    found, after = [], rise_s
    for name in names:
        times = measure.crossings_s(raw["time"], raw[name], vdd / 2, "both")
        later = times[times > after]
        if not len(later):
            raise SimulationError(f"probe: no edge on {name}")
        after = float(later[0])
        found.append(after - rise_s)
    return np.array(found)


def probe_timing(corner, folder):
    """Timing of the code changes from one pulse with a, b and c held and d at its top code."""
    rise_s, fall_s = (times[-1] for times in edge_times(1, corner.tck_s))
    forward = [f"v(xseg_d.fwd{cell})" for cell in range(1, COARSE)]
    codes = [HELD_CODE] * (len(SEGMENTS) - 1) + [TOP_CODE]
    text = stage_deck(corner, "stage 2 with a, b and c held and d at its top code", codes, 1,
                      rise_s + PROBE_REACH * corner.tck_s, probes=forward)
    raw, usage = run_line(text, folder, "segment_probe")
    arrivals = arrivals_from(raw["time"], raw, corner.vdd, rise_s)
    falls = arrivals_from(raw["time"], raw, corner.vdd, fall_s, "fall")
    clock_high = falls["dqs_edge"] + fall_s - rise_s - arrivals["dqs_edge"]
    timing = timing_from(arrivals, forward_arrivals(raw, corner.vdd, rise_s, "d"), clock_high, falls)
    return timing, {"segment_probe": usage}


# -----------------------------------------------------------------------------
# One segment over its codes
# -----------------------------------------------------------------------------

@dataclass
class Run:
    """Own delays of every segment and node arrivals at each measured pulse of one deck.

    clearance_s is the least distance of tap_d's edges from dqs_edge's in a
    settled deck.
    """
    codes: list
    own_s: dict
    arrivals_s: dict
    settle_s: float
    clearance_s: float = None


def read_run(raw, codes, segment, vdd):
    """Own delays and arrivals at each measured code, and the settle check.

    Every pulse must come through every node. Spare pulses are dropped, and
    the repeat of the last code is compared with the pulse that measured it.
    """
    missing = [name for name in ("time", "v(stb)") + tuple(f"v({node})" for node in NODES) if name not in raw]
    if missing:
        raise SimulationError(f"the segment run wrote no {', '.join(missing)}")
    pulses, measured = pulse_codes(codes, segment in SETTLED)
    arrivals = {node: edge_delays(raw["time"], raw["v(stb)"], raw[f"v({node})"], vdd, len(pulses)) for node in NODES}
    own = {name: arrivals[TAPS[name]] - arrivals[INPUTS[name]] for name in SEGMENTS}
    if not all(np.all(delays > 0) for delays in own.values()):
        raise SimulationError("a tap rises before the input of its segment")
    settle = float(own[segment][-1] - own[segment][measured[-1]])
    clear = None
    if segment in SETTLED:
        clear = clearance_s(raw["time"], raw, vdd, measured, [index - 1 for index in measured])
    return Run(codes=list(codes), own_s={name: delays[measured] for name, delays in own.items()},
               arrivals_s={node: times[measured] for node, times in arrivals.items()}, settle_s=settle,
               clearance_s=clear)


def run_deck(corner, folder, segment, codes, timing, name):
    """One deck of a segment moving over codes with the others held; its run, held code and usage."""
    settled = segment in SETTLED
    held = clear_code(timing, segment, codes, corner.tck_s) if settled else HELD_CODE
    pulses, _ = pulse_codes(codes, settled)
    static = [held] * len(SEGMENTS)
    static[SEGMENTS.index(segment)] = codes[0]
    changes = code_changes(pulses, segment, timing, corner.tck_s, held)
    _, falls = edge_times(len(pulses), corner.tck_s)
    stop_s = falls[-1] + TAIL_SCALE * timing.end_s(segment, codes[-1], held) + TAIL_MARGIN_S
    text = stage_deck(corner, f"stage 2 with segment {segment} over codes {codes[0]} to {codes[-1]}", static,
                      len(pulses), stop_s, segment, code_sources(pulses, segment, changes, corner.vdd))
    raw, usage = run_line(text, folder, name)
    usage["held_code"] = held
    return read_run(raw, codes, segment, corner.vdd), usage


# -----------------------------------------------------------------------------
# Tables and figures
# -----------------------------------------------------------------------------

def profiles(measured):
    """Fine profile of each loaded node, 0 at fine 0 and 1 at fine 15, from the profile segment."""
    delays = measured[PROFILE_SEGMENT]
    result = {}
    for coarse in PROFILE_COARSE:
        codes = [coarse * FINE + fine for fine in range(FINE)]
        missing = [code for code in codes if code not in delays]
        if missing:
            raise ValueError(f"segment {PROFILE_SEGMENT} has no delays at codes {missing}")
        values = np.array([delays[code] for code in codes])
        span = values[-1] - values[0]
        if not span > 0:
            raise SimulationError(f"the fine code of segment {PROFILE_SEGMENT} does not move coarse code {coarse}")
        result[coarse] = (values - values[0]) / span
    return result


def profile_for(coarse):
    """Loaded node of a coarse code: bend0 at coarse 0 and ret1 above, as the profile coarse codes."""
    return PROFILE_COARSE[0] if coarse == 0 else PROFILE_COARSE[1]


def segment_table(delays, profile):
    """64 delays of one segment from its measured codes, and the check differences.

    A code that was not measured takes the ends of its coarse code and the
    profile of its loaded node between them. A measured code keeps its own
    delay, and every measured middle that the profile would have filled is a
    check.
    """
    missing = [coarse * FINE + fine for coarse in range(COARSE) for fine in (0, FINE - 1)
               if coarse * FINE + fine not in delays]
    if missing:
        raise ValueError(f"codes {missing} were not measured")
    table, checks = np.empty(CODES), {}
    for coarse in range(COARSE):
        first, last = delays[coarse * FINE], delays[coarse * FINE + FINE - 1]
        filled = first + (last - first) * profile[profile_for(coarse)]
        for fine in range(FINE):
            code = coarse * FINE + fine
            table[code] = delays.get(code, filled[fine])
            if code in delays and 0 < fine < FINE - 1:
                checks[code] = delays[code] - filled[fine]
    return table, checks


def segment_figures(delays, name=None):
    """Figures of the 64 delays of a segment in seconds, in ps, under segment_NAME_.

    Fails when a code was not run, a delay is not finite, or the code does
    not move the delay.
    """
    delays = np.asarray(delays, dtype=float)
    if delays.shape != (CODES,) or not np.all(np.isfinite(delays)):
        raise ValueError(f"expected {CODES} finite segment delays, got {delays.size}")
    rise = delays[-1] - delays[0]
    if not rise > 0:
        raise SimulationError(f"segment delay moved {rise * 1e12:.2f} ps from the first code to the last")
    values, fine_range, coarse_step = step_table(delays, COARSE, FINE)
    least = LEAST_FINE_PART * np.append(coarse_step, coarse_step.mean())
    if not np.all(fine_range > least):
        raise SimulationError("the segment's fine code moves the delay by less than a quarter of a coarse step")
    prefix = f"segment_{name}_" if name else "segment_"
    result = {f"{prefix}{key}": value * 1e12 for key, value in values.items()}
    result[f"{prefix}fine_part_least"] = (fine_range[:-1] / coarse_step).min()
    result[f"{prefix}fine_part_max"] = (fine_range[:-1] / coarse_step).max()
    return result


def adjacent_steps(codes, values):
    """Steps of values between measured codes one apart, as {(code, code + 1): step}."""
    return {(old, new): values[index + 1] - values[index]
            for index, (old, new) in enumerate(zip(codes, codes[1:])) if new == old + 1}


def merged_delays(decks, segment):
    """Own delays of a segment over all its decks, and the largest offset between decks.

    A later deck starts at a code that an earlier one measured, and is moved
    by the difference there, which the change of the held code sets.
    """
    delays, offset = {}, 0.0
    for run in decks:
        values = dict(zip(run.codes, run.own_s[segment]))
        shift = 0.0
        if delays:
            if run.codes[0] not in delays:
                raise ValueError(f"a deck of segment {segment} starts at code {run.codes[0]}, which no earlier deck ran")
            shift = delays[run.codes[0]] - values[run.codes[0]]
            offset = max(offset, abs(shift))
        delays.update({code: value + shift for code, value in values.items() if code not in delays})
    return delays, offset


def boundary_figures(runs):
    """Coarse boundary steps measured inside a deck, and what each move does around it.

    next_step is the largest change of the next segment's own delay while a
    segment crosses a coarse boundary (not d, whose tap pd2 samples), and
    clock_least_step the least step of the sampling clocks behind a moving
    segment.
    """
    values, nexts, clocks = {}, [], []
    for segment, decks in runs.items():
        boundaries = []
        position = SEGMENTS.index(segment)
        following = SEGMENTS[position + 1] if position + 2 < len(SEGMENTS) else None
        for run in decks:
            steps = adjacent_steps(run.codes, run.own_s[segment])
            boundaries += [step for (old, _), step in steps.items() if old % FINE == FINE - 1]
            if following:
                moves = adjacent_steps(run.codes, run.own_s[following])
                nexts += [abs(step) for (old, _), step in moves.items() if old % FINE == FINE - 1]
            for node in CLOCKS[segment]:
                clocks += list(adjacent_steps(run.codes, run.arrivals_s[node]).values())
        if len(boundaries) != COARSE - 1:
            raise ValueError(f"segment {segment} crossed {len(boundaries)} coarse boundaries, not {COARSE - 1}")
        values[f"segment_{segment}_max_boundary_step_ps"] = max(boundaries) * 1e12
        values[f"segment_{segment}_least_boundary_step_ps"] = min(boundaries) * 1e12
    values["segment_max_boundary_step_ps"] = max(values[f"segment_{name}_max_boundary_step_ps"] for name in runs)
    values["segment_least_boundary_step_ps"] = min(values[f"segment_{name}_least_boundary_step_ps"] for name in runs)
    if nexts:
        values["segment_next_step_ps"] = max(nexts) * 1e12
    if clocks:
        values["segment_clock_least_step_ps"] = min(clocks) * 1e12
    return values


def sweep_figures(runs):
    """Figures of every segment that moved, from {segment: [run of each deck]}.

    A segment's whole table needs the profile segment to have moved too;
    without it only the boundary figures are known.
    """
    values = boundary_figures(runs)
    tables, checks, offsets = {}, {}, []
    if PROFILE_SEGMENT in runs:
        measured = {}
        for segment, decks in runs.items():
            measured[segment], offset = merged_delays(decks, segment)
            offsets.append(offset)
        profile = profiles(measured)
        for segment, delays in measured.items():
            tables[segment], found = segment_table(delays, profile)
            checks.update({(segment, code): value for code, value in found.items()})
            values.update(segment_figures(tables[segment], segment))
        worst = max((abs(value) for value in checks.values()), default=0.0)
        if worst > CHECK_TOLERANCE_S:
            raise SimulationError(f"a measured middle code differs by {worst * 1e12:.2f} ps from the fine profile")
        values["segment_max_step_ps"] = max(values[f"segment_{name}_max_step_ps"] for name in runs)
        values["segment_least_step_ps"] = min(values[f"segment_{name}_least_step_ps"] for name in runs)
        values["segment_profile_check_ps"] = worst * 1e12
        values["segment_deck_offset_ps"] = max(offsets) * 1e12
    settle = max(abs(run.settle_s) for decks in runs.values() for run in decks)
    if settle > SETTLE_TOLERANCE_S:
        raise SimulationError(f"the last code of a segment deck moved {settle * 1e12:.2f} ps on its repeat")
    values["segment_settle_check_ps"] = settle * 1e12
    clearances = [run.clearance_s for decks in runs.values() for run in decks if run.clearance_s is not None]
    if clearances:
        if min(clearances) < CLEAR_S / 2:
            raise SimulationError(f"tap_d came within {min(clearances) * 1e12:.0f} ps of a dqs_edge edge "
                                  "while pd2 loaded a settled segment")
        values["segment_clearance_ps"] = min(clearances) * 1e12
    values["segment_codes_measured"] = sum(len(run.codes) for decks in runs.values() for run in decks)
    return values, tables


def sweep(corner, folder, segments=SEGMENTS):
    """Each segment over its codes with the others held; figures, tables and runs."""
    timing, usages = probe_timing(corner, folder)
    runs = {}
    for segment in segments:
        runs[segment] = []
        for index, codes in enumerate(deck_codes(segment)):
            name = f"segment_{segment}{index}"
            run, usages[name] = run_deck(corner, folder, segment, codes, timing, name)
            runs[segment].append(run)
    values, tables = sweep_figures(runs)
    values["segment_cpu_s"] = sum(usage["cpu_s"] for usage in usages.values())
    return values, tables, usages


# -----------------------------------------------------------------------------
# One corner against the rows
# -----------------------------------------------------------------------------

STEP_ROW = "segment_fine_step"
MONOTONIC_ROW = "segment_monotonic"


def read_rows(path=LIMITS):
    """Corners, the step row's max and the monotonic row's min from the locked limits."""
    data = tomllib.loads(Path(path).read_text())
    corners = {entry["name"]: entry for entry in data.get("corner", [])}
    rows = {entry.get("name"): entry for entry in data.get("spec", [])}
    if "max" not in rows.get(STEP_ROW, {}) or "min" not in rows.get(MONOTONIC_ROW, {}):
        raise ValueError(f"{path} has no {STEP_ROW} max or {MONOTONIC_ROW} min")
    return corners, float(rows[STEP_ROW]["max"]), float(rows[MONOTONIC_ROW]["min"])


def judge(values, corner_name, step_max, least_min):
    """Lines naming each row the figures miss; none when both are met.

    Without the profile segment only the boundary steps are known, and they
    are held to the same rows.
    """
    if "segment_max_step_ps" in values:
        kind, step, least = "", values["segment_max_step_ps"], values["segment_least_step_ps"]
    else:
        kind, step, least = "boundary ", values["segment_max_boundary_step_ps"], values["segment_least_boundary_step_ps"]
    misses = []
    if not step <= step_max:
        misses.append(f"dcdl_q: largest {kind}step {step:.2f} ps at {corner_name}, over {step_max:g} ps of {STEP_ROW}")
    if not least >= least_min:
        misses.append(f"dcdl_q: least {kind}step {least:.2f} ps at {corner_name}, under {least_min:g} ps of "
                      f"{MONOTONIC_ROW}")
    return misses


def main(argv=None):
    parser = argparse.ArgumentParser(description="Stage 2 segment steps at one corner")
    parser.add_argument("--corner", required=True)
    parser.add_argument("--out", required=True, type=Path)
    parser.add_argument("--segments", default="".join(SEGMENTS),
                        help="segments to move, such as abcd or a")
    args = parser.parse_args(argv)

    segments = tuple(args.segments)
    if not segments or any(segment not in SEGMENTS for segment in segments) or len(set(segments)) != len(segments):
        raise ValueError(f"segments must be some of {''.join(SEGMENTS)}, not {args.segments!r}")
    corners, step_max, least_min = read_rows()
    if args.corner not in corners:
        raise ValueError(f"no corner {args.corner} in {LIMITS}")
    corner = corner_for(corners[args.corner], args.out.resolve(), CELLS)
    values, _, _ = sweep(corner, corner.folder, segments)
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    misses = judge(values, args.corner, step_max, least_min)
    for line in misses:
        print(line)
    return 1 if misses else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SimulationError, ValueError, OSError, KeyError) as failure:
        print(f"dcdl_q segment: {failure}", file=sys.stderr)
        sys.exit(2)
