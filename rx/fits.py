# =============================================================================
# fits.py                      Model parameters from short block benches
# =============================================================================

import json
import re
import resource
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from scipy.signal import lfilter

from rx import deck
from rx.lines import cut_line
from rx.measure import crossings_s
from rx.rawfile import RawFileError, read_raw
from rx.spice import SimulationError, inner_net, printed_values, run_deck

NOMINAL_V = 1.2
NOMINAL_T = 27.0
LOW_V     = 1.14
HOT_T     = 105.0

GATE_COUNT   = 10
VREF_TAP     = 25
EDGE_S       = 150e-12
CLOCK_EDGE_S = 60e-12
SOURCE_OHM   = 200

# Trapezoidal integration with a 20 ps ceiling, as in the lane decks. The
# operating point of most decks goes straight to source stepping, because
# gmin stepping took more iterations there, and the plain Newton start that
# comes first never converged on them. The path and fine decks take dynamic
# gmin stepping instead: on the path deck source stepping failed after about
# 1,800 iterations and left the transient op to finish, where gmin stepping
# converged in about 600 (tt). OP_FALLBACKS gives the next options to try.
TRAN_OPTIONS   = ".option method=trap trtol=40 reltol=5e-3 noopiter gminsteps=0"
GMIN_OPTIONS   = ".option method=trap trtol=40 reltol=5e-3 noopiter"
NEWTON_OPTIONS = ".option method=trap trtol=40 reltol=5e-3 gminsteps=0"
TRAN_STEP      = "20p"

# Options to try next when a deck finds no operating point. The plain Newton
# start, then source stepping and the transient op left from it found the path
# deck's at every corner where the other orders failed (gmin stepping at ss,
# source stepping without the Newton start at ss).
OP_FALLBACKS = {
    TRAN_OPTIONS:   NEWTON_OPTIONS,
    GMIN_OPTIONS:   NEWTON_OPTIONS,
    NEWTON_OPTIONS: ".option method=trap trtol=40 reltol=5e-3",
}

# Stop times cover the slowest condition of each corner with some margin; a
# run that stops short fails on a missing edge. The line deck sets the ss
# figure: its last edge came 1.20 times its tt span after the input at
# 1.14 V 105 C.
SLOWNESS = {"tt": 1.0, "ff": 0.85, "ss": 1.3}

OFFSET_LIMIT_V = 0.2
FIT_GRID_S     = 1e-12


@dataclass
class Condition:
    name: str
    vdd: float
    temp: float


@dataclass
class Fit:
    """Every fitted figure with the deck that made it."""
    corner: str
    process: str
    values: dict = field(default_factory=dict)
    decks: dict = field(default_factory=dict)
    cpu_s: dict = field(default_factory=dict)

    def put(self, name, value, deck_name):
        self.values[name] = plain(value)
        self.decks[name] = deck_name

    def to_json(self):
        return json.dumps({"corner": self.corner, "process": self.process, "values": self.values,
                           "decks": self.decks, "cpu_s": self.cpu_s}, indent=1)

    @classmethod
    def from_json(cls, text):
        data = json.loads(text)
        return cls(data["corner"], data["process"], data["values"], data["decks"], data["cpu_s"])


def plain(value):
    """JSON-ready copy of a figure: floats, ints and lists of them."""
    if isinstance(value, (list, tuple, np.ndarray)):
        return [plain(item) for item in value]
    if isinstance(value, (int, np.integer)) and not isinstance(value, bool):
        return int(value)
    return float(value)


def conditions(corner=None):
    """Nominal, a supply point ("low") and a temperature point ("hot").

    At a corner away from 1.2 V the supply point is the corner's own supply,
    and at a corner away from 27 C the temperature point is the corner's own
    supply and temperature, so the drift is exact at the corner. Delays moved
    from 1.2 V 27 C to 1.14 V 105 C by separate supply and temperature
    coefficients read 2% long at ss.
    """
    low_v, hot_v, hot_t = LOW_V, NOMINAL_V, HOT_T
    if corner is not None:
        if abs(corner.vdd - NOMINAL_V) > 1e-9:
            low_v = hot_v = corner.vdd
        if abs(corner.temp - NOMINAL_T) > 1e-9:
            hot_t = corner.temp
        else:
            hot_v = NOMINAL_V
    return [Condition("nominal", NOMINAL_V, NOMINAL_T),
            Condition("low", low_v, NOMINAL_T),
            Condition("hot", hot_v, hot_t)]


# -----------------------------------------------------------------------------
# Deck pieces
# -----------------------------------------------------------------------------

def condition_header(header_text, condition):
    """The corner's header with its supply and temperature replaced."""
    text, temps = re.subn(r"^\.temp\s+\S+", f".temp {condition.temp:g}", header_text, flags=re.M | re.I)
    text, vdds = re.subn(r"^\.param\s+vdd\s*=\s*\S+", f".param vdd={condition.vdd:g}", text, flags=re.M | re.I)
    if temps != 1 or vdds != 1:
        raise SimulationError("the corner header must hold exactly one .temp and one .param vdd line")
    return text


def deck_top(title, corner, condition):
    return "\n".join([
        title,
        condition_header(Path(corner.header).read_text(), condition),
        f".include {corner.netlist}",
        deck.bench_includes(corner.board),
        "vsup vdd 0 {vdd}",
    ])


def pwl_text(name, node, points):
    return deck.pwl_source(name, node, points)


def ramps(transitions, low, high, edge_s=EDGE_S, initial=0.0):
    """PWL points of a level that moves at the given (centre time, fraction of the swing) steps."""
    level = low + initial * (high - low)
    points = [(0.0, level)]
    for time_s, fraction in transitions:
        target = low + fraction * (high - low)
        points.append((time_s - edge_s / 2, level))
        points.append((time_s + edge_s / 2, target))
        level = target
    return points


def line_rails(coarse, fine, cells):
    return deck.rails(deck.one_hot(coarse, cells), "vdd") + " " + deck.rails(deck.thermometer(fine, deck.FINE_LOADS), "vdd")


def first_after(times, start_s, name):
    later = times[times > start_s]
    if not len(later):
        raise SimulationError(f"{name} has no edge after {start_s * 1e9:.3f} ns")
    return float(later[0])


def load_raw(path):
    try:
        return read_raw(path)
    except (RawFileError, FileNotFoundError) as failure:
        raise SimulationError(f"{path}: {failure}") from None


def vector(raw, name, path="raw file"):
    if name not in raw:
        raise SimulationError(f"{path} holds no {name}")
    values = np.asarray(raw[name], dtype=float)
    if not np.all(np.isfinite(values)):
        raise SimulationError(f"{name} in {path} holds a value that is not finite")
    return values


# -----------------------------------------------------------------------------
# Lines cut short after their turn
# -----------------------------------------------------------------------------

LINE_CELLS = {"dcdl": deck.DCDL_COARSE, "dcdl_q": deck.DCDL_Q_COARSE}


def cut_lines(corner, wanted):
    """Copies of each (line, coarse) in wanted cut after the turn's neighbour, as their names and text."""
    netlist = Path(corner.netlist).read_text()
    names, texts = {}, []
    for line, coarse in sorted(set(wanted)):
        text, names[(line, coarse)], _ = cut_line(netlist, line, LINE_CELLS[line], coarse + 2)
        if text:
            texts.append(text)
    return names, "\n".join(texts)


# -----------------------------------------------------------------------------
# Strobe path as the lane holds it, segments alone, then the line
# -----------------------------------------------------------------------------

STROBE_START_S = 0.3e-9
LINE_START_S   = 0.3e-9
TCK_S          = 1.25e-9

# A run that stops later than the edges it times repeats the same steps up to
# them, so these spans cut only the tail. Tap 3 of the front deck rose 2.5 ns
# after the strobe edge at tt 1.14 V and 2.3 ns times the ss slowness at ss,
# and the check deck's segment 0.8 ns after its clock at tt.
FRONT_SPAN_S = 3.1e-9

# The front deck times the second of two strobe edges. The first edge from
# rest ran 8 to 9 ps slow at coarse 0 and 3 of the buffered segment at ss,
# and its drift differed from coarse cell to coarse cell.
FRONT_EDGES = 2
CHECK_SPAN_S = 1.0e-9

# The path deck runs the lane's own read burst from an idle strobe and times
# its second rising edge, the first one to come after a strobe edge. A strobe
# that toggled from the preamble state at the operating point settled 10 ps
# slower in the receiver and gate (tt). Its 10 ps step ceiling keeps the line
# within 1 ps of a run at 5 ps, where 20 ps read 4.5 ps long.
#
# The deck starts from uic, as the lane does, because its operating point ran
# through the channels and failed on some channels of their own form. Both
# strobe legs idle low, so every channel node starts at its DC level of zero.
# The idle lead-in lets the receiver's bias settle: a 2 ns lead-in gave every
# figure within 0.02 ps of a 5 ns one (tt).
PATH_STEP   = "10p"
PATH_EDGES  = 2
PATH_LEAD_S = 3e-9
PATH_LINE   = (4, 15)

