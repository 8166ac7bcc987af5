# =============================================================================
# dcdl_bench.py                Delay line and segment over their codes
# =============================================================================

import json
import sys
from dataclasses import dataclass
from time import process_time

import numpy as np

from rx import deck, measure
from rx.lines import cut_line
from rx.rawfile import read_raw
from rx.spice import SimulationError, corner_from_environment, kit_root, run_deck, run_statistics

COARSE = deck.DCDL_COARSE
FINE = deck.FINE_LOADS + 1
REFERENCE_COARSE = 3

# longer than the whole line at the slow corner
PROBE_LENGTH_S = 7e-9

# segment a of stage 2 loads dqs_edge at a code near its lane lock point
LOAD_CODE = 8

STROBE_EDGE_S = 50e-12
CODE_EDGE_S = 30e-12
FIRST_EDGE_S = 0.3e-9

# The step ceiling sets the run time. At 10 ps the delay of coarse code 4
# sits 1 ps above its value at 2 ps, and neighbouring codes share most of
# that error, so a code step moves far less.
TRAN_STEP = "10p"

# coarse change around the turn cell
TURN_MARGIN_S = 40e-12
BREAK_AFTER_MAKE_S = 50e-12
SETTLE_GATES = 2

# the delay must rise by at least this part of the estimate over the codes
LEAST_RISE = 0.5

# coarse codes of each sweep deck, each on a line cut after the cells it uses
SWEEP_DECKS = [(0, 3), (4, 15), (16, 31)]

# A code measured again at the start of the next deck must agree this well.
# The cut alone moved no delay by 0.01 ps in a trial at tt. The repeat also
# lacks the history of cells that were once the turn cell, which moved it by
# up to 0.56 ps.
CUT_TOLERANCE_S = 1e-12

# run past the last input edge until its falling output edge is in
STOP_SCALE = 1.1
STOP_MARGIN_S = 100e-12

# At -40 C a NAND stack node with both inputs low leaks less than the default
# pivtol of 1e-13 S, and Sparse then reorders with fill-in at each step. That
# made the deck seven times slower at ss_cold, so smaller pivots are accepted.
PIVOT_OPTION = ".option pivtol=1e-20"

# Current and voltage tolerances a hundred times the defaults save about 7% of
# the Newton iterations and moved no delay by more than 0.03 ps at tt.
TOLERANCE_OPTION = ".option abstol=1e-10 vntol=1e-4"


# -----------------------------------------------------------------------------
# Codes to measure
# -----------------------------------------------------------------------------

def sweep_codes():
    """(coarse, fine) codes in run order, coarse never falling.

    A code that appears twice in a row is measured on its second edge. The
    first edge after the start, and after each change from an even to an odd
    coarse code, came out up to 2 ps slower than in a static run at tt. A
    change from an odd code lets a falling edge through at the new code
    before the next rising one, and that rising edge agreed with the static
    run, so it needs no spare edge. The run starts with every fine load on,
    so that each load is later switched at the phase it was left in and no
    floating capacitor shares charge with the tail.
    """
    codes = [(0, FINE - 1), (0, FINE - 1), (0, 0)]
    for coarse in range(1, COARSE):
        if coarse == REFERENCE_COARSE:
            group = [(coarse, fine) for fine in range(FINE)]
        elif coarse < REFERENCE_COARSE or coarse % 2:
            group = [(coarse, 0), (coarse, FINE - 1)]
        else:
            group = [(coarse, 0)]
        if coarse % 2:
            group = group[:1] + group
        codes += group

    # The last edge is followed by one more, because the edges behind a
    # measured edge move its delay by about 1 ps on the longest codes.
    return codes + [codes[-1]]


def check_sequence(codes):
    for (coarse, _), (following, _) in zip(codes, codes[1:]):
        if following not in (coarse, coarse + 1):
            raise ValueError(f"coarse code steps from {coarse} to {following}")


