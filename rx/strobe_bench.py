# =============================================================================
# strobe_bench.py              Strobe path node times against the model
# =============================================================================

import argparse
import json
import sys
from dataclasses import asdict, dataclass
from pathlib import Path

import numpy as np

from rx import deck
from rx.fits import Fit, fit_corner, follow, pad_edges, run
from rx.lane import header, pads, strobe_front, supplies
from rx.measure import crossings_s
from rx.model import EDGE_S as MODEL_EDGE_S, Plant, channel_network
from rx.rawfile import RawFileError, read_raw
from rx.spice import SimulationError, corner_from_environment
from rx.stimulus import build_stream

GATE_COUNT = 10

# Calibration-deck options of the lane, started from the operating point with
# the strobe idle. gminsteps=0 goes straight to source stepping, as in the fits.
TRAN_OPTIONS = ".option method=trap trtol=40 reltol=5e-3 klu gminsteps=0"
TRAN_STEP    = "5p"

# Stop times scale with the corner from code-based tt estimates, which need
# more room at ss than the fit decks' measured spans.
SLOWNESS = {"tt": 1.0, "ff": 0.85, "ss": 1.45}

# Source edges of the 16-bit training burst that are measured. Edges 0 and 1
# are the preamble, whose first pad edge starts from the idle level.
FIRST_EDGE = 2
LAST_EDGE  = 6
LEAD_S     = 2e-9

# Static data-sampler input, a clean one for both slicers
SAMPLER_DQ_V   = 0.23
SAMPLER_VREF_V = 0.18

# Stages in path order: (stage, from node, to node)
STAGES = [
    ("pad",       "source",     "pad"),
    ("dqs_rx",    "pad",        "dqs_rx_out"),
    ("gate",      "dqs_rx_out", "gated"),
    ("line",      "gated",      "dqs_edge"),
    ("segment_a", "dqs_edge",   "tap_a"),
    ("segment_b", "tap_a",      "tap_b"),
    ("segment_c", "tap_b",      "tap_c"),
    ("segment_d", "tap_c",      "tap_d"),
    ("clkbuf_e",  "tap_a",      "clk_e"),
    ("clkbuf_o",  "tap_c",      "clk_o"),
    ("clkbuf_pd1", "dqs_edge",  "clk_pd1"),
]
NODES = ["pad", "dqs_rx_out", "gated", "dqs_edge", "tap_a", "tap_b", "tap_c", "tap_d",
         "clk_e", "clk_o", "clk_pd1"]

# Sums from the source edge, each as the stages it adds up
SUMS = {
    "source_to_dqs_edge": ["pad", "dqs_rx", "gate", "line"],
    "source_to_clk_e":    ["pad", "dqs_rx", "gate", "line", "segment_a", "clkbuf_e"],
    "source_to_clk_o":    ["pad", "dqs_rx", "gate", "line", "segment_a", "segment_b", "segment_c", "clkbuf_o"],
    "source_to_clk_pd1":  ["pad", "dqs_rx", "gate", "line", "clkbuf_pd1"],
    "four_segments":      ["segment_a", "segment_b", "segment_c", "segment_d"],
}


@dataclass
class StrobeCodes:
    """Codes of the strobe path, with one code for each stage 2 segment."""
    dcdl: int
    segments: list
    trim_pd1: int = 0
    gate_count: int = GATE_COUNT

    def __post_init__(self):
        if len(self.segments) != 4:
            raise ValueError(f"stage 2 has four segments, {len(self.segments)} codes given")
        last = deck.DCDL_Q_COARSE * (deck.FINE_LOADS + 1) - 1
        for code in self.segments:
            if not 0 <= code <= last:
                raise ValueError(f"segment code {code} outside 0..{last}")
        if not 0 <= self.dcdl < deck.DCDL_COARSE * (deck.FINE_LOADS + 1):
            raise ValueError(f"dcdl code {self.dcdl} is out of range")

    @property
    def name(self):
        return f"{self.dcdl}_" + "_".join(str(code) for code in self.segments)


