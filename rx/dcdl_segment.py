# =============================================================================
# dcdl_segment.py              Stage 2 segment over its 64 codes
# =============================================================================

import argparse
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from rx import deck
from rx.dcdl_bench import CODE_EDGE_S, PIVOT_OPTION, STROBE_EDGE_S, TOLERANCE_OPTION, edge_delays, run_line, step_table
from rx.dcdl_boundary import LIMITS, corner_for
from rx.lines import cut_line
from rx.spice import SimulationError

COARSE = deck.DCDL_Q_COARSE
FINE = deck.FINE_LOADS + 1
CODES = COARSE * FINE

FIRST_EDGE_S = 0.3e-9
TRAN_STEP = "10p"

# segments of the strobe path in the deck, b under test
SEGMENTS = ("a", "b", "c")

# A deck holds one coarse code and steps the fine code of all three segments
# up by one load a period, as the lane holds its segments within a code of
# each other. The first edge is a spare, because the first edge after the
# start runs slower than the rest, and the last code is held for one more
# edge to show that a code has settled by the edge that measures it.
SPARE_FIRST = 1

# At ss the first edge after a change read 0.42 to 0.51 ps short of the next
# one. The last code of a deck therefore takes its repeat, so that every
# coarse boundary step compares two settled codes.
SETTLE_TOLERANCE_S = 1e-12

# At coarse 0 a segment's fine loads sit on the turn node of its cell 0, which
# falls one gate after the segment's input rises, and at coarse 1 to 3 on the
# return node of cell 1, which falls just before its output. Each node stays
# low for half a period, and a load switches a quarter period into it so that
# no edge meets a capacitor that is still charging.
CHANGE_AFTER = 0.25

# The first deck's timing comes from a static run at code 0 and this growth of
# each segment's delay over the fine range, about 0.6 at every corner.
FIRST_FINE_GROWTH = 0.6
PROBE_PULSES = 2

FLAT_END_S = 1e-6

# each deck's fine range must pass this part of a coarse step
LEAST_FINE_PART = 0.25

# run past the last falling source edge
TAIL_SCALE = 1.2
TAIL_MARGIN_S = 100e-12


# -----------------------------------------------------------------------------
# Codes and timing
# -----------------------------------------------------------------------------

def deck_fines():
    """Fine code of each pulse of a deck, spare and repeat included."""
    return [0] * SPARE_FIRST + list(range(FINE)) + [FINE - 1]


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


@dataclass
class Arrivals:
    """Rising edges after the source edge at each fine code of a deck.

    input_s is the input of segment a and taps_s[k][fine] the output of
    segment k.
    """
    input_s: float
    taps_s: np.ndarray

    def segment_delays_s(self):
        before = np.vstack([np.full(FINE, self.input_s), self.taps_s[:-1]])
        return self.taps_s - before

    @classmethod
    def from_delays(cls, input_s, delays_s):
        return cls(input_s=input_s, taps_s=input_s + np.cumsum(delays_s, axis=0))

    def loaded_node_s(self, segment, coarse):
        """Estimated fall of the node that a segment's fine loads sit on."""
        if coarse == 0:
            return np.full(FINE, self.input_s) if segment == 0 else self.taps_s[segment - 1]
        return self.taps_s[segment]


def first_arrivals(input_s, taps_s):
    """Arrivals at coarse 0 from a static run at code 0."""
    code0 = Arrivals(input_s=input_s, taps_s=np.array(taps_s, dtype=float)[:, None] * np.ones(FINE))
    growth = 1 + FIRST_FINE_GROWTH * np.arange(FINE) / (FINE - 1)
    return Arrivals.from_delays(input_s, code0.segment_delays_s() * growth)


def next_arrivals(arrivals):
    """Arrivals one coarse code up, from those measured at the code below.

    Each segment moves by one coarse step, about its fine range plus one fine
    step.
    """
    delays = arrivals.segment_delays_s()
    step = delays[:, -1:] - delays[:, :1] + (delays[:, -1:] - delays[:, -2:-1])
    return Arrivals.from_delays(arrivals.input_s, delays + step)


def change_times(fines, period_s, node_s):
    """(time, new fine code) of each change of one segment.

    node_s[fine] is the estimated fall of its loaded node after the source
    edge, and a code changes a part of the period after the fall at the old
    code.
    """
    rises, _ = edge_times(len(fines), period_s)
    return [(rises[index] + node_s[fine] + CHANGE_AFTER * period_s, following)
            for index, (fine, following) in enumerate(zip(fines, fines[1:])) if following != fine]