def deck_codes(first, last):
    """Run order of the deck over coarse codes first..last, cut from the sweep.

    A deck after the first starts with two edges at fine 0 of the coarse
    code before it, which must be odd. The first is its start edge and the
    second measures that code once more, on the longer line, as a check of
    the cut. The change from an odd code then needs no spare edge.
    """
    if first and first % 2:
        raise ValueError(f"a deck must start at an even coarse code, not {first}")
    codes = [code for code in sweep_codes()[:-1] if first <= code[0] <= last]
    if first:
        codes = [(first - 1, 0), (first - 1, 0)] + codes
    return codes + [codes[-1]]


# -----------------------------------------------------------------------------
# Timing from a static probe run
# -----------------------------------------------------------------------------

@dataclass
class Timing:
    """Arrival times from a source edge, from a static run at the top code.

    Index c of the forward arrivals is the forward input of cell c (the line
    input for c = 0), and index c of the return arrivals is ret(c).
    """
    forward_rise_s: np.ndarray
    forward_fall_s: np.ndarray
    return_s: np.ndarray
    turn_s: float
    out_s: float

    def to_cell_s(self, coarse, rising=True):
        return float((self.forward_rise_s if rising else self.forward_fall_s)[coarse])

    @property
    def gate_s(self):
        return float(self.forward_rise_s[-1] - self.forward_rise_s[1]) / (COARSE - 2)

    @property
    def step_s(self):
        forward = self.forward_rise_s[-1] - self.forward_rise_s[0]
        back = self.return_s[0] - self.return_s[-1]
        return float(forward + back) / (COARSE - 1)

    def delay_estimate_s(self, coarse, fine):
        line_s = self.forward_rise_s[coarse] + self.turn_s + self.out_s - self.return_s[coarse]
        return float(line_s + fine / (FINE - 1) * self.step_s)


def first_after(time, wave, vdd, after_s, name):
    times = measure.crossings_s(time, wave, vdd / 2, "both")
    later = times[times > after_s]
    if not len(later):
        raise SimulationError(f"probe: no edge on {name}")
    return float(later[0])


def probe_nodes():
    forward = ["v(in)"] + [f"v(xdut.fwd{cell})" for cell in range(1, COARSE)]
    returning = [f"v(xdut.ret{cell})" for cell in range(COARSE)]
    return forward, returning


def probe_timing(time, waves, vdd, rise_s, fall_s):
    """Arrivals of the rising edge at rise_s and the falling one at fall_s.

    Each node's crossing is taken after the one before it on the path,
    because earlier edges are still on the return path.
    """
    forward, returning = probe_nodes()

    def path(source_s, names):
        after = source_s
        arrivals = []
        for name in names:
            after = first_after(time, waves[name], vdd, after, name)
            arrivals.append(after - source_s)
        return np.array(arrivals)

    rise = path(rise_s, forward + returning[::-1] + ["v(edge)"])
    fall = path(fall_s, forward)
    forward_rise, back = rise[:COARSE], rise[COARSE:2 * COARSE][::-1]
    if np.any(np.diff(forward_rise) <= 0) or np.any(np.diff(fall) <= 0):
        raise SimulationError("probe: forward arrivals do not rise along the line")
    return Timing(forward_rise_s=forward_rise, forward_fall_s=fall, return_s=back,
                  turn_s=float(back[-1] - forward_rise[-1]), out_s=float(rise[-1]))


# -----------------------------------------------------------------------------
# Code sources
# -----------------------------------------------------------------------------

def edge_times(count, period_s):
    """Rising and falling input edges (source midpoints) of count pulses."""
    rises = FIRST_EDGE_S + period_s * np.arange(count)
    return rises, rises + period_s / 2


def strobe_points(count, period_s, vdd):
    rises, falls = edge_times(count, period_s)
    points = [(0.0, 0.0)]
    for rise, fall in zip(rises, falls):
        half = STROBE_EDGE_S / 2
        points += [(rise - half, 0.0), (rise + half, vdd), (fall - half, vdd), (fall + half, 0.0)]
    return points