def parse_codes(text):
    """StrobeCodes from 'dcdl:a,b,c,d', or 'dcdl:q' for four equal segments."""
    try:
        line, segments = text.split(":")
        values = [int(value) for value in segments.split(",")]
        codes = StrobeCodes(int(line), values * 4 if len(values) == 1 else values)
    except ValueError as failure:
        raise ValueError(f"code set {text!r}: {failure}") from None
    return codes


# -----------------------------------------------------------------------------
# Deck
# -----------------------------------------------------------------------------

def stage_two(codes):
    """Four segments with their own codes, the sampling taps and PD2."""
    a, b, c, d = (deck.line_code(code, deck.DCDL_Q_COARSE, "vdd_stb") for code in codes.segments)
    return "\n".join([
        "* stage 2 segments",
        f"xseg_a dqs_edge tap_a {a} vdd_stb 0 dcdl_q",
        f"xseg_b tap_a    tap_b {b} vdd_stb 0 dcdl_q",
        f"xseg_c tap_b    tap_c {c} vdd_stb 0 dcdl_q",
        f"xseg_d tap_c    tap_d {d} vdd_stb 0 dcdl_q",
        "",
        "* sampling taps, two of them dummies, and PD2",
        "xbuf_eo tap_a tap_c clk_e clk_o clk_de clk_do vdd_stb vdd_stb 0 clkbuf_deser",
        "xbuf_b  tap_b clk_b vdd_stb 0 clkbuf",
        "xbuf_d  tap_d clk_d vdd_stb 0 clkbuf",
        "xpd2    tap_d dqs_edge q_pd2 vdd_stb 0 pd2",
    ])


def clock_loads():
    """Data sampler on clk_e and clk_o and the deserialiser on its own clocks, as in the lane."""
    zero = deck.rails([0] * deck.TRIM_BITS, "vdd_dq")
    evens = " ".join(f"d_even{bit}" for bit in (3, 2, 1, 0))
    odds = " ".join(f"d_odd{bit}" for bit in (3, 2, 1, 0))
    return "\n".join([
        "* data sampler on a static input",
        f"vdq_in dq_in 0 {SAMPLER_DQ_V}",
        f"vvref  vref  0 {SAMPLER_VREF_V}",
        f"xsamp dq_in vref clk_e clk_o 0 {zero} {zero} q_even q_odd vdd_dq 0 dq_sampler",
        "",
        "* deserialiser, for its clock loads",
        f"xdeser q_even q_odd clk_de clk_do gate_open {evens} {odds} wclk vdd_dq 0 deser",
    ])


def stop_s(stream, corner, codes, slowness):
    """End of the run, once the last measured edge has reached clk_o and tap_d."""
    rise = stream.bursts[0].dqs_rise_s[LAST_EDGE]
    line = (0.3e-9 + 8e-12 * codes.dcdl) * slowness
    segments = sum(0.25e-9 + 8e-12 * code for code in codes.segments) * slowness
    return rise + 1.2e-9 * slowness + line + segments + 0.3e-9


def strobe_deck(corner, stream, codes, slowness=1.0, raw_name="strobe.raw"):
    burst = stream.bursts[0]
    arm = deck.logic_pwl([(burst.arm_rise_s, burst.arm_fall_s)], corner.vdd)
    probes = " ".join(f"v({node})" for node in ["pad_dqs_t", "pad_dqs_c"] + NODES[1:])
    return "\n".join([
        header(f"strobe path at dcdl {codes.dcdl}, segments {' '.join(map(str, codes.segments))}", corner),
        supplies(),
        deck.far_end(stream, pins=("dqs_t", "dqs_c")),
        pads(("dqs_t", "dqs_c")),
        "* arm from the read logic",
        deck.pwl_source("varm", "arm_src", arm),
        "rarm arm_src arm 200",
        strobe_front(codes),
        stage_two(codes),
        clock_loads(),
        TRAN_OPTIONS,
        ".control",
        f"tran {TRAN_STEP} {stop_s(stream, corner, codes, slowness):.4e} 0 {TRAN_STEP}",
        f"write {raw_name} {probes}",
        ".endc",
        ".end",
    ])


# -----------------------------------------------------------------------------
# Node times
# -----------------------------------------------------------------------------