SAMPLER_DQ_V   = 0.23
SAMPLER_VREF_V = 0.18


def strobe_pads(corner):
    """Bench DRAM drivers, the board's channels and the pads of the strobe pair."""
    channel = corner.board.channel
    return (
        "xdrv_t src_t far_t 0 dram_driver",
        "xdrv_c src_c far_c 0 dram_driver",
        f"xch_t far_t pad_t {channel}",
        f"xch_c far_c pad_c {channel}",
        "xpad_t pad_t vdd vdd 0 dq_pad",
        "xpad_c pad_c vdd vdd 0 dq_pad",
    )


def strobe_sources(corner, start_s, edges):
    """Strobe from the bench DRAM through the channels into the pads, from the preamble state."""
    true_steps, complement_steps = [], []
    for edge in range(edges):
        rise = start_s + edge * TCK_S
        true_steps += [(rise, 1), (rise + TCK_S / 2, 0)]
        complement_steps += [(rise, 0), (rise + TCK_S / 2, 1)]
    return "\n".join([
        pwl_text("vsrc_t", "src_t", ramps(true_steps, 0, corner.vddq)),
        pwl_text("vsrc_c", "src_c", ramps(complement_steps, 0, corner.vddq, initial=1)),
        *strobe_pads(corner),
    ])


def path_deck(corner, condition, slowness=1.0):
    """Receiver, gate, line and four segments with every load the lane puts on them.

    The line sits at PATH_LINE and the segments at coarse 0 to 3 with no fine
    load, segment a after the line and d into PD2. PD1, the data sampler and
    the deserialiser load the clock buffers, the deserialiser through its own.
    """
    stream = path_stream(corner)
    stop = path_rises(stream)[-1] + 3.3e-9 * slowness
    segments = [line_rails(coarse, 0, deck.DCDL_Q_COARSE) for coarse in range(4)]
    cut, cut_text = cut_lines(corner, [("dcdl", PATH_LINE[0])] + [("dcdl_q", coarse) for coarse in range(4)])
    zero = deck.rails([0] * deck.TRIM_BITS, "vdd")
    evens = " ".join(f"d_even{bit}" for bit in (3, 2, 1, 0))
    odds = " ".join(f"d_odd{bit}" for bit in (3, 2, 1, 0))
    probes = "v(pad_t) v(pad_c) v(gated) v(edge) v(tap_a) v(tap_b) v(tap_c) v(tap_d) v(clk_pd1) v(clk_e) v(clk_o)"
    return "\n".join([
        deck_top(f"strobe path at {condition.vdd:g} V {condition.temp:g} C", corner, condition),
        cut_text,
        "* read burst from the bench DRAM through the channels",
        pwl_text("vsrc_t", "src_t", stream.dqs_t),
        pwl_text("vsrc_c", "src_c", stream.dqs_c),
        *strobe_pads(corner),
        "",
        "* receiver and gate, armed from the start, and the line",
        "xrx pad_t pad_c rx_out vdd 0 dqs_rx",
        "varm arm_src 0 {vdd}",
        "rarm arm_src arm 200",
        f"xgate rx_out arm {deck.rails(deck.binary(GATE_COUNT, 4), 'vdd')} gated gate_open vdd 0 dqs_gate",
        "* the gate has no reset and starts closed",
        ".ic v(gate_open)=0",
        f"xline gated edge {line_rails(*PATH_LINE, deck.DCDL_COARSE)} vdd 0 {cut['dcdl', PATH_LINE[0]]}",
        "xbuf_pd1 edge clk_pd1 vdd 0 clkbuf",
        f"xpd1 pad_t pad_c clk_pd1 0 0 {zero} {zero} q_pd1 q_pd1_odd vdd 0 dq_sampler",
        "",
        "* stage 2",
        f"xseg_a edge  tap_a {segments[0]} vdd 0 {cut['dcdl_q', 0]}",
        f"xseg_b tap_a tap_b {segments[1]} vdd 0 {cut['dcdl_q', 1]}",
        f"xseg_c tap_b tap_c {segments[2]} vdd 0 {cut['dcdl_q', 2]}",
        f"xseg_d tap_c tap_d {segments[3]} vdd 0 {cut['dcdl_q', 3]}",
        "xbuf_eo tap_a tap_c clk_e clk_o clk_de clk_do vdd vdd 0 clkbuf_deser",
        "xbuf_b tap_b clk_b vdd 0 clkbuf",
        "xbuf_d tap_d clk_d vdd 0 clkbuf",
        "xpd2 tap_d edge q_pd2 vdd 0 pd2",
        "",
        "* data sampler on a static input, and the deserialiser",
        f"vdq_in dq_in 0 {SAMPLER_DQ_V}",
        f"vvref vref 0 {SAMPLER_VREF_V}",
        f"xsamp dq_in vref clk_e clk_o 0 {zero} {zero} q_even q_odd vdd 0 dq_sampler",
        f"xdeser q_even q_odd clk_de clk_do gate_open {evens} {odds} wclk vdd 0 deser",
        GMIN_OPTIONS,
        ".control",
        f"tran {PATH_STEP} {stop:.4e} 0 {PATH_STEP} uic",
        f"write path.raw {probes}",
        ".endc",
        ".end",
    ])


def path_stream(corner):
    from rx.stimulus import build_stream
    return build_stream(seed=0x7F, gbps=corner.gbps, vddq=corner.vddq, burst_bits=(16,), lead_s=PATH_LEAD_S)


def path_rises(stream):
    return stream.bursts[0].dqs_rise_s[:PATH_EDGES]


PAD_MARK_V = 0.05


def pad_edges(time, differential, sources):
    """Rising zero crossing of the pad strobe after each source edge and before the next.

    An idle strobe has both legs low and its differential wanders about zero,
    so the first edge of a burst may have no clean zero crossing. An edge is
    found where the differential rises through PAD_MARK_V and is timed at the
    last zero crossing before that, or at the mark when there is none.
    """
    marks = crossings_s(time, differential, PAD_MARK_V, "rise")
    zeros = crossings_s(time, differential, 0.0, "rise")
    edges = []
    for index, source in enumerate(sources):
        limit = sources[index + 1] if index + 1 < len(sources) else source + 1e-9
        inside = marks[(marks > source) & (marks < limit)]
        if not len(inside):
            raise SimulationError(f"the pad strobe does not rise after source edge {index}")
        before = zeros[(zeros > source) & (zeros <= inside[0])]
        edges.append(before[-1] if len(before) else inside[0])
    return np.array(edges)


def follow(inputs, outputs, name):
    """Each input edge's output edge: the outputs after the first input, in order.

    A stage may be longer than the strobe period (the line at high codes), so
    edges are paired by count rather than by nearness.
    """
    inputs = np.asarray(inputs, dtype=float)
    later = outputs[outputs > inputs[0]]
    if len(later) < len(inputs):
        raise SimulationError(f"{name} has {len(later)} rising edges for {len(inputs)} input edges")
    paired = later[:len(inputs)]
    if np.any(paired <= inputs):
        raise SimulationError(f"{name} rises before its input")
    if len(inputs) > 1 and np.any(np.diff(paired) <= 0):
        raise SimulationError(f"{name} edges are out of order")
    return paired


PATH_CHAIN = [("gated", "pad"), ("edge", "gated"), ("clk_pd1", "edge"), ("tap_a", "edge"), ("tap_b", "tap_a"),
              ("tap_c", "tap_b"), ("tap_d", "tap_c"), ("clk_e", "tap_a"), ("clk_o", "tap_c")]


def path_result(raw, vdd, sources, path="path.raw"):
    """Stage delays of the last of the source edges, after the earlier ones."""
    time = vector(raw, "time", path)
    pad = vector(raw, "v(pad_t)", path) - vector(raw, "v(pad_c)", path)
    times = {"pad": pad_edges(time, pad, sources)}
    for node, start in PATH_CHAIN:
        edges = crossings_s(time, vector(raw, f"v({node})", path), vdd / 2, "rise")
        times[node] = follow(times[start], edges, node)
    last = {node: float(values[-1]) for node, values in times.items()}
    return {
        "rx_gate_s": last["gated"] - last["pad"],
        "path_dcdl_s": last["edge"] - last["gated"],
        "clkbuf_s": last["clk_pd1"] - last["edge"],
        "path_segments_s": [last["tap_a"] - last["edge"], last["tap_b"] - last["tap_a"],
                            last["tap_c"] - last["tap_b"], last["tap_d"] - last["tap_c"]],
        "tap_clkbuf_s": 0.5 * ((last["clk_e"] - last["tap_a"]) + (last["clk_o"] - last["tap_c"])),
        "clk_e_less_pd1_s": (last["clk_e"] - last["tap_a"]) - (last["clk_pd1"] - last["edge"]),
        "clk_o_less_e_s": (last["clk_o"] - last["tap_c"]) - (last["clk_e"] - last["tap_a"]),
        "rx_gate_first_s": float(times["gated"][0] - times["pad"][0]),
    }