def coarse_changes(codes, timing, period_s):
    """(time of the make, time of the break, old, new) for each coarse step.

    A coarse change from c to c + 1 first raises sel(c + 1), which leaves the
    line at code c, and then drops sel(c) while fwd(c) is low. Then only
    selb(c) and turn(c) of the turn cell move, and bend(c) stays high, so no
    edge is made. fwd(c) follows the input for even c and its inverse for odd
    c, so the break comes after the falling input edge for even c and after
    the rising one for odd c. For odd c that rising edge is still measured,
    so the break waits as long as it can and the edge is well down the
    return path or out of the line when the turn cell moves.
    """
    rises, falls = edge_times(len(codes), period_s)
    settle_s = CODE_EDGE_S + SETTLE_GATES * timing.gate_s
    changes = []
    for index, ((coarse, _), (following, _)) in enumerate(zip(codes, codes[1:])):
        if following == coarse:
            continue
        odd = coarse % 2 == 1
        edge = rises[index] if odd else falls[index]
        passed = edge + timing.to_cell_s(coarse, odd) + timing.turn_s + TURN_MARGIN_S
        latest = edge + period_s / 2 + timing.to_cell_s(coarse, not odd) - STROBE_EDGE_S - settle_s
        gap_s = CODE_EDGE_S + BREAK_AFTER_MAKE_S
        make, release = (latest - gap_s, latest) if odd else (passed, passed + gap_s)
        if latest - passed < gap_s:
            raise SimulationError(f"no room for the coarse change from {coarse} at this corner")
        changes.append((make, release, coarse, following))
    return changes


def fine_changes(codes, timing, period_s):
    """Time of each fine change, in the tail's idle time after a rising edge."""
    rises, _ = edge_times(len(codes), period_s)
    changes = []
    for index, ((coarse, fine), (_, following)) in enumerate(zip(codes, codes[1:])):
        if following == fine:
            continue
        out = rises[index] + timing.delay_estimate_s(coarse, fine)
        changes.append((out + period_s / 5, fine, following))
    return changes


def level_points(initial, changes, vdd):
    """PWL points of a logic level from [(time, new level)]."""
    points = [(0.0, vdd if initial else 0.0)]
    level = initial
    for time_s, new in changes:
        if new == level:
            continue
        points += [(time_s, vdd if level else 0.0), (time_s + CODE_EDGE_S, vdd if new else 0.0)]
        level = new
    return points


def code_sources(codes, timing, period_s, vdd):
    """PWL sources of sel31..sel0 and fine14..fine0 for the sweep."""
    first_coarse, first_fine = codes[0]
    selects = {bit: [] for bit in range(COARSE)}
    for make, release, old, new in coarse_changes(codes, timing, period_s):
        selects[new].append((make, 1))
        selects[old].append((release, 0))
    fines = {bit: [] for bit in range(FINE - 1)}
    for time_s, old, new in fine_changes(codes, timing, period_s):
        for bit in range(FINE - 1):
            fines[bit].append((time_s, int(bit < new)))

    lines = []
    for bit in reversed(range(COARSE)):
        points = level_points(bit == first_coarse, sorted(selects[bit]), vdd)
        lines.append(deck.pwl_source(f"vsel{bit}", f"sel{bit}", points))
    for bit in reversed(range(FINE - 1)):
        points = level_points(bit < first_fine, fines[bit], vdd)
        lines.append(deck.pwl_source(f"vfine{bit}", f"fine{bit}", points))
    return "\n".join(lines)


def static_sources(coarse, fine):
    bits = deck.one_hot(coarse, COARSE) + deck.thermometer(fine, FINE - 1)
    names = [f"sel{bit}" for bit in reversed(range(COARSE))] + [f"fine{bit}" for bit in reversed(range(FINE - 1))]
    return "\n".join(f"v{name} {name} 0 {{vdd}}" if bit else f"v{name} {name} 0 0"
                      for name, bit in zip(names, bits))


# -----------------------------------------------------------------------------
# Line cut after the cells a deck uses
# -----------------------------------------------------------------------------