def vector(raw, name, path):
    if name not in raw:
        raise SimulationError(f"{path} holds no {name}")
    values = np.asarray(raw[name], dtype=float)
    if not np.all(np.isfinite(values)):
        raise SimulationError(f"{name} in {path} holds a value that is not finite")
    return values


def node_times(raw, sources, vdd, path="strobe.raw"):
    """Rising crossing times of every node, one row for each source edge.

    The pad is timed at its differential zero crossing and every logic node at
    half the supply.
    """
    sources = np.asarray(sources, dtype=float)
    time = vector(raw, "time", path)
    if time[-1] <= sources[-1]:
        raise SimulationError(f"{path} ends before the last source edge")
    pad = vector(raw, "v(pad_dqs_t)", path) - vector(raw, "v(pad_dqs_c)", path)
    times = {"source": sources, "pad": pad_edges(time, pad, sources)}
    for stage, start, node in STAGES[1:]:
        if node in times:
            continue
        rising = crossings_s(time, vector(raw, f"v({node})", path), vdd / 2, "rise")
        times[node] = follow(times[start], rising, node)
    return times


def stage_delays(times):
    """Median delay of every stage and every sum over the measured edges."""
    delays = {stage: float(np.median(times[end] - times[start])) for stage, start, end in STAGES}
    spreads = {stage: float(np.ptp(times[end] - times[start])) for stage, start, end in STAGES}
    for name, parts in SUMS.items():
        delays[name] = sum(delays[part] for part in parts)
    return delays, spreads


# -----------------------------------------------------------------------------
# Model
# -----------------------------------------------------------------------------

def model_delays(plant, codes, vdd, temp):
    """The same stages from the model at these codes.

    The model's time zero is the start of the source ramp and the stimulus
    times an edge at its middle, so the pad stage drops half the ramp.
    """
    a, b, c, d = plant.segment_delays(codes.segments, vdd, temp)
    delays = {
        "pad":        plant._pad_strobe_s() - MODEL_EDGE_S / 2,
        "line":       plant.line.delay(codes.dcdl, vdd, temp),
        "segment_a":  a,
        "segment_b":  b,
        "segment_c":  c,
        "segment_d":  d,
        "clkbuf_e":   plant.tap_clock_s(codes.segments[0], vdd, temp),
        "clkbuf_o":   plant.tap_clock_s(codes.segments[2], vdd, temp),
        "clkbuf_pd1": plant.clkbuf.at(vdd, temp),
        "dqs_rx_gate": plant.front.at(vdd, temp),
    }
    front = delays["pad"] + delays["dqs_rx_gate"] + delays["line"]
    delays["source_to_dqs_edge"] = front
    delays["source_to_clk_e"] = front + a + delays["clkbuf_e"]
    delays["source_to_clk_o"] = front + a + b + c + delays["clkbuf_o"]
    delays["source_to_clk_pd1"] = front + delays["clkbuf_pd1"]
    delays["four_segments"] = a + b + c + d

    # the sums again through the model's own instants
    slicer = plant.instant.at(vdd, temp)
    even, odd = plant.tap_instants(codes.dcdl, codes.segments, vdd, temp)
    for name, instant in (("source_to_clk_e", even), ("source_to_clk_o", odd)):
        if abs(instant - slicer - MODEL_EDGE_S / 2 - delays[name]) > 1e-15:
            raise ValueError(f"the model's instants disagree with its stages on {name}")
    return delays


def compare(bench, model):
    """Rows of (name, bench ps, model ps, model less bench ps)."""
    rows = []
    bench = dict(bench, dqs_rx_gate=bench["dqs_rx"] + bench["gate"])
    names = [stage for stage, _, _ in STAGES[:1]] + ["dqs_rx_gate"]
    names += [stage for stage, _, _ in STAGES[3:]] + list(SUMS)
    for name in names:
        transistor, fitted = bench[name] * 1e12, model[name] * 1e12
        rows.append((name, transistor, fitted, fitted - transistor))
    return rows