def fine_sources(segment, fines, changes, vdd):
    """Sources of one segment's fine bits, fine14 first.

    They are B sources, because a PWL source's points are breakpoints, and
    the 90 code changes of a deck then cost about a third of its time steps.
    """
    lines = []
    for bit in reversed(range(FINE - 1)):
        level = bit < fines[0]
        points = [(0.0, vdd if level else 0.0)]
        for at, fine in changes:
            new = bit < fine
            if new != level:
                points += [(at, vdd if level else 0.0), (at + CODE_EDGE_S, vdd if new else 0.0)]
                level = new
        if len(points) == 1:
            lines.append(f"vfine{bit}_{segment} fine{bit}_{segment} 0 {points[0][1]:.5f}")
        else:
            # A B source's pwl goes on along its last segment, so each ends flat.
            points.append((points[-1][0] + FLAT_END_S, points[-1][1]))
            lines.append(deck.pwl_expression(f"bfine{bit}_{segment}", f"fine{bit}_{segment}", points))
    return "\n".join(lines)


# -----------------------------------------------------------------------------
# Deck
# -----------------------------------------------------------------------------

def segment_deck(corner, coarse, fines, changes, stop_s, title=None):
    """Segment b between segments a and c, each tap with its clock buffer.

    changes holds each segment's fine changes. Every copy is cut after the
    cell beyond its turn.
    """
    netlist = corner.netlist.read_text()
    cut, name, _ = cut_line(netlist, "dcdl_q", COARSE, min(COARSE, coarse + 2))
    selects = deck.rails(deck.one_hot(coarse, COARSE), "vdd")
    strobe = strobe_points(len(fines), corner.tck_s, corner.vdd)
    nodes = ["in", "tap_a", "tap_b", "tap_c"]
    segments, sources = [], []
    for index, segment in enumerate(SEGMENTS):
        fine_nodes = " ".join(f"fine{bit}_{segment}" for bit in reversed(range(FINE - 1)))
        segments.append(f"xseg_{segment} {nodes[index]} {nodes[index + 1]} {selects} {fine_nodes} vdd 0 {name}")
        sources.append(fine_sources(segment, fines, changes[index], corner.vdd))
    return "\n".join([
        title or f"dcdl_q segment at coarse {coarse} over its fine codes",
        f".include {corner.header}",
        f".include {corner.netlist}",
        "vdd vdd 0 {vdd}",
        cut,
        "",
        PIVOT_OPTION,
        TOLERANCE_OPTION,
        "",
        "* strobe through a clock buffer",
        deck.pwl_source("vstb", "stb", strobe),
        "xdrive stb in vdd 0 clkbuf",
        "",
        "* segments a, b and c of the strobe path, b under test",
        *segments,
        "xbuf_a tap_a clk_a vdd 0 clkbuf",
        "xbuf_b tap_b clk_b vdd 0 clkbuf",
        "xbuf_c tap_c clk_c vdd 0 clkbuf",
        *sources,
        "",
        ".control",
        f"tran {TRAN_STEP} {stop_s:.5e}",
        "rusage traniter tranpoints accept rejected",
        "write line.raw v(stb) v(in) v(tap_a) v(tap_b) v(tap_c)",
        ".endc",
        ".end",
    ])


def probe(corner, folder):
    """Arrivals at coarse 0 from a static run at code 0, and its usage."""
    fines = [0] * PROBE_PULSES
    _, falls = edge_times(PROBE_PULSES, corner.tck_s)
    text = segment_deck(corner, 0, fines, [[], [], []], falls[-1] + corner.tck_s,
                        "dcdl_q segments at code 0")
    raw, usage = run_line(text, folder, "segment_probe")
    arrivals = [edge_delays(raw["time"], raw["v(stb)"], raw[f"v({node})"], corner.vdd, PROBE_PULSES)[-1]
                for node in ("in", "tap_a", "tap_b", "tap_c")]
    return first_arrivals(arrivals[0], arrivals[1:]), usage