def line_cells(last):
    """Cells a deck over coarse codes up to last keeps.

    The forward outputs past the turn invert once at each coarse change, in
    the idle time after the break, in a wave that runs away from the turn.
    Every kept node sees the levels it sees on the whole line, and only the
    gate load of the first dropped cell on its forward input is missing,
    which the repeated code at each cut measures.
    """
    return min(COARSE, last + 2)


# -----------------------------------------------------------------------------
# Deck
# -----------------------------------------------------------------------------

def line_deck(corner, title, strobe, sources, stop_s, probes, cells=COARSE):
    ports = " ".join(f"sel{bit}" for bit in reversed(range(COARSE)))
    ports += " " + " ".join(f"fine{bit}" for bit in reversed(range(FINE - 1)))
    load = deck.line_code(LOAD_CODE, deck.DCDL_Q_COARSE, "vdd")
    stdcells = kit_root() / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"
    line, short = "dcdl", []
    if cells < COARSE:
        cut, line, _ = cut_line(corner.netlist.read_text(), "dcdl", COARSE, cells)
        short = ["", f"* first {cells} cells of the line", cut]
    return "\n".join([
        title,
        f".include {corner.header}",
        f".include {corner.netlist}",
        f".include {stdcells}",
        "vdd vdd 0 {vdd}",
        *short,
        "",
        PIVOT_OPTION,
        TOLERANCE_OPTION,
        "",
        "* strobe through the gate's output AND, as in the lane",
        deck.pwl_source("vstb", "stb", strobe),
        "xdrive in stb vdd vdd 0 sg13g2_and2_2",
        "",
        "* line under test",
        f"xdut in edge {ports} vdd 0 {line}",
        sources,
        "",
        "* dqs_edge loads of the lane: PD1 clock buffer and stage 2 segment a",
        "xbuf edge clk vdd 0 clkbuf",
        f"xseg edge tap {load} vdd 0 dcdl_q",
        "xbuf_e tap clk_e vdd 0 clkbuf",
        "",
        ".control",
        f"tran {TRAN_STEP} {stop_s:.5e}",
        "rusage traniter tranpoints accept rejected",
        "write line.raw " + " ".join(probes),
        ".endc",
        ".end",
    ])


def run_line(text, folder, name):
    """Waves, CPU seconds and transient statistics of one deck."""
    raw = f"{name}.raw"
    log, cpu_s = run_deck(text.replace("write line.raw", f"write {raw}"), folder, name, [raw])
    usage = run_statistics(log)
    usage["cpu_s"] = cpu_s
    return read_raw(folder / raw), usage


# -----------------------------------------------------------------------------
# Delays and figures
# -----------------------------------------------------------------------------

def edge_delays(time, source, line_out, vdd, count):
    """Delay of each rising edge of source to the matching edge of line_out.

    Every input pulse must come out as exactly one pulse, so a lost or extra
    edge (a glitch from a code change) fails the run.
    """
    rises_in = measure.crossings_s(time, source, vdd / 2, "rise")
    rises_out = measure.crossings_s(time, line_out, vdd / 2, "rise")
    falls_in = measure.crossings_s(time, source, vdd / 2, "fall")
    falls_out = measure.crossings_s(time, line_out, vdd / 2, "fall")
    counts = (len(rises_in), len(rises_out), len(falls_in), len(falls_out))
    if counts != (count,) * 4:
        raise SimulationError(f"{count} pulses sent, edges in and out (rise, rise, fall, fall) are {counts}")
    delays = rises_out - rises_in
    if np.any(delays <= 0) or np.any(np.diff(rises_out) <= 0):
        raise SimulationError("an output edge comes before its input edge")
    return delays