def check_moves(results):
    """Fail unless every stepped code moved its stage the same way, over (codes, delays) pairs."""
    places = [("line", lambda codes: codes.dcdl)]
    places += [(f"segment_{name}", lambda codes, index=index: codes.segments[index])
               for index, name in enumerate("abcd")]
    for stage, code_of in places:
        for first, first_delays in results:
            for second, second_delays in results:
                if code_of(first) < code_of(second) and not first_delays[stage] < second_delays[stage]:
                    raise SimulationError(f"{stage} does not lengthen from code {code_of(first)} to "
                                          f"{code_of(second)}")


# -----------------------------------------------------------------------------
# Command
# -----------------------------------------------------------------------------

DEFAULT_CODES = ["65:21", "132:9,40,24,56"]


def run_codes(corner, codes, folder, slowness):
    stream = build_stream(seed=0x7F, gbps=corner.gbps, vddq=corner.vddq, burst_bits=(16,), lead_s=LEAD_S)
    work = Path(folder) / codes.name
    text = strobe_deck(corner, stream, codes, slowness)
    _, cpu_s = run(text, work, "strobe", ["strobe.raw"])
    path = work / "strobe.raw"
    try:
        raw = read_raw(path)
    except (RawFileError, FileNotFoundError) as failure:
        raise SimulationError(f"{path}: {failure}") from None
    # Edges are paired from the first one, because a line longer than the
    # strobe period still holds the edge before when the next one enters it.
    sources = stream.bursts[0].dqs_rise_s[:LAST_EDGE + 1]
    times = node_times(raw, sources, corner.vdd, path)
    delays, spreads = stage_delays({node: values[FIRST_EDGE:] for node, values in times.items()})
    return delays, spreads, cpu_s


def main():
    parser = argparse.ArgumentParser(description="Strobe path node times on transistors against the model")
    parser.add_argument("--codes", nargs="+", default=DEFAULT_CODES,
                        help="code sets as dcdl:segment or dcdl:a,b,c,d")
    parser.add_argument("--fit", help="fitted parameters to use instead of running the fits")
    parser.add_argument("--no-model", action="store_true", help="run the transistor decks alone")
    arguments = parser.parse_args()

    corner = corner_from_environment()
    folder = corner.folder
    folder.mkdir(parents=True, exist_ok=True)
    slowness = SLOWNESS.get(corner.name, max(SLOWNESS.values()))
    code_sets = [parse_codes(text) for text in arguments.codes]

    plant = None
    if not arguments.no_model:
        if arguments.fit:
            fit = Fit.from_json(Path(arguments.fit).read_text())
        else:
            fit = fit_corner(corner, folder / "fits")
            (folder / "model_fit.json").write_text(fit.to_json())
            print(f"cpu_fits_s = {sum(fit.cpu_s.values()):.4g}")
        plant = Plant(fit, gbps=corner.gbps, vddq=corner.vddq, network=channel_network(str(folder / "channel")))

    report = {"corner": corner.name, "vdd": corner.vdd, "temp": corner.temp, "code_sets": []}
    results = []
    for codes in code_sets:
        delays, spreads, cpu_s = run_codes(corner, codes, folder, slowness)
        entry = {"codes": asdict(codes), "bench_s": delays, "spread_s": spreads, "cpu_s": cpu_s}
        print(f"# dcdl {codes.dcdl}, segments {codes.segments}, {cpu_s:.0f} s CPU")
        if plant is not None:
            model = model_delays(plant, codes, corner.vdd, corner.temp)
            entry["model_s"] = model
            rows = compare(delays, model)
            print(f"{'stage':<22}{'bench ps':>10}{'model ps':>10}{'error ps':>10}")
            for name, transistor, fitted, error in rows:
                print(f"{name:<22}{transistor:>10.1f}{fitted:>10.1f}{error:>+10.1f}")
            worst = max(abs(error) for _, _, _, error in rows)
            print(f"worst_error_ps_{codes.name} = {worst:.1f}")
        else:
            for name, value in delays.items():
                print(f"{name:<22}{value * 1e12:>10.1f}")
        report["code_sets"].append(entry)
        results.append((codes, delays))
    (folder / "strobe.json").write_text(json.dumps(report, indent=1))
    check_moves(results)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SimulationError, ValueError, OSError, KeyError) as failure:
        print(f"strobe bench: {failure}", file=sys.stderr)
        sys.exit(1)