def front_deck(corner, condition, slowness=1.0):
    """Receiver and gate driving a chain of segments, four of them at coarse 0 to 3.

    Each measured segment is driven by a segment at fine code 0 and loads a
    segment and a clock buffer, which is how the segment table is defined.
    """
    start = STROBE_START_S
    stop = start + (FRONT_EDGES - 1) * TCK_S + FRONT_SPAN_S * slowness
    first = line_rails(0, 0, deck.DCDL_Q_COARSE)
    codes = [line_rails(coarse, 0, deck.DCDL_Q_COARSE) for coarse in range(4)]
    cut, cut_text = cut_lines(corner, [("dcdl_q", coarse) for coarse in range(4)])
    probes = "v(pad_t) v(pad_c) v(gated) v(seg_in) v(tap0) v(tap1) v(tap2) v(tap3) v(ck0)"
    return "\n".join([
        deck_top(f"strobe receiver, gate and segments at {condition.vdd:g} V {condition.temp:g} C",
                 corner, condition),
        cut_text,
        strobe_sources(corner, start, FRONT_EDGES),
        "",
        "* receiver and gate, armed from the start",
        "xrx pad_t pad_c rx_out vdd 0 dqs_rx",
        "varm arm_src 0 {vdd}",
        "rarm arm_src arm 200",
        f"xgate rx_out arm {deck.rails(deck.binary(GATE_COUNT, 4), 'vdd')} gated gate_open vdd 0 dqs_gate",
        "",
        "* segments",
        f"xseg_in gated seg_in {first} vdd 0 {cut['dcdl_q', 0]}",
        "xbuf_in seg_in ck_in vdd 0 clkbuf",
        f"xseg0 seg_in tap0 {codes[0]} vdd 0 {cut['dcdl_q', 0]}",
        f"xseg1 tap0 tap1 {codes[1]} vdd 0 {cut['dcdl_q', 1]}",
        f"xseg2 tap1 tap2 {codes[2]} vdd 0 {cut['dcdl_q', 2]}",
        f"xseg3 tap2 tap3 {codes[3]} vdd 0 {cut['dcdl_q', 3]}",
        f"xseg_out tap3 seg_out {first} vdd 0 {cut['dcdl_q', 0]}",
        "xbuf0 tap0 ck0 vdd 0 clkbuf",
        "xbuf1 tap1 ck1 vdd 0 clkbuf",
        "xbuf2 tap2 ck2 vdd 0 clkbuf",
        "xbuf3 tap3 ck3 vdd 0 clkbuf",
        "xbuf_out seg_out ck_out vdd 0 clkbuf",
        TRAN_OPTIONS,
        ".control",
        f"tran {TRAN_STEP} {stop:.4e} 0 {TRAN_STEP}",
        f"write front.raw {probes}",
        ".endc",
        ".end",
    ])


def front_result(raw, vdd, path="front.raw"):
    """Receiver and gate, the four segments and a tap's clock buffer, for the rising strobe edge."""
    time = vector(raw, "time", path)
    pad = vector(raw, "v(pad_t)", path) - vector(raw, "v(pad_c)", path)
    rising = crossings_s(time, pad, 0.0, "rise")
    rising = rising[rising > STROBE_START_S]
    if len(rising) != FRONT_EDGES:
        raise SimulationError(f"{path}: the strobe at the pads crosses upward {len(rising)} times")
    t_pad = float(rising[-1])

    def rise(name, after):
        return first_after(crossings_s(time, vector(raw, f"v({name})", path), vdd / 2, "rise"), after, name)

    t_gated = rise("gated", t_pad)
    before = rise("seg_in", t_gated)
    segments = []
    for segment in range(4):
        t_tap = rise(f"tap{segment}", before)
        segments.append(t_tap - before)
        before = t_tap
    if np.any(np.diff(segments) <= 0):
        raise SimulationError(f"{path}: the segment delay does not rise with the coarse code")
    t_tap0 = rise("tap0", t_gated)
    return {"rx_gate_s": t_gated - t_pad, "dcdl_q_coarse_s": segments,
            "tap_clkbuf_s": rise("ck0", t_tap0) - t_tap0}


def line_deck(corner, condition, slowness=1.0):
    """The line at its last coarse cell, one rising and one falling edge."""
    probes = ["v(in)", "v(edge)", "v(clk_pd1)"]
    probes += [f"v(xline.fwd{cell})" for cell in range(1, deck.DCDL_COARSE)]
    probes += [f"v(xline.ret{cell})" for cell in range(deck.DCDL_COARSE)]
    high = TCK_S / 2 - CLOCK_EDGE_S
    stop_s = LINE_START_S + TCK_S / 2 + 4.4e-9 * slowness
    return "\n".join([
        deck_top(f"strobe line over its coarse cells at {condition.vdd:g} V {condition.temp:g} C",
                 corner, condition),
        f"vin in_src 0 pulse(0 {{vdd}} {LINE_START_S - CLOCK_EDGE_S / 2:.4e} {CLOCK_EDGE_S:.0e} "
        f"{CLOCK_EDGE_S:.0e} {high:.4e} 10n)",
        f"rin in_src in {SOURCE_OHM}",
        f"xline in edge {line_rails(deck.DCDL_COARSE - 1, 0, deck.DCDL_COARSE)} vdd 0 dcdl",
        "xbuf_pd1 edge clk_pd1 vdd 0 clkbuf",
        "xpd2 0 edge q_pd2 vdd 0 pd2",
        TRAN_OPTIONS,
        ".control",
        f"tran {TRAN_STEP} {stop_s:.4e} 0 {TRAN_STEP}",
        f"write line.raw {' '.join(probes)}",
        ".endc",
        ".end",
    ])


def line_result(raw, vdd, path="line.raw"):
    """Coarse table of the line from one pass through all of its cells.

    For code c the edge runs forward through c cells, turns in cell c and
    returns through c return gates. The pass at the last cell times the
    forward part and the return from each cell. The turn itself is timed at
    the last cell, for either polarity of the forward edge: the falling input
    reaches an odd cell as a rising edge.
    """
    time = vector(raw, "time", path)
    half = vdd / 2

    def edges(name, direction="both"):
        return crossings_s(time, vector(raw, f"v({name})", path), half, direction)

    t_in = first_after(edges("in", "rise"), 0.0, "in")
    t_in_fall = first_after(edges("in", "fall"), t_in, "in")
    t_edge = first_after(edges("edge", "rise"), t_in, "edge")
    t_edge_fall = first_after(edges("edge", "fall"), t_edge, "edge")

    cells = deck.DCDL_COARSE
    last = cells - 1
    forward_rise = [t_in] + [first_after(edges(f"xline.fwd{c}"), t_in, f"fwd{c}") for c in range(1, cells)]
    forward_fall = [t_in_fall] + [first_after(edges(f"xline.fwd{c}"), forward_rise[c], f"fwd{c}")
                                  for c in range(1, cells)]
    ret_last_rise = first_after(edges(f"xline.ret{last}"), forward_rise[last], f"ret{last}")
    ret_last_fall = first_after(edges(f"xline.ret{last}"), max(forward_fall[last], ret_last_rise), f"ret{last}")
    turn = {last % 2: ret_last_rise - forward_rise[last], (last + 1) % 2: ret_last_fall - forward_fall[last]}
    table = []
    for cell in range(last):
        t_ret = first_after(edges(f"xline.ret{cell}"), ret_last_rise, f"ret{cell}")
        table.append((forward_rise[cell] - t_in) + turn[cell % 2] + (t_edge - t_ret))
    table.append(t_edge - t_in)
    if np.any(np.diff(table) <= 0):
        raise SimulationError(f"{path}: the coarse table does not rise with the code")

    t_pd1 = first_after(edges("clk_pd1", "rise"), t_edge, "clk_pd1")
    return {"dcdl_coarse_s": table, "clkbuf_s": t_pd1 - t_edge, "dcdl_fall_s": t_edge_fall - t_in_fall}


# -----------------------------------------------------------------------------
# Fine loads and combined codes
# -----------------------------------------------------------------------------

FINE_START_S = 0.3e-9
FINE_CODES   = [0, 5, 10, 15]