def delay_table(measured):
    """512 delays from {(coarse, fine): delay}, and the check differences.

    delay(coarse, fine) = A(coarse) + B(fine), with A the delay at fine 0 of
    each coarse code and B the fine profile of the reference coarse code.
    The fine loads sit on ret0 and on the tail's first inverter output, which
    only the return gate of cell 0 drives. For coarse codes of 1 and up that
    gate switches from ret1, which the return gate of cell 1 drives from the
    same kind of input, so the edge that reaches the loaded nodes has one
    shape whichever cell turned it, and a coarse code only moves it in time.
    Coarse 0 turns at cell 0 itself (the bend input), and the first cells and
    the last one see the turn's own slope or the end of the line, so those
    codes are among the checks. A code that was measured keeps its own delay,
    and every measured code that neither A nor B uses is a check.
    """
    missing = [(coarse, 0) for coarse in range(COARSE) if (coarse, 0) not in measured]
    missing += [(REFERENCE_COARSE, fine) for fine in range(FINE) if (REFERENCE_COARSE, fine) not in measured]
    if missing:
        raise ValueError(f"codes {missing} were not measured")
    coarse_part = np.array([measured[(coarse, 0)] for coarse in range(COARSE)])
    fine_part = np.array([measured[(REFERENCE_COARSE, fine)] for fine in range(FINE)]) - coarse_part[REFERENCE_COARSE]
    table = coarse_part[:, None] + fine_part[None, :]

    checks = {}
    for (coarse, fine), delay in measured.items():
        if fine != 0 and coarse != REFERENCE_COARSE:
            checks[(coarse, fine)] = delay - table[coarse, fine]
        table[coarse, fine] = delay
    return table.reshape(-1), checks


def step_table(delays, coarse, fine):
    """Step figures of a delay table in code order, in seconds.

    Also returns the fine range and the step to the next cell of each coarse
    cell, for the checks that the fine code moved.
    """
    table = delays.reshape(coarse, fine)
    steps = np.diff(delays)
    boundaries = table[1:, 0] - table[:-1, -1]
    values = {
        "max_step_ps": steps.max(),
        "least_step_ps": steps.min(),
        "range_ps": delays[-1] - delays[0],
        "least_boundary_step_ps": boundaries.min(),
        "max_boundary_step_ps": boundaries.max(),
        "delay_min_ps": delays[0],
        "delay_max_ps": delays[-1],
    }
    return values, table[:, -1] - table[:, 0], np.diff(table[:, 0])


def figures(delays, checks, estimate_rise_s):
    """Figures of a 512-delay table in seconds; fails if the code did not move."""
    delays = np.asarray(delays, dtype=float)
    if delays.shape != (COARSE * FINE,) or not np.all(np.isfinite(delays)):
        raise ValueError(f"expected {COARSE * FINE} finite delays")
    rise = delays[-1] - delays[0]
    if not rise > LEAST_RISE * estimate_rise_s:
        raise SimulationError(f"delay rose {rise * 1e12:.1f} ps from the first code to the last, "
                              f"against {estimate_rise_s * 1e12:.1f} ps expected")
    values, fine_range, coarse_step = step_table(delays, COARSE, FINE)
    if not np.all(fine_range[1:] > LEAST_RISE * coarse_step):
        raise SimulationError("the fine code moves the delay by less than half a coarse step")
    values["decomposition_error_ps"] = max(abs(value) for value in checks.values()) if checks else np.nan
    result = {name: value * 1e12 for name, value in values.items()}
    result["check_codes"] = len(checks)
    return result


# -----------------------------------------------------------------------------
# Bench
# -----------------------------------------------------------------------------

def probe_run(corner, folder, period_s):
    pulses = 2
    strobe = strobe_points(pulses, period_s, corner.vdd)
    rises, falls = edge_times(pulses, period_s)
    forward, returning = probe_nodes()
    stop_s = falls[-1] + PROBE_LENGTH_S
    text = line_deck(corner, "dcdl arrivals along the line at the top code", strobe,
                     static_sources(COARSE - 1, 0), stop_s, forward + returning + ["v(edge)"])
    raw, usage = run_line(text, folder, "probe")
    return probe_timing(raw["time"], raw, corner.vdd, rises[-1], falls[-1]), usage


def stop_time_s(codes, timing, period_s):
    """End of a deck, once the last pulse has left the line."""
    last = edge_times(len(codes), period_s)[1][-1]
    return last + STOP_SCALE * timing.delay_estimate_s(*codes[-1]) + STOP_MARGIN_S