def run_coarse(corner, folder, coarse, arrivals):
    """Delays of segment b at every fine code of one coarse code, its arrivals, settle check and usage."""
    period_s = corner.tck_s
    fines = deck_fines()
    changes = [change_times(fines, period_s, arrivals.loaded_node_s(index, coarse))
               for index in range(len(SEGMENTS))]
    _, falls = edge_times(len(fines), period_s)
    stop_s = falls[-1] + TAIL_SCALE * arrivals.taps_s[-1][-1] + TAIL_MARGIN_S
    raw, usage = run_line(segment_deck(corner, coarse, fines, changes, stop_s), folder, f"segment{coarse}")
    delays, measured, settle = read_deck(raw, fines, corner.vdd)
    return delays, measured, settle, usage


def read_deck(raw, fines, vdd):
    """Delay of segment b at each fine code, the arrivals and the settle check.

    Every pulse must come through every tap. The spare pulse is dropped, and
    the last code takes its repeat, whose difference from the first pulse at
    that code is the settle check.
    """
    missing = [name for name in ("time", "v(stb)", "v(in)", "v(tap_a)", "v(tap_b)", "v(tap_c)") if name not in raw]
    if missing:
        raise SimulationError(f"the segment run wrote no {', '.join(missing)}")
    if list(fines[SPARE_FIRST:-1]) != list(range(FINE)) or fines[-1] != fines[-2]:
        raise ValueError("a deck must measure fine codes 0 to 15 in order and repeat the last")
    count = len(fines)
    time, source = raw["time"], raw["v(stb)"]
    delays = edge_delays(time, raw["v(tap_a)"], raw["v(tap_b)"], vdd, count)
    taps = np.array([edge_delays(time, source, raw[f"v({node})"], vdd, count)[SPARE_FIRST:-1]
                     for node in ("tap_a", "tap_b", "tap_c")])
    start = edge_delays(time, source, raw["v(in)"], vdd, count)
    settle = float(delays[-1] - delays[-2])
    measured = np.append(delays[SPARE_FIRST:-2], delays[-1])
    return measured, Arrivals(input_s=float(np.mean(start)), taps_s=taps), settle


# -----------------------------------------------------------------------------
# Figures
# -----------------------------------------------------------------------------

def segment_figures(delays):
    """Figures of the 64 delays of a segment in seconds, in ps.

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
    result = {f"segment_{name}": value * 1e12 for name, value in values.items()}
    result["segment_fine_part_least"] = (fine_range[:-1] / coarse_step).min()
    result["segment_fine_part_max"] = (fine_range[:-1] / coarse_step).max()
    return result


def sweep(corner, folder):
    """All 64 codes of segment b, one deck a coarse code; figures, delays and runs."""
    delays, settles, runs = [], [], {}
    arrivals, runs["segment_probe"] = probe(corner, folder)
    for coarse in range(COARSE):
        measured, arrival, settle, runs[f"segment{coarse}"] = run_coarse(corner, folder, coarse, arrivals)
        delays.extend(measured)
        settles.append(settle)
        arrivals = next_arrivals(arrival)
    worst = max(abs(value) for value in settles)
    if worst > SETTLE_TOLERANCE_S:
        raise SimulationError(f"the last fine code of a segment deck moved {worst * 1e12:.2f} ps on its repeat")
    values = segment_figures(delays)
    values["segment_settle_check_ps"] = worst * 1e12
    values["segment_codes"] = len(delays)
    values["segment_cpu_s"] = sum(usage["cpu_s"] for usage in runs.values())
    return values, np.array(delays), runs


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
    """Lines naming each row the figures miss; none when both are met."""
    misses = []
    step, least = values["segment_max_step_ps"], values["segment_least_step_ps"]
    if not step <= step_max:
        misses.append(f"dcdl_q: largest step {step:.2f} ps at {corner_name}, over {step_max:g} ps of {STEP_ROW}")
    if not least >= least_min:
        misses.append(f"dcdl_q: least step {least:.2f} ps at {corner_name}, under {least_min:g} ps of {MONOTONIC_ROW}")
    return misses


def main(argv=None):
    parser = argparse.ArgumentParser(description="Stage 2 segment steps at one corner")
    parser.add_argument("--corner", required=True)
    parser.add_argument("--out", required=True, type=Path)
    args = parser.parse_args(argv)

    corners, step_max, least_min = read_rows()
    if args.corner not in corners:
        raise ValueError(f"no corner {args.corner} in {LIMITS}")
    corner = corner_for(corners[args.corner], args.out.resolve())
    values, _, _ = sweep(corner, corner.folder)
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