def clock_source(name, node, start_s, period_s, count, vdd_text="{vdd}"):
    high = period_s / 2 - CLOCK_EDGE_S
    return (f"v{name} {node}_src 0 pulse(0 {vdd_text} {start_s - CLOCK_EDGE_S / 2:.4e} "
            f"{CLOCK_EDGE_S:.0e} {CLOCK_EDGE_S:.0e} {high:.4e} {period_s:.4e} {count})\n"
            f"r{name} {node}_src {node} {SOURCE_OHM}")


def fine_deck(corner, condition, slowness=1.0):
    """Both lines at their first coarse cell, one static copy for each fine code measured.

    Each copy has its own source. A line copy drives a clock buffer and a
    segment copy drives a segment and a clock buffer, as in the lane, because
    the segment's fine loads sit on its output. Fine codes stepped inside one
    run read 40% short of static codes, so every code here is static.
    """
    stop = FINE_START_S + 0.9e-9 * slowness
    cut, cut_text = cut_lines(corner, [("dcdl", 0), ("dcdl_q", 0), ("dcdl_q", 1)])
    lines = [deck_top(f"fine tables at {condition.vdd:g} V {condition.temp:g} C", corner, condition), cut_text]
    for code in FINE_CODES:
        line = line_rails(0, code, deck.DCDL_COARSE)
        segment = line_rails(0, code, deck.DCDL_Q_COARSE)
        lines += [
            f"* fine code {code}",
            clock_source(f"l{code}", f"lin{code}", FINE_START_S, 2 * TCK_S, 1),
            clock_source(f"q{code}", f"qin{code}", FINE_START_S, 2 * TCK_S, 1),
            f"xline{code} lin{code} lout{code} {line} vdd 0 {cut['dcdl', 0]}",
            f"xlbuf{code} lout{code} lck{code} vdd 0 clkbuf",
            f"xseg{code} qin{code} qout{code} {segment} vdd 0 {cut['dcdl_q', 0]}",
            f"xqload{code} qout{code} qnext{code} {line_rails(0, 0, deck.DCDL_Q_COARSE)} vdd 0 {cut['dcdl_q', 0]}",
            f"xqbuf{code} qout{code} qck{code} vdd 0 clkbuf",
            clock_source(f"u{code}", f"uin{code}", FINE_START_S, 2 * TCK_S, 1),
            f"xsegu{code} uin{code} uout{code} {segment} vdd 0 {cut['dcdl_q', 0]}",
            f"xuload{code} uout{code} unext{code} {line_rails(1, 0, deck.DCDL_Q_COARSE)} vdd 0 {cut['dcdl_q', 1]}",
            f"xubuf{code} uout{code} uck{code} vdd 0 clkbuf",
        ]
    probes = " ".join(f"v(lin{code}) v(lout{code}) v(qin{code}) v(qout{code}) v(qnext{code}) v(qck{code})"
                      f" v(uout{code}) v(unext{code})" for code in FINE_CODES)
    lines += [
        GMIN_OPTIONS,
        ".control",
        f"tran {TRAN_STEP} {stop:.4e} 0 {TRAN_STEP}",
        f"write fine.raw {probes}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines)


def fine_result(raw, vdd, path="fine.raw"):
    """Fine tables over all codes, measured codes joined by straight lines."""
    time = vector(raw, "time", path)
    half = vdd / 2
    result = {}
    for name, source, output in (("dcdl_fine_s", "lin", "lout"), ("dcdl_q_fine_s", "qin", "qout")):
        delays = []
        for code in FINE_CODES:
            start = first_after(crossings_s(time, vector(raw, f"v({source}{code})", path), half, "rise"), 0.0,
                                f"{source}{code}")
            out = crossings_s(time, vector(raw, f"v({output}{code})", path), half, "rise")
            delays.append(first_after(out, start, f"{output}{code}") - start)
        steps = np.array(delays) - delays[0]
        if np.any(np.diff(steps) <= 0):
            raise SimulationError(f"{path}: {name} does not rise with the fine code")
        result[name] = list(np.interp(np.arange(deck.FINE_LOADS + 1), FINE_CODES, steps))

    # A tap's fine loads slow its edge, which lengthens its clock buffer and
    # the next segment beyond their figures from a tap at fine code 0. A next
    # segment at coarse 0 takes the edge in its turn gate and one at a higher
    # coarse code in its forward gate, which reads about half as much.
    def load_steps(tap_node, load_node):
        delays = []
        for code in FINE_CODES:
            tap = first_after(crossings_s(time, vector(raw, f"v({tap_node}{code})", path), half, "rise"), 0.0,
                              f"{tap_node}{code}")
            out = crossings_s(time, vector(raw, f"v({load_node}{code})", path), half, "rise")
            delays.append(first_after(out, tap, f"{load_node}{code}") - tap)
        steps = np.array(delays) - delays[0]
        return list(np.interp(np.arange(deck.FINE_LOADS + 1), FINE_CODES, steps))

    result["tap_clkbuf_fine_s"] = load_steps("qout", "qck")
    result["dcdl_q_drive_fine_s"] = [load_steps("qout", "qnext"), load_steps("uout", "unext")]
    return result


# Full fine codes on a coarse cell, where a fine table that falls short of the
# coarse step would show most.
CHECK_LINE    = PATH_LINE
CHECK_SEGMENT = (1, 15)
CHECK_FIRST = (0, 15)
CHECK_START_S = 0.5e-9

# The segment's check is timed on the second of two strobe edges, because the
# first edge from rest ran about 10 ps slow at coarse 1 and stretched the
# fine table past the coarse step (model fine range 97 to 102% of the coarse
# step at tt, ss and ff against 90 to 94% in the dcdl bench's strobe train).
# The line's check keeps the first edge, to which its table is held. Each
# checked segment loads one at the next coarse code, as in the front deck's
# chain that sets the coarse table, because a load at coarse 0 takes the edge
# in its turn gate and one above in its forward gate.
CHECK_EDGES = 2


def check_deck(corner, condition, slowness=1.0):
    """One line and two segments at combined codes, to hold the tables to.

    Each segment is driven by another segment, as the front deck's are, one
    at coarse 1 and one at coarse 0, whose loads sit on another node.
    """
    stop = CHECK_START_S + (CHECK_EDGES - 1) * TCK_S + CHECK_SPAN_S * slowness
    line = line_rails(*CHECK_LINE, deck.DCDL_COARSE)
    segment = line_rails(*CHECK_SEGMENT, deck.DCDL_Q_COARSE)
    first = line_rails(0, 0, deck.DCDL_Q_COARSE)
    load = line_rails(CHECK_SEGMENT[0] + 1, 0, deck.DCDL_Q_COARSE)
    first_load = line_rails(CHECK_FIRST[0] + 1, 0, deck.DCDL_Q_COARSE)
    cut, cut_text = cut_lines(corner, [("dcdl", CHECK_LINE[0]), ("dcdl_q", 0), ("dcdl_q", CHECK_SEGMENT[0]),
                                       ("dcdl_q", CHECK_SEGMENT[0] + 1), ("dcdl_q", CHECK_FIRST[0] + 1)])
    return "\n".join([
        deck_top(f"combined line codes at {condition.vdd:g} V {condition.temp:g} C", corner, condition),
        cut_text,
        clock_source("ck", "ck", CHECK_START_S, TCK_S, CHECK_EDGES),
        f"xline ck line_out {line} vdd 0 {cut['dcdl', CHECK_LINE[0]]}",
        "xbuf_line line_out line_ck vdd 0 clkbuf",
        f"xseg_in ck seg_in {first} vdd 0 {cut['dcdl_q', 0]}",
        "xbuf_in seg_in in_ck vdd 0 clkbuf",
        f"xseg seg_in seg_out {segment} vdd 0 {cut['dcdl_q', CHECK_SEGMENT[0]]}",
        f"xseg_load seg_out load_out {load} vdd 0 {cut['dcdl_q', CHECK_SEGMENT[0] + 1]}",
        "xbuf_seg seg_out seg_ck vdd 0 clkbuf",
        f"xseg_in0 ck seg_in0 {first} vdd 0 {cut['dcdl_q', 0]}",
        "xbuf_in0 seg_in0 in_ck0 vdd 0 clkbuf",
        f"xseg0 seg_in0 seg_out0 {line_rails(*CHECK_FIRST, deck.DCDL_Q_COARSE)} vdd 0 {cut['dcdl_q', 0]}",
        f"xseg_load0 seg_out0 load_out0 {first_load} vdd 0 {cut['dcdl_q', CHECK_FIRST[0] + 1]}",
        "xbuf_seg0 seg_out0 seg_ck0 vdd 0 clkbuf",
        TRAN_OPTIONS,
        ".control",
        f"tran {TRAN_STEP} {stop:.4e} 0 {TRAN_STEP}",
        "write check.raw v(ck) v(line_out) v(seg_in) v(seg_out) v(seg_in0) v(seg_out0)",
        ".endc",
        ".end",
    ])


def check_result(raw, vdd, path="check.raw"):
    time = vector(raw, "time", path)
    half = vdd / 2

    def rising(name):
        return crossings_s(time, vector(raw, f"v({name})", path), half, "rise")

    clocks = rising("ck")
    if len(clocks) != CHECK_EDGES:
        raise SimulationError(f"{path}: {len(clocks)} clock edges, not {CHECK_EDGES}")
    def segment(suffix):
        entry = first_after(rising(f"seg_in{suffix}"), clocks[-1], f"seg_in{suffix}")
        return first_after(rising(f"seg_out{suffix}"), entry, f"seg_out{suffix}") - entry

    return {"check_dcdl_s": first_after(rising("line_out"), clocks[0], "line_out") - clocks[0],
            "check_dcdl_q_s": segment(""), "check_dcdl_q_first_s": segment("0")}


def stretched_to_check(fine_s, check_error_s):
    """A fine table scaled so that its last entry grows by -check_error_s.

    check_error_s is the table's delay less a direct run's at the last fine
    code, so a table that reads short is stretched.
    """
    fine = np.asarray(fine_s, float)
    if len(fine) < 2 or fine[0] != 0 or np.any(np.diff(fine) <= 0):
        raise SimulationError("a fine table must start at 0 and rise with the code")
    stretch = (fine[-1] - check_error_s) / fine[-1]
    if not 0.5 < stretch < 2:
        raise SimulationError(f"the check asks for a fine range {stretch:.2f} times the table's")
    return (fine * stretch).tolist(), float(stretch)


def odd_cells_midway(table_s):
    """A coarse table whose odd entries lie midway between their even neighbours.

    The last entry stays where it is when it has no upper neighbour.
    """
    table = np.asarray(table_s, float)
    if len(table) < 3 or np.any(np.diff(table) <= 0):
        raise SimulationError("a coarse table must rise with the code")
    result = table.copy()
    for index in range(1, len(table) - 1, 2):
        result[index] = (table[index - 1] + table[index + 1]) / 2
    return result.tolist()


# -----------------------------------------------------------------------------
# PD2 decision instant
# -----------------------------------------------------------------------------

PD2_STEPS = 9

# Both edges come 0.27 ns after the operating point, a whole number of 5 ps
# steps earlier than the 0.97 ns they once had, so the steps fall on the
# edges as before and the idle start is not simulated.
PD2_EDGE_S = 0.27e-9
PD2_READ_S = PD2_EDGE_S + 0.53e-9
PD2_STOP_S = PD2_EDGE_S + 0.63e-9


def pd2_deck(corner, condition):
    """Bisection on the d-to-clk skew at which PD2 changes its decision."""
    half = condition.vdd / 2
    measures = [
        f"meas tran t_clk when v(clk)={half:g} rise=1",
        f"meas tran t_d when v(d)={half:g} rise=1",
        f"meas tran q_read find v(q) at={PD2_READ_S:.3e}",
    ]
    return "\n".join([
        deck_top(f"PD2 decision instant at {condition.vdd:g} V {condition.temp:g} C", corner, condition),
        ".param skew = 0",
        NEWTON_OPTIONS,
        f"vclk clk_src 0 pulse(0 {{vdd}} {PD2_EDGE_S:.3e} 60p 60p 565p 1.25n)",
        f"vd d_src 0 pulse(0 {{vdd}} {{{PD2_EDGE_S:.3e} + skew}} 60p 60p 500p 100n)",
        "rclk clk_src clk 200",
        "rd d_src d 200",
        "xpd d clk q vdd 0 pd2",
        ".control",
        "let early = -150e-12",
        "let late = 150e-12",
        f"repeat {PD2_STEPS}",
        "  let middle = 0.5 * (early + late)",
        "  alterparam skew = $&middle",
        "  reset",
        f"  tran 5p {PD2_STOP_S:.3e}",
        f"  meas tran q_read find v(q) at={PD2_READ_S:.3e}",
        "  let high = q_read gt " + f"{half:g}",
        "  if high",
        "    let early = const.middle",
        "  else",
        "    let late = const.middle",
        "  end",
        "  setplot const",
        "end",
        "print early late",
        "alterparam skew = $&early",
        "reset",
        f"tran 5p {PD2_STOP_S:.3e}",
        *measures,
        "let pd2_skew_s = t_d - t_clk",
        "print pd2_skew_s q_read",
        ".endc",
        ".end",
    ])


def pd2_result(log, vdd):
    values = printed_values(log)
    for name in ("early", "late", "pd2_skew_s", "q_read"):
        if name not in values:
            raise SimulationError(f"the PD2 run printed no {name}")
    if values["q_read"] < vdd / 2:
        raise SimulationError("PD2 reads low with d ahead of its clock at the end of the bisection")
    if values["late"] - values["early"] > 1e-12:
        raise SimulationError("the PD2 bisection did not close to 1 ps")
    if values["early"] <= -149e-12 or values["late"] >= 149e-12:
        raise SimulationError("PD2 does not change its decision inside +-150 ps")
    return {"pd2_instant_s": values["pd2_skew_s"]}


# -----------------------------------------------------------------------------
# Reference ladder, termination, preamp gain and noise
# -----------------------------------------------------------------------------

def preamp_deck(corner, condition):
    low = deck.rails(deck.one_hot(0, deck.VREF_TAPS), "vdd")
    high = deck.rails(deck.one_hot(deck.VREF_TAPS - 1, deck.VREF_TAPS), "vdd")
    mid = deck.rails(deck.one_hot(VREF_TAP, deck.VREF_TAPS), "vdd")
    zero_trim = deck.rails([0] * deck.TRIM_BITS, "vdd")
    return "\n".join([
        deck_top(f"ladder ends, pad level and preamp small signal at {condition.vdd:g} V", corner, condition),
        "* ladder ends",
        f"xlow  {low}  vref_low  vdd 0 vref_ladder",
        f"xhigh {high} vref_high vdd 0 vref_ladder",
        "* pad held high",
        "vhigh src_high 0 {vddq}",
        "xdrv_high src_high pad_high 0 dram_driver",
        "xpad_high pad_high vdd vdd 0 dq_pad",
        "* sampler at its switching point, clocks low",
        "vsrc src 0 dc {vddq/2} ac 1",
        "xdrv src pad 0 dram_driver",
        "xpad pad vdd vdd 0 dq_pad",
        f"xvref {mid} vref vdd 0 vref_ladder",
        "xbuf_e 0 clk_e vdd 0 clkbuf",
        "xbuf_o 0 clk_o vdd 0 clkbuf",
        f"xsamp pad vref clk_e clk_o 0 {zero_trim} {zero_trim} q_even q_odd vdd 0 dq_sampler",
        ".control",
        "op",
        "let vref_low_v = v(vref_low)",
        "let vref_high_v = v(vref_high)",
        "let pad_high_v = v(pad_high)",
        "let pad_mid_v = v(pad)",
        "let vref_mid_v = v(vref)",
        "print vref_low_v vref_high_v pad_high_v pad_mid_v vref_mid_v",
        "ac dec 20 1e7 3e10",
        "let gain = abs(v(xsamp.pre_p) - v(xsamp.pre_n)) / abs(v(pad))",
        "meas ac preamp_ac_gain find gain at=1e7",
        "let corner_gain = preamp_ac_gain / sqrt(2)",
        "meas ac preamp_ac_pole_hz when gain=corner_gain fall=1",
        "print preamp_ac_gain preamp_ac_pole_hz",
        "noise v(xsamp.pre_p, xsamp.pre_n) vsrc dec 20 1e6 3e10",
        "setplot noise2",
        "let preamp_noise_v = onoise_total",
        "print preamp_noise_v",
        ".endc",
        ".end",
    ])


def preamp_result(log, vddq):
    values = printed_values(log)
    names = ("vref_low_v", "vref_high_v", "pad_high_v", "pad_mid_v", "vref_mid_v",
             "preamp_ac_gain", "preamp_ac_pole_hz", "preamp_noise_v")
    for name in names:
        if name not in values:
            raise SimulationError(f"the preamp run printed no {name}")
    pad_high = values["pad_high_v"]
    if not 0 < pad_high < vddq:
        raise SimulationError(f"pad high level {pad_high} V is outside 0 to VDDQ")
    result = {name: values[name] for name in names}
    result["termination_ohm"] = 40.0 * pad_high / (vddq - pad_high)
    result["vref_step_v"] = (values["vref_high_v"] - values["vref_low_v"]) / (deck.VREF_TAPS - 1)
    if result["vref_step_v"] <= 0:
        raise SimulationError("the reference ladder does not rise with its code")
    return result


# -----------------------------------------------------------------------------
# Sampler: preamp step response, sampling instant, aperture, offset, trim
# -----------------------------------------------------------------------------

SAMPLER_START_S = 0.8e-9
WIDE_CENTRE_S   = 170e-12
WIDE_SPAN_S     = 320e-12
WIDE_COUNT      = 18
NARROW_SPAN_S   = 80e-12
NARROW_COUNT    = 16
TRIM_PROBE      = 10
TRIM_COUNT      = 24
TRIM_SPAN_S     = 120e-12
DRIFT_SPAN_S    = 100e-12


@dataclass
class Vernier:
    """Data transitions placed at stepped offsets from the slicer clocks.

    Transition j lands near sampling edge j (even j on clk_e) and sets the
    pad to rises[j] ? high : low, with high a fraction of VDDQ. The rises
    run 1 1 0 0, so each slicer sees rising and falling transitions in turn;
    the extra transition that this needs sits half a UI away from both
    slicers' sampling instants.
    """
    offsets_s: list
    highs: list
    trim_even: int = 0
    trim_odd: int = 0

    @property
    def rises(self):
        return [(index // 2) % 2 == 0 for index in range(len(self.offsets_s))]

    def steps(self, start_s, ui_s):
        steps, level = [], 0.0
        for index, (offset, high, rise) in enumerate(zip(self.offsets_s, self.highs, self.rises)):
            at = start_s + index * ui_s + offset
            target = high if rise else 0.0
            if (level > 0) == rise:
                steps.append((at - ui_s / 2, 0.0 if rise else high))
            steps.append((at, target))
            level = target
        return steps


def vernier_plan(centre_s, span_s, count, trim_even=0, trim_odd=0):
    """count transitions across centre +- span/2 at full swing."""
    offsets = list(np.linspace(centre_s - span_s / 2, centre_s + span_s / 2, count))
    return Vernier(offsets, [1.0] * count, trim_even, trim_odd)


def sampler_deck(corner, condition, plan, vref_tap):
    ui = corner.ui_s
    count = len(plan.offsets_s)
    steps = plan.steps(SAMPLER_START_S, ui)
    stop = SAMPLER_START_S + (count + 1) * ui + 0.2e-9
    period = 2 * ui
    edges = (count + 3) // 2
    taps = deck.rails(deck.one_hot(vref_tap, deck.VREF_TAPS), "vdd")
    even = deck.rails(deck.signed(plan.trim_even, deck.TRIM_BITS), "vdd")
    odd = deck.rails(deck.signed(plan.trim_odd, deck.TRIM_BITS), "vdd")
    return "\n".join([
        deck_top(f"sampler vernier at {condition.vdd:g} V {condition.temp:g} C", corner, condition),
        "* data from the bench DRAM driver straight onto the pad",
        pwl_text("vsrc", "src", ramps(steps, 0.0, corner.vddq)),
        "xdrv src pad 0 dram_driver",
        "xpad pad vdd vdd 0 dq_pad",
        f"xvref {taps} vref vdd 0 vref_ladder",
        "* both slicers clocked through their buffers",
        clock_source("cke", "ce", SAMPLER_START_S, period, edges),
        clock_source("cko", "co", SAMPLER_START_S + ui, period, edges),
        "xbuf_e ce clk_e vdd 0 clkbuf",
        "xbuf_o co clk_o vdd 0 clkbuf",
        f"xsamp pad vref clk_e clk_o 0 {even} {odd} q_even q_odd vdd 0 dq_sampler",
        TRAN_OPTIONS,
        ".control",
        f"tran {TRAN_STEP} {stop:.4e} 0 {TRAN_STEP}",
        "write sampler.raw v(pad) v(vref) v(xsamp.pre_p) v(xsamp.pre_n) v(clk_e) v(clk_o) v(q_even) v(q_odd) "
        + " ".join(f"v(xsamp.{net})" for pair in integrating_nets(corner).values() for net in pair),
        ".endc",
        ".end",
    ])


def uniform(time, values, step_s=FIT_GRID_S, start_s=None):
    start = time[0] if start_s is None else start_s
    grid = np.arange(start, time[-1], step_s)
    return grid, np.interp(grid, time, values)


def single_pole(x, tau_s, step_s=FIT_GRID_S):
    """First-order low pass of a uniformly sampled signal, unit DC gain."""
    decay = np.exp(-step_s / tau_s)
    filtered, _ = lfilter([1 - decay], [1, -decay], x, zi=[decay * x[0]])
    return filtered


def fit_single_pole(x, y, taus_s=np.arange(10e-12, 400e-12, 2e-12), step_s=FIT_GRID_S):
    """Gain, pole and output offset of y = A lowpass(x) + offset, least squares."""
    best = None
    for tau in taus_s:
        filtered = single_pole(x, tau, step_s)
        basis = np.column_stack([filtered, np.ones_like(filtered)])
        (gain, offset), residual, _, _ = np.linalg.lstsq(basis, y, rcond=None)
        error = float(np.sqrt(np.mean((basis @ [gain, offset] - y) ** 2)))
        if best is None or error < best[3]:
            best = (float(gain), float(tau), float(offset), error)
    gain, tau, offset, error = best
    if tau in (taus_s[0], taus_s[-1]):
        raise SimulationError(f"the preamp pole fit ran to the end of its range ({tau * 1e12:.0f} ps)")
    return {"gain": gain, "pole_hz": 1 / (2 * np.pi * tau), "offset_v": offset, "rms_v": error}


def window_means(grid, y, instants_s, aperture_s, step_s=FIT_GRID_S):
    """Mean of y over aperture_s centred on each instant."""
    cumulative = np.concatenate([[0.0], np.cumsum(y) * step_s])
    half = aperture_s / 2
    low = np.clip(((np.asarray(instants_s) - half - grid[0]) / step_s).astype(int), 0, len(y))
    high = np.clip(((np.asarray(instants_s) + half - grid[0]) / step_s).astype(int), 0, len(y))
    span = np.maximum(high - low, 1) * step_s
    return (cumulative[high] - cumulative[low]) / span


def integration_window(time, node_p, node_n, clocks_s, vdd):
    """Mean integration time of a StrongARM after its clock edges.

    The integrating nodes of the PMOS-input core start from vss. The input
    steers their charge until they reach a PMOS threshold, where the latch
    takes over, so the aperture is taken as the rise of their common mode
    from 5% to 30% of the supply (0.36 V at 1.2 V).
    """
    common = 0.5 * (node_p + node_n)
    start = crossings_s(time, common, 0.05 * vdd, "rise")
    stop = crossings_s(time, common, 0.30 * vdd, "rise")
    widths = []
    for clock in clocks_s:
        began = first_after(start, clock - 0.2e-9, "integrating node")
        widths.append(first_after(stop, began, "integrating node") - began)
    return float(np.mean(widths))


def fit_slicer(grid, y, clocks_s, decisions, instants_s, aperture_s):
    """Sampling instant and offset that reproduce every decision.

    A decision is modelled as 1 when the mean of the preamp output over the
    aperture, centred t_s after the clock, exceeds the offset. The instants
    (1 ps grid) for which some offset explains every decision form a range;
    t_s is its middle and the offset the middle of the offsets there.
    """
    clocks_s = np.asarray(clocks_s)
    decisions = np.asarray(decisions, dtype=bool)
    if decisions.all() or not decisions.any():
        raise SimulationError("the slicer never changed its decision over the vernier")
    rows = []
    for instant in instants_s:
        means = window_means(grid, y, clocks_s + instant, aperture_s)
        floor = max(means[~decisions].max(), -OFFSET_LIMIT_V)
        ceiling = min(means[decisions].min(), OFFSET_LIMIT_V)
        if floor < ceiling:
            rows.append((instant, floor, ceiling))
    if not rows:
        raise SimulationError("no sampling instant and offset explain every slicer decision")
    instants = np.array([row[0] for row in rows])
    if instants[0] == instants_s[0] or instants[-1] == instants_s[-1]:
        raise SimulationError("the sampling instants that explain the decisions reach the end of the search")
    if np.any(np.diff(instants) > 1.5 * FIT_GRID_S):
        raise SimulationError("the sampling instants that explain the decisions are not one range")
    instant = float(np.median(instants))
    row = rows[int(np.argmin(abs(instants - instant)))]
    return {"instant_s": instant, "instant_range_s": (float(instants.min()), float(instants.max())),
            "offset_v": 0.5 * (row[1] + row[2]), "offset_range_v": (float(row[1]), float(row[2]))}


def integrating_nets(corner):
    """The slicers' integrating nodes, named as the corner's netlist has them."""
    text = Path(corner.netlist).read_text()
    return {slicer: tuple(inner_net(text, "dq_sampler", (slicer, node)) for node in ("xp", "xn"))
            for slicer in ("xeven", "xodd")}


def sampler_result(raw, corner, vdd, plan, path="sampler.raw", fit=True):
    time = vector(raw, "time", path)
    half = vdd / 2
    pre = vector(raw, "v(xsamp.pre_p)", path) - vector(raw, "v(xsamp.pre_n)", path)
    pad = vector(raw, "v(pad)", path) - vector(raw, "v(vref)", path)
    grid, y = uniform(time, pre, start_s=SAMPLER_START_S - 0.5e-9)
    _, x = uniform(time, pad, start_s=SAMPLER_START_S - 0.5e-9)
    result = {"preamp": fit_single_pole(x, y)}

    ui = corner.ui_s
    count = len(plan.offsets_s)
    nets = integrating_nets(corner)
    for phase, clock, output in (("even", "clk_e", "q_even"), ("odd", "clk_o", "q_odd")):
        edges = crossings_s(time, vector(raw, f"v({clock})", path), half, "rise")
        edges = edges[edges > SAMPLER_START_S - 0.3 * ui]
        indices = [index for index in range(count) if index % 2 == (0 if phase == "even" else 1)]
        if len(edges) < len(indices):
            raise SimulationError(f"{path}: {clock} has {len(edges)} edges for {len(indices)} transitions")
        clocks = edges[:len(indices)]
        reads = clocks + 1.7 * ui
        if reads[-1] > time[-1]:
            raise SimulationError(f"{path} ends before the last {output} decision")
        decisions = np.interp(reads, time, vector(raw, f"v({output})", path)) > half
        if fit:
            rises = np.array(plan.rises)[indices]
            new_bit = decisions == rises
            for edge_rises in (rises, ~rises):
                if new_bit[edge_rises].all() or not new_bit[edge_rises].any():
                    raise SimulationError(f"{path}: the {phase} slicer's decisions do not bracket its "
                                          "sampling instant; the vernier misses it")
        node_p, node_n = nets["xeven" if phase == "even" else "xodd"]
        aperture = integration_window(time, vector(raw, f"v(xsamp.{node_p})", path),
                                      vector(raw, f"v(xsamp.{node_n})", path), clocks, vdd)
        instants = np.arange(0.0, 400e-12, FIT_GRID_S)
        result[phase] = fit_slicer(grid, y, clocks, decisions, instants, aperture) if fit else {}
        result[phase]["aperture_s"] = aperture
        result[phase]["decisions"] = [int(value) for value in decisions]
    return result


# -----------------------------------------------------------------------------
# Drift
# -----------------------------------------------------------------------------

def drift(nominal, low, hot, points=None):
    """alpha_V and alpha_T of D = D_0 (1 + alpha_V (V - V_0) + alpha_T (T - T_0)).

    The model meets the delays at both drift points exactly, which are the
    conditions of conditions() when points is None.
    """
    nominal, low, hot = (np.asarray(value, dtype=float) for value in (nominal, low, hot))
    if np.any(nominal <= 0):
        raise SimulationError("a nominal delay is not positive")
    points = points if points is not None else conditions()[1:]
    matrix = np.array([[point.vdd - NOMINAL_V, point.temp - NOMINAL_T] for point in points])
    if abs(np.linalg.det(matrix)) < 1e-9:
        raise SimulationError("the drift points do not separate supply from temperature")
    ratios = np.stack([low / nominal - 1, hot / nominal - 1])
    solved = np.linalg.solve(matrix, ratios.reshape(2, -1)).reshape((2,) + nominal.shape)
    return solved[0], solved[1]


# -----------------------------------------------------------------------------
# The fits of one corner
# -----------------------------------------------------------------------------

def run(text, folder, name, expect=()):
    """Run a deck, and again with the next options of OP_FALLBACKS while no operating point is found."""
    before = children_cpu_s()
    attempt, tries = text, 0
    while True:
        label = name if not tries else f"{name}_retry{tries}"
        try:
            log, _ = run_deck(attempt, folder, label, list(expect))
            return log, children_cpu_s() - before
        except SimulationError:
            log = (Path(folder) / f"{label}.log").read_text(errors="replace")
            options = next((line for line in attempt.splitlines() if line.startswith(".option method=")), "")
            following = OP_FALLBACKS.get(options, options.replace(" gminsteps=0", ""))
            if "operating point could not be simulated" not in log or following == options:
                raise
            attempt = attempt.replace(options, following)
            tries += 1


def children_cpu_s():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def fit_corner(corner, folder, process=""):
    folder = Path(folder)
    fit = Fit(corner=corner.name, process=process)
    fit.put("gbps", corner.gbps, "corner")
    fit.put("vddq", corner.vddq, "corner")
    slowness = SLOWNESS.get(corner.name, max(SLOWNESS.values()))
    by_condition = {}

    points = conditions(corner)
    for condition in points:
        work = folder / condition.name
        tag = condition.name

        # receiver, gate and segments, then the line
        name = f"front_{tag}"
        _, fit.cpu_s[name] = run(front_deck(corner, condition, slowness), work, name, ["front.raw"])
        strobe = front_result(load_raw(work / "front.raw"), condition.vdd, work / "front.raw")
        name = f"line_{tag}"
        _, fit.cpu_s[name] = run(line_deck(corner, condition, slowness), work, name, ["line.raw"])
        strobe.update(line_result(load_raw(work / "line.raw"), condition.vdd, work / "line.raw"))

        # PD2
        name = f"pd2_{tag}"
        log, fit.cpu_s[name] = run(pd2_deck(corner, condition), work, name)
        strobe.update(pd2_result(log, condition.vdd))
        by_condition[tag] = strobe

    nominal, low, hot = (by_condition[tag] for tag in ("nominal", "low", "hot"))

    # The whole path as the lane holds it, at nominal. Its figures replace
    # those of the block decks, whose ratios still give the drift.
    work = folder / "nominal"
    _, fit.cpu_s["path_nominal"] = run(path_deck(corner, conditions()[0], slowness), work, "path_nominal",
                                       ["path.raw"])
    path = path_result(load_raw(work / "path.raw"), NOMINAL_V, path_rises(path_stream(corner)), work / "path.raw")
    for key in ("rx_gate_s", "clkbuf_s", "tap_clkbuf_s", "pd2_instant_s", "dcdl_coarse_s", "dcdl_q_coarse_s"):
        deck_name = {"dcdl_coarse_s": "line", "pd2_instant_s": "pd2", "clkbuf_s": "line"}.get(key, "front")
        alpha_v, alpha_t = drift(nominal[key], low[key], hot[key], points[1:])
        value, source = nominal[key], f"{deck_name}_nominal"
        if key in ("rx_gate_s", "clkbuf_s", "tap_clkbuf_s"):
            value, source = path[key], "path_nominal"
        fit.put(key, value, source)
        fit.put(key.replace("_s", "_alpha_v"), alpha_v.tolist(), f"{deck_name}_nominal, {deck_name}_low")
        fit.put(key.replace("_s", "_alpha_t"), alpha_t.tolist(), f"{deck_name}_nominal, {deck_name}_hot")

    # Segment a is driven by the line and d loads PD2, where the table's
    # segments are driven and loaded by segments.
    placed = path["path_segments_s"]
    coarse = nominal["dcdl_q_coarse_s"]
    fit.put("rx_gate_first_s", path["rx_gate_first_s"], "path_nominal")
    fit.put("clk_e_less_pd1_s", path["clk_e_less_pd1_s"], "path_nominal")
    fit.put("clk_o_less_e_s", path["clk_o_less_e_s"], "path_nominal")
    fit.put("dcdl_q_first_s", placed[0] - coarse[0], "path_nominal, front_nominal")
    fit.put("dcdl_q_last_s", placed[3] - coarse[3], "path_nominal, front_nominal")
    fit.put("dcdl_q_middle_error_s", [placed[1] - coarse[1], placed[2] - coarse[2]], "path_nominal, front_nominal")
    if np.any(np.diff(coarse) <= 0):
        raise SimulationError("the dcdl_q coarse table does not rise with the code")
    fit.put("dcdl_q_coarse_s", list(coarse), "front_nominal")

    # fine tables and combined codes at nominal
    condition = conditions()[0]
    work = folder / condition.name
    _, fit.cpu_s["fine_nominal"] = run(fine_deck(corner, condition, slowness), work, "fine_nominal", ["fine.raw"])
    for key, value in fine_result(load_raw(work / "fine.raw"), condition.vdd, work / "fine.raw").items():
        fit.put(key, value, "fine_nominal")
    _, fit.cpu_s["check_nominal"] = run(check_deck(corner, condition, slowness), work, "check_nominal",
                                        ["check.raw"])
    for key, value in check_result(load_raw(work / "check.raw"), condition.vdd, work / "check.raw").items():
        fit.put(key, value, "check_nominal")
    for line, fine, (coarse_code, fine_code) in (("dcdl", "dcdl_fine_s", CHECK_LINE),
                                                  ("dcdl_q", "dcdl_q_fine_s", CHECK_SEGMENT)):
        table = fit.values[f"{line}_coarse_s"][coarse_code] + fit.values[fine][fine_code]
        fit.put(f"check_{line}_error_s", table - fit.values[f"check_{line}_s"], "check_nominal")

    # The fine deck drives a segment from a source, which reads its fine range
    # short of a segment driven by another. The loads of coarse 0 sit on the
    # turn node and those of coarse 1 to 3 on ret1, so coarse 0 takes the
    # table stretched to the check at code 0,15 and the others that stretched
    # to the check at code 1,15.
    first_error = (fit.values["dcdl_q_coarse_s"][CHECK_FIRST[0]] + fit.values["dcdl_q_fine_s"][CHECK_FIRST[1]]
                   - fit.values["check_dcdl_q_first_s"])
    first_fine, first_stretch = stretched_to_check(fit.values["dcdl_q_fine_s"], first_error)
    fit.put("dcdl_q_first_fine_s", first_fine, "fine_nominal, check_nominal")
    fit.put("dcdl_q_first_fine_stretch", first_stretch, "fine_nominal, check_nominal")
    stretched, stretch = stretched_to_check(fit.values["dcdl_q_fine_s"], fit.values["check_dcdl_q_error_s"])
    fit.put("dcdl_q_fine_s", stretched, "fine_nominal, check_nominal")
    fit.put("dcdl_q_fine_stretch", stretch, "fine_nominal, check_nominal")

    # The pass through every cell times each turn as the last cell's, which
    # read 15 to 17 ps long against direct runs at cells 1 to 24 (tt), the
    # same at every cell. Cells 1 to 30 take the check's difference off.
    offset = fit.values["check_dcdl_error_s"]
    table = list(fit.values["dcdl_coarse_s"])
    table[1:deck.DCDL_COARSE - 1] = [delay - offset for delay in table[1:deck.DCDL_COARSE - 1]]
    if np.any(np.diff(table) <= 0):
        raise SimulationError("the dcdl coarse table does not rise with the code after the turn correction")

    # The line deck drives the line from a source and loads it with one clock
    # buffer. The path deck's line, behind the gate and loaded as in the lane,
    # moves every code by the same amount.
    drive = path["path_dcdl_s"] - fit.values["check_dcdl_s"]
    fit.put("dcdl_drive_s", drive, "path_nominal, check_nominal")
    table = [delay + drive for delay in table]

    # The line deck times each turn from rest, which alternates the coarse
    # steps between even and odd cells by about 2.5 ps each way at tt, where
    # the dcdl bench's strobe train alternates them by 0.8 ps the other way.
    # Odd cells are set midway between their neighbours, so that a boundary
    # into an odd cell no longer steps 8 ps in the model against 2 ps.
    table = odd_cells_midway(table)
    fit.put("dcdl_coarse_s", table, "line_nominal, check_nominal, path_nominal")

    # ladder, termination, small signal and noise
    log, fit.cpu_s["preamp_nominal"] = run(preamp_deck(corner, condition), work, "preamp_nominal")
    preamp = preamp_result(log, corner.vddq)
    for key, value in preamp.items():
        fit.put(key, value, "preamp_nominal")
    vref_tap = int(round((preamp["pad_high_v"] / 2 - preamp["vref_low_v"]) / preamp["vref_step_v"]))

    # sampler: a wide vernier, a narrow one at each condition, and one with trim
    wide = vernier_plan(WIDE_CENTRE_S, WIDE_SPAN_S, WIDE_COUNT)
    _, fit.cpu_s["sampler_wide"] = run(sampler_deck(corner, condition, wide, vref_tap), work,
                                       "sampler_wide", ["sampler.raw"])
    coarse = sampler_result(load_raw(work / "sampler.raw"), corner, condition.vdd, wide, fit=False)
    centre = _transition_offset(coarse, wide)
    samplers = {}
    runs = [(conditions()[0], "nominal", 0, 0), (conditions()[0], "trim", TRIM_PROBE, -TRIM_PROBE)]
    runs += [(condition, condition.name, 0, 0) for condition in points[1:]]
    for condition, tag, trim_even, trim_odd in runs:
        work = folder / condition.name
        span = TRIM_SPAN_S if trim_even else NARROW_SPAN_S
        middle = centre
        if tag in ("low", "hot"):
            # The clock buffer and the slicer slow down together, so the
            # transition that lands on t_s moves with the clock buffer's drift.
            nominal = samplers["nominal"]
            instant = np.mean([nominal[phase]["instant_s"] for phase in ("even", "odd")])
            ratio = by_condition[tag]["clkbuf_s"] / by_condition["nominal"]["clkbuf_s"]
            middle = centre + (instant + by_condition["nominal"]["clkbuf_s"]) * (ratio - 1)
            span = DRIFT_SPAN_S
        count = TRIM_COUNT if trim_even else NARROW_COUNT
        plan = vernier_plan(middle, span, count, trim_even, trim_odd)
        name = f"sampler_{tag}"
        _, fit.cpu_s[name] = run(sampler_deck(corner, condition, plan, vref_tap), work, name, ["sampler.raw"])
        samplers[tag] = sampler_result(load_raw(work / "sampler.raw"), corner, condition.vdd, plan)

    sampler = samplers["nominal"]
    fit.put("vref_tap_fit", vref_tap, "preamp_nominal")
    fit.put("preamp_gain", sampler["preamp"]["gain"], "sampler_nominal")
    fit.put("preamp_pole_hz", sampler["preamp"]["pole_hz"], "sampler_nominal")
    fit.put("preamp_fit_rms_v", sampler["preamp"]["rms_v"], "sampler_nominal")
    for phase in ("even", "odd"):
        fit.put(f"slicer_{phase}_offset_v", sampler[phase]["offset_v"], "sampler_nominal")
        fit.put(f"slicer_{phase}_offset_range_v", sampler[phase]["offset_range_v"], "sampler_nominal")
        fit.put(f"slicer_{phase}_instant_range_s", sampler[phase]["instant_range_s"], "sampler_nominal")
    instants = [np.mean([samplers[tag][phase]["instant_s"] for phase in ("even", "odd")])
                for tag in ("nominal", "low", "hot")]
    for tag in ("low", "hot"):
        for phase in ("even", "odd"):
            fit.put(f"slicer_{phase}_instant_range_{tag}_s", samplers[tag][phase]["instant_range_s"],
                    f"sampler_{tag}")
    alpha_v, alpha_t = drift(*instants, points[1:])
    fit.put("slicer_instant_s", instants[0], "sampler_nominal")
    fit.put("slicer_instant_alpha_v", float(alpha_v), "sampler_nominal, sampler_low")
    fit.put("slicer_instant_alpha_t", float(alpha_t), "sampler_nominal, sampler_hot")
    fit.put("slicer_aperture_s", float(np.mean([sampler[phase]["aperture_s"] for phase in ("even", "odd")])),
            "sampler_nominal")
    trim = samplers["trim"]
    steps = [(trim["even"]["offset_v"] - sampler["even"]["offset_v"]) / TRIM_PROBE,
             (trim["odd"]["offset_v"] - sampler["odd"]["offset_v"]) / -TRIM_PROBE]
    if min(steps) <= 0:
        raise SimulationError(f"the slicer threshold does not rise with the trim code ({steps})")
    fit.put("trim_step_v", float(np.mean(steps)), "sampler_nominal, sampler_trim")
    return fit


def _transition_offset(result, plan):
    """Offset of the data transition from the clock source that puts it at t_s."""
    offsets = np.array(plan.offsets_s)
    rises = np.array(plan.rises)
    estimates = []
    for phase, start in (("even", 0), ("odd", 1)):
        decisions = np.array(result[phase]["decisions"], dtype=bool)
        own = offsets[start::2][:len(decisions)]
        new_bit = decisions == rises[start::2][:len(decisions)]
        changes = np.flatnonzero(np.diff(new_bit.astype(int)))
        if len(changes) != 1:
            raise SimulationError(f"the {phase} slicer changes between old and new bit {len(changes)} times "
                                  "over the wide vernier")
        estimates.append(0.5 * (own[changes[0]] + own[changes[0] + 1]))
    return float(np.mean(estimates))