def sweep_run(corner, folder, period_s, timing, codes, name="sweep", cells=COARSE):
    check_sequence(codes)
    strobe = strobe_points(len(codes), period_s, corner.vdd)
    text = line_deck(corner, "dcdl delay of one code a strobe period", strobe,
                     code_sources(codes, timing, period_s, corner.vdd), stop_time_s(codes, timing, period_s),
                     ["v(in)", "v(edge)"], cells)
    raw, usage = run_line(text, folder, name)
    delays = edge_delays(raw["time"], raw["v(in)"], raw["v(edge)"], corner.vdd, len(codes))
    measured = {}
    for code, delay in zip(codes[:-1], delays[:-1]):
        measured[code] = float(delay)
    return measured, usage


def merge_decks(results):
    """Delays of every deck in one table, and the repeats as cut checks.

    A code that an earlier deck measured keeps that delay. The later deck's
    delay of it must agree within CUT_TOLERANCE_S.
    """
    measured, cut_checks = {}, {}
    for deck_measured in results:
        for code, delay in deck_measured.items():
            if code in measured:
                cut_checks[code] = delay - measured[code]
            else:
                measured[code] = delay
    if len(cut_checks) < len(results) - 1:
        raise ValueError(f"{len(results)} decks repeat only {len(cut_checks)} codes")
    worst = max((abs(value) for value in cut_checks.values()), default=0.0)
    if worst > CUT_TOLERANCE_S:
        raise SimulationError(f"a code measured on two line lengths differs by {worst * 1e12:.2f} ps")
    return measured, cut_checks


def main():
    corner = corner_from_environment()
    folder = corner.folder / "dcdl"
    folder.mkdir(parents=True, exist_ok=True)
    period_s = corner.tck_s

    timing, probe_usage = probe_run(corner, folder, period_s)
    runs = {"probe": probe_usage}
    results = []
    for first, last in SWEEP_DECKS:
        name = f"sweep{first}"
        deck_measured, runs[name] = sweep_run(corner, folder, period_s, timing, deck_codes(first, last),
                                              name, line_cells(last))
        runs[name]["cells"] = line_cells(last)
        results.append(deck_measured)
    measured, cut_checks = merge_decks(results)

    delays, checks = delay_table(measured)
    estimate_rise_s = timing.delay_estimate_s(COARSE - 1, FINE - 1) - timing.delay_estimate_s(0, 0)
    values = figures(delays, checks, estimate_rise_s)
    values["cut_check_ps"] = max(abs(value) for value in cut_checks.values()) * 1e12
    values["codes"] = len(delays)
    values["codes_measured"] = len(measured)

    # Stage 2 segments, one moving at a time. The module takes its deck pieces
    # from this one, so it is imported here and not at the top.
    from rx import dcdl_segment
    segment_values, segment_tables, segment_runs = dcdl_segment.sweep(corner, folder)
    values.update(segment_values)
    runs.update(segment_runs)

    values["iterations"] = sum(usage["iterations"] for usage in runs.values())
    values["cpu_s"] = sum(usage["cpu_s"] for usage in runs.values()) + process_time()

    (folder / "delays.json").write_text(json.dumps({
        "delays_ps": [round(value * 1e12, 3) for value in delays],
        "segment_delays_ps": {name: [round(value * 1e12, 3) for value in table]
                              for name, table in segment_tables.items()},
        "measured_ps": {f"{coarse},{fine}": round(value * 1e12, 3) for (coarse, fine), value in measured.items()},
        "checks_ps": {f"{coarse},{fine}": round(value * 1e12, 3) for (coarse, fine), value in checks.items()},
        "cut_checks_ps": {f"{coarse},{fine}": round(value * 1e12, 3) for (coarse, fine), value in cut_checks.items()},
        "runs": runs,
    }, indent=1))
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SimulationError, ValueError, OSError) as failure:
        print(f"dcdl: {failure}", file=sys.stderr)
        sys.exit(1)
