# =============================================================================
# lane.py                      Transistor read lane at one corner
# =============================================================================

import json
import resource
import shutil
import sys
from dataclasses import asdict, dataclass, field, replace
from os import environ
from time import process_time

import numpy as np

from rx import deck, measure
from rx.board import board_from_environment
from rx.fits import (NARROW_COUNT, NARROW_SPAN_S, NOMINAL_T, NOMINAL_V, WIDE_CENTRE_S, WIDE_COUNT, WIDE_SPAN_S,
                     Condition, fit_corner, load_raw, sampler_deck, sampler_result, vernier_plan)
from rx.fits import run as run_block
from rx.lines import cut_line
from rx.model import Plant, channel_network
from rx.plots import plot_eye
from rx.rawfile import read_raw
from rx.vcd import bus_values, read_vcd
from rx.spice import SimulationError, corner_from_environment, printed_values, run_deck, run_statistics
from rx.stimulus import MIN_GAP_S, build_stream

SEED = 0x7F

# The lane deck holds XSPICE bridges, and ngspice then cuts trtol to 1 unless
# xtrtol is set, which took 1.6 times the iterations. The run stops
# LANE_TAIL_UI after the last postamble, once the last word has been flagged.
LANE_OPTIONS = ".option method=trap reltol=1e-2 abstol=1e-9 vntol=1e-3 klu"
LANE_XTRTOL  = 7
LANE_STEP    = "20p"
LANE_TAIL_UI = 8


@dataclass
class Codes:
    vref_select: int = 0
    vref_v: float = 0.0
    trim_even: int = 0
    trim_odd: int = 0
    trim_pd1: int = 0
    n1: int = 0
    falling: bool = False
    crossing: int = 0
    dcdl: int = 0
    segments: tuple = (0, 0, 0, 0)
    gate_count: int = 0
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



def strobe_front(codes, line_cell="dcdl"):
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
        f"xdcdl gated dqs_edge {line} vdd_stb 0 {line_cell}",
        "",
        "* PD1 clocked through a sampling-clock buffer; its odd slicer idles",
        "xbuf_pd1 dqs_edge clk_pd1 vdd_stb 0 clkbuf",
        f"xpd1 pad_dqs_t pad_dqs_c clk_pd1 0 0 {pd1} {unused} q_pd1 q_pd1_odd vdd_stb 0 dq_sampler",
    ])


def strobe_quarter(codes, segment_cells=("dcdl_q",) * 4):
    """Stage 2: four segments, sampling taps and PD2."""
    if len(codes.segments) != 4:
        raise ValueError(f"stage 2 takes four segment codes, not {len(codes.segments)}")
    a, b, c, d = (deck.line_code(code, deck.DCDL_Q_COARSE, "vdd_stb") for code in codes.segments)
    cell_a, cell_b, cell_c, cell_d = segment_cells
    return "\n".join([
        "* stage 2 segments",
        f"xseg_a dqs_edge tap_a {a} vdd_stb 0 {cell_a}",
        f"xseg_b tap_a    tap_b {b} vdd_stb 0 {cell_b}",
        f"xseg_c tap_b    tap_c {c} vdd_stb 0 {cell_c}",
        f"xseg_d tap_c    tap_d {d} vdd_stb 0 {cell_d}",
        "",
        "* sampling taps with the deserialiser clocks off a and c; b and d carry equal",
        "* buffers so every segment sees one load",
        "xbuf_eo tap_a tap_c clk_e clk_o clk_de clk_do vdd_stb vdd_dcb 0 clkbuf_deser",
        "xbuf_b  tap_b clk_b   vdd_stb 0 clkbuf",
        "xbuf_d  tap_d clk_d   vdd_stb 0 clkbuf",
        "xpd2    tap_d dqs_edge q_pd2 vdd_stb 0 pd2",
    ])


# -----------------------------------------------------------------------------
# Delay lines cut after the turn
# -----------------------------------------------------------------------------

# The cells beyond the turn's neighbour hold constant levels at fixed codes
# (rx/lines.py). Against the whole lines at the tt codes, no strobe edge moved
# by more than 0.1 ps.

def cut_lines(netlist, codes):
    """Copies of the stage 1 line and each segment cut after the turn's neighbour, and the cells left out."""
    subcircuits, names, dropped = {}, [], 0
    lines = [("dcdl", deck.DCDL_COARSE, codes.dcdl)]
    lines += [("dcdl_q", deck.DCDL_Q_COARSE, code) for code in codes.segments]
    for line, cells, code in lines:
        text, name, cut = cut_line(netlist, line, cells, code // (deck.FINE_LOADS + 1) + 2)
        subcircuits[name] = text
        names.append(name)
        dropped += cut
    return "\n".join(text for text in subcircuits.values() if text), names[0], tuple(names[1:]), dropped


def edge_marks(stream):
    """Breakpoints at the start of every strobe edge, from a source on a resistor alone.

    The pins are driven by B sources, which set no breakpoints, so ngspice
    skips the short steps it takes after every PWL corner. Without any
    breakpoint the channels' 20 ps steps moved every strobe edge by 1.2 ps,
    and one at the start of each edge keeps that within 0.5 ps.
    """
    starts = [time_s for time_s, _ in stream.dqs_t[1:-1:2]]
    points = [(0.0, 0.0)] + [(time_s, float(index % 2)) for index, time_s in enumerate(starts, 1)]
    return "\n".join([
        "* breakpoints at the start of every strobe edge",
        deck.pwl_source("vmark", "mark", points),
        "rmark mark 0 1k",
    ])


def supplies():
    return "\n".join([
        "* supplies: one DQ path, the strobe path and its deserialiser clocks, and bench logic",
        "vdq  vdd_dq  0 {vdd}",
        "vstb vdd_stb 0 {vdd}",
        "vdcb vdd_dcb 0 {vdd}",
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
        deck.bench_includes(corner.board),
    ])


# -----------------------------------------------------------------------------
# Codes from rx_top trained on the model
# -----------------------------------------------------------------------------

TRAINING_MODULE = "lane_training"
TRAINING_CASE   = "train_byte_lane"
TRAINING_FILE   = "training.json"
STATUS_DONE     = 2
LANE_N1         = (2, 3, 4)
REGISTERS       = ("STATUS", "CAL_FAIL", "STAGE1", "STAGE2", "VREF", "SLIP", "TRIM_DQ", "TRIM_PD1")
PINS            = ("dcdl", "segments", "vref", "trim_even", "trim_odd", "trim_pd1", "gate_count", "cal_en")

# CAL_FAIL bits of DQ 0 (even, odd) and of PD1's even slicer
LANE_CAL_FAIL = (1 << 0) | (1 << 1) | (1 << 16)


def field_value(value, low, width, signed=False):
    raw = (value >> low) & ((1 << width) - 1)
    return raw - (1 << width) if signed and raw >> (width - 1) else raw


def codes_from_registers(registers):
    """Lane codes of DQ 0 from the register values, as rx_top drives its pins.

    N1 comes from the trained slip, because the deserialiser drops 8 - N1
    bits, and must agree with the lock polarity. The crossing count from the
    line floor does not give N1, since the floor lies between 1 and 2 UI at
    tt and beyond 2 UI at ss. The segments follow
    rx_loop: a and c at base plus split, b and d at base less split, the first
    turn of a to c one step up, and d at its own level from the base.
    """
    status = registers["STATUS"]
    if field_value(status, 0, 4) != STATUS_DONE:
        raise SimulationError(f"training ended with status {field_value(status, 0, 4)}, not done")
    if field_value(status, 7, 1):
        raise SimulationError("training is still busy")
    if field_value(status, 14, 1):
        raise SimulationError("a coarse carry is pending, so the pins do not hold the register codes")
    if registers["CAL_FAIL"] & LANE_CAL_FAIL:
        raise SimulationError(f"CAL_FAIL reads {registers['CAL_FAIL']:#x}: a slicer of DQ 0 or PD1 is beyond trim reach")

    slip = field_value(registers["SLIP"], 0, 4)
    n1 = 8 - slip
    falling = bool(field_value(status, 11, 1))
    if n1 not in LANE_N1:
        raise SimulationError(f"the logic trained slip {slip}, which is N1 = {n1}, and the lane deck frames "
                              f"N1 of 2 to 4 only")
    if falling != (n1 % 2 == 1):
        raise SimulationError(f"the logic locked on a {'falling' if falling else 'rising'} crossing with slip "
                              f"{slip} (N1 = {n1}), where even N1 is a rising crossing and odd N1 a falling one")

    stage1 = registers["STAGE1"]
    dcdl = 16 * field_value(stage1, 16, 5) + field_value(stage1, 24, 4)
    if dcdl != field_value(stage1, 0, 9):
        raise SimulationError(f"stage 1 position {field_value(stage1, 0, 9)} differs from its code {dcdl}")

    stage2 = registers["STAGE2"]
    base = field_value(stage2, 0, 6)
    split = field_value(stage2, 8, 5, signed=True)
    turn = field_value(stage2, 16, 2)
    lead = -1 if field_value(stage2, 18, 1) else 1
    last = field_value(stage2, 20, 3, signed=True)
    segments = [base + split + lead * (turn > 0), base - split + lead * (turn > 1), base + split + lead * (turn > 2),
                base - split + last]
    segments = tuple(min(max(code, 0), 63) for code in segments)

    return {
        "vref_select": field_value(registers["VREF"], 0, 6),
        "trim_even": field_value(registers["TRIM_DQ"], 0, 6, signed=True),
        "trim_odd": field_value(registers["TRIM_DQ"], 8, 6, signed=True),
        "trim_pd1": field_value(registers["TRIM_PD1"], 0, 6, signed=True),
        "n1": n1,
        "falling": falling,
        "crossing": field_value(status, 8, 3),
        "dcdl": dcdl,
        "segments": segments,
        "gate_count": field_value(registers["SLIP"], 16, 4),
        "slip": slip,
    }


def read_training(path):
    """Status, cycles, registers and pins that the training case wrote."""
    try:
        data = json.loads(path.read_text())
    except FileNotFoundError:
        raise SimulationError(f"the training wrote no {path.name}") from None
    except json.JSONDecodeError as error:
        raise SimulationError(f"{path.name} cannot be read: {error}") from None
    if not isinstance(data, dict):
        raise SimulationError(f"{path.name} holds no record")
    for name in ("status", "cycles", "registers", "pins"):
        if name not in data:
            raise SimulationError(f"{path.name} has no {name}")
    registers, pins = data["registers"], data["pins"]
    for name in REGISTERS:
        value = registers.get(name)
        if not isinstance(value, int) or isinstance(value, bool) or not 0 <= value < 1 << 32:
            raise SimulationError(f"{path.name} holds {value!r} for register {name}")
    for name in PINS:
        if name not in pins:
            raise SimulationError(f"{path.name} has no pin value {name}")
    if not isinstance(data["cycles"], (int, float)) or not data["cycles"] > 0:
        raise SimulationError(f"{path.name} holds {data['cycles']!r} word cycles")
    if data["status"] != STATUS_DONE:
        raise SimulationError(f"training ended with status {data['status']}, not done")
    return data


def check_pins(found, pins):
    """The register codes against the pins that the logic drives."""
    driven = {"vref_select": pins["vref"], "trim_even": pins["trim_even"], "trim_odd": pins["trim_odd"],
              "trim_pd1": pins["trim_pd1"], "dcdl": pins["dcdl"], "segments": tuple(pins["segments"]),
              "gate_count": pins["gate_count"]}
    wrong = [f"{name} {found[name]} against {value}" for name, value in driven.items() if found[name] != value]
    if pins["cal_en"]:
        wrong.append(f"cal_en is {pins['cal_en']:#x}")
    if wrong:
        raise SimulationError("the registers differ from the pins: " + ", ".join(wrong))


def pad_offsets_v(fit):
    """Slicer offsets of the corner's sampler run, referred to the pad."""
    values = fit.values
    return tuple(values[f"slicer_{phase}_offset_v"] / values["preamp_gain"] for phase in ("even", "odd"))


def train_on_model(corner, fit_path, offsets_v, folder):
    """Full training of rx_top on the model at the corner; (codes, cycles, CPU seconds)."""
    sys.path.insert(0, str(deck.ROOT / "tb"))
    import run as logic

    output = folder / TRAINING_FILE
    output.unlink(missing_ok=True)
    env = {"LOGIC_MODEL_FIT": str(fit_path), "LOGIC_MODEL_GBPS": f"{corner.gbps:g}",
           "LOGIC_MODEL_VDDQ": f"{corner.vddq:g}", "LANE_VDD": f"{corner.vdd:g}", "LANE_TEMP": f"{corner.temp:g}",
           "LANE_SLICER_OFFSETS_V": ",".join(f"{value:.6e}" for value in offsets_v),
           "LANE_TRAINING_FILE": str(output), "LANE_CHANNEL_DIR": str(folder / "channel"),
           "LANE_BOARD": str(corner.board.path)}
    before = children_cpu_s()
    try:
        results = logic.run(folder, TRAINING_MODULE, testcase=[TRAINING_CASE], extra_env=env)
        cases = logic.case_results(results, [TRAINING_CASE])
    except (logic.BenchError, RuntimeError, SystemExit) as error:
        raise SimulationError(f"logic training: {error}") from None
    cpu_s = children_cpu_s() - before
    data = read_training(output)
    failed = [message for _, passed, message in cases if not passed]
    if failed:
        raise SimulationError(f"logic training failed: {failed[0]}")
    found = codes_from_registers(data["registers"])
    check_pins(found, data["pins"])
    return found, data["cycles"], cpu_s


def children_cpu_s():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


# -----------------------------------------------------------------------------
# Block runs at the corner
# -----------------------------------------------------------------------------

def tap_deck(corner, select):
    taps = deck.rails(deck.one_hot(select, deck.VREF_TAPS), "vdd_dq")
    return "\n".join([
        header("reference tap", corner),
        supplies(),
        f"xvref {taps} vref vdd_dq 0 vref_ladder",
        ".control",
        "op",
        "let vref_v = v(vref)",
        "print vref_v",
        ".endc",
        ".end",
    ])


def tap_voltage(corner, select, folder):
    log, cpu_s = run_deck(tap_deck(corner, select), folder, "tap")
    values = printed_values(log)
    if "vref_v" not in values:
        raise SimulationError("the reference run printed no vref_v")
    if not 0 < values["vref_v"] < corner.vddq:
        raise SimulationError(f"tap {select} sits at {values['vref_v']} V, outside 0 to VDDQ")
    return values["vref_v"], cpu_s


def transition_offset(result, plan):
    """Vernier offset at which each slicer turns from the old bit to the new one, mean of both."""
    offsets = np.array(plan.offsets_s)
    rises = np.array(plan.rises)
    estimates = []
    for phase, start in (("even", 0), ("odd", 1)):
        decisions = np.array(result[phase]["decisions"], dtype=bool)
        own = offsets[start::2][:len(decisions)]
        new_bit = decisions == rises[start::2][:len(decisions)]
        changes = np.flatnonzero(np.diff(new_bit.astype(int)))
        if len(changes) != 1:
            raise SimulationError(f"the {phase} slicer turns {len(changes)} times over the wide vernier")
        estimates.append(0.5 * (own[changes[0]] + own[changes[0] + 1]))
    return float(np.mean(estimates))


def slicer_instant(corner, fit, folder):
    """Clock edge to sampling instant of the slicers on transistors at the corner.

    At 1.2 V and 27 C the fits' own sampler run is at the corner. Elsewhere a
    wide vernier finds the transition and a narrow one the instant.
    """
    if (corner.vdd, corner.temp) == (NOMINAL_V, NOMINAL_T):
        return fit.values["slicer_instant_s"], "sampler_nominal of the corner's fits (fits/nominal)", 0.0
    condition = Condition("corner", corner.vdd, corner.temp)
    tap = int(fit.values["vref_tap_fit"])
    wide = vernier_plan(WIDE_CENTRE_S, WIDE_SPAN_S, WIDE_COUNT)
    _, wide_cpu = run_block(sampler_deck(corner, condition, wide, tap), folder, "sampler_wide", ["sampler.raw"])
    coarse = sampler_result(load_raw(folder / "sampler.raw"), corner, corner.vdd, wide, fit=False)
    narrow = vernier_plan(transition_offset(coarse, wide), NARROW_SPAN_S, NARROW_COUNT)
    _, narrow_cpu = run_block(sampler_deck(corner, condition, narrow, tap), folder, "sampler_narrow",
                              ["sampler.raw"])
    result = sampler_result(load_raw(folder / "sampler.raw"), corner, corner.vdd, narrow)
    instant = float(np.mean([result[phase]["instant_s"] for phase in ("even", "odd")]))
    how = f"sampler_narrow at {corner.vdd:g} V and {corner.temp:g} C (slicer/), mean of both slicers"
    return instant, how, wide_cpu + narrow_cpu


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
        f"xdeser q_even q_odd clk_de clk_do gate_open {evens} {odds} wclk vdd_dq 0 deser",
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
        "i(vdq) i(vstb) i(vdcb)",
    ])
    lines, line_cell, segment_cells, _ = cut_lines(corner.netlist.read_text(), codes)
    return "\n".join([
        header("read lane, pad to word", corner),
        lines,
        supplies(),
        deck.far_end(stream, breakpoints=False, channel=corner.board.channel),
        edge_marks(stream),
        pads(),
        reference(codes),
        data_sampler(codes),
        strobe_front(codes, line_cell),
        strobe_quarter(codes, segment_cells),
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

    # Energy of one DQ path and the whole strobe path. The strobe path's clock
    # buffers drive the slicers and deserialisers of eight DQs, and the whole
    # of it is charged to the bits of the one DQ simulated.
    supply = corner.vdd
    window_bits = round((steady_stop - steady_start) / ui)
    dq = measure.energy_pj_per_bit(time, -raw["i(vdq)"], supply, steady_start, steady_stop, window_bits)
    strobe = measure.energy_pj_per_bit(time, -raw["i(vstb)"], supply, steady_start, steady_stop, window_bits)
    clocks = measure.energy_pj_per_bit(time, -raw["i(vdcb)"], supply, steady_start, steady_stop, window_bits)
    figures["energy_dq_pj_per_bit"] = dq
    figures["energy_strobe_pj_per_bit"] = strobe + clocks
    figures["energy_deser_clock_pj_per_bit"] = clocks
    figures["energy_pj_per_bit"] = dq + strobe + clocks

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
    # slicer_delay_s after its clock edge, as the sampler vernier measured it.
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
# Model against transistors
# -----------------------------------------------------------------------------

def width_error_pct(model_ps, transistor_ps):
    """Model eye width against the transistor eye, in percent of the latter."""
    for name, value in (("model", model_ps), ("transistor", transistor_ps)):
        if not np.isfinite(value) or value <= 0:
            raise SimulationError(f"the {name} eye width is {value!r}, not a positive width")
    return abs(model_ps - transistor_ps) / transistor_ps * 100




def model_instants(plant, codes, vdd, temp):
    """The model's sampling instants from the eye centre at the lane's codes, (even, odd)."""
    centre, _ = plant.eye(codes.vref_select)
    instants = plant.tap_instants(codes.dcdl, list(codes.segments), vdd, temp)
    return tuple(plant.wrap(instant - centre) for instant in instants)


def headroom_ps(line, code, vdd, temp):
    """Line delay below and above the lock code, (low, high)."""
    delay = line.delay(code, vdd, temp)
    return ((delay - line.delay(0, vdd, temp)) * 1e12, (line.delay(line.codes - 1, vdd, temp) - delay) * 1e12)


def model_figures(plant, corner, codes, transistor_width_ps):
    """The model's eye, sampling instants and line headroom at the lane's corner and codes."""
    _, width = plant.eye(codes.vref_select)
    if not width > 0:
        raise SimulationError(f"the model's eye is closed at Vref code {codes.vref_select}")
    even, odd = model_instants(plant, codes, corner.vdd, corner.temp)
    low, high = headroom_ps(plant.line, codes.dcdl, corner.vdd, corner.temp)
    return {
        "model_eye_width_ps": width * 1e12,
        "eye_width_error_pct": width_error_pct(width * 1e12, transistor_width_ps),
        "model_sample_even_ps": even * 1e12,
        "model_sample_odd_ps": odd * 1e12,
        "headroom_low_ps": low,
        "headroom_high_ps": high,
    }


# -----------------------------------------------------------------------------
# Main
# -----------------------------------------------------------------------------

def trained_codes(corner, fit, fit_path, folder):
    """Codes of DQ 0 from rx_top trained on the model, with their tap voltage."""
    cpu = {}
    offsets = pad_offsets_v(fit)
    found, cycles, cpu["logic"] = train_on_model(corner, fit_path, offsets, folder / "logic")
    codes = Codes(**found)
    codes.vref_v, cpu["reference"] = tap_voltage(corner, codes.vref_select, folder / "reference")

    trained = (f"trained by rx_top on the model fitted at {corner.name}, {cycles:.0f} word cycles "
               f"({cycles / 100:.1f} us), read from the registers")
    for name in ("vref_select", "trim_even", "trim_odd", "trim_pd1", "dcdl", "segments", "gate_count", "slip"):
        codes.how[name] = trained
    codes.how["n1"] = f"{trained}: 8 less the slip, with the polarity of STATUS"
    codes.how["crossing"] = f"{trained}: STATUS crossing count from the line floor"
    codes.how["vref_v"] = f"operating point of the ladder at tap {codes.vref_select} (reference/)"
    ranges = [[limit / fit.values["preamp_gain"] * 1e3 for limit in fit.values[f"slicer_{phase}_offset_range_v"]]
              for phase in ("even", "odd")]
    codes.how["offsets"] = (f"even and odd slicers of DQ 0 and PD1 in the model lane at {offsets[0] * 1e3:.2f} and "
                            f"{offsets[1] * 1e3:.2f} mV at the pad, the middles of the sampler_nominal ranges "
                            f"{ranges[0][0]:.1f} to {ranges[0][1]:.1f} and {ranges[1][0]:.1f} to {ranges[1][1]:.1f} mV")
    return codes, cycles, cpu


def main():
    # Only the lane takes LANE_BOARD; the other benches stay on the locked board.
    corner = replace(corner_from_environment(), board=board_from_environment())
    folder = corner.folder
    folder.mkdir(parents=True, exist_ok=True)
    board = corner.board
    stream = build_stream(seed=SEED, gbps=corner.gbps, vddq=corner.vddq, gap_s=MIN_GAP_S, dq_skew_s=board.dq_skew_s)
    cpu = {}

    # block fits and the slicer instant at the corner
    fit = fit_corner(corner, folder / "fits", environ.get("SIGNOFF_PROCESS", ""))
    fit_path = folder / "model_fit.json"
    fit_path.write_text(fit.to_json())
    cpu["fits"] = sum(fit.cpu_s.values())
    slicer_delay_s, slicer_how, cpu["slicer"] = slicer_instant(corner, fit, folder / "slicer")

    # the logic on the model
    codes, cycles, training_cpu = trained_codes(corner, fit, fit_path, folder)
    cpu.update(training_cpu)
    codes.how["slicer_delay_s"] = f"{slicer_delay_s * 1e12:.1f} ps from {slicer_how}"
    (folder / "codes.json").write_text(json.dumps(asdict(codes), indent=1))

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

    # the model at the same codes
    plant = Plant(fit, gbps=corner.gbps, vddq=corner.vddq, network=channel_network(str(folder / "channel"), board),
                  dq_skew_s=board.dq_skew_s)
    figures.update(model_figures(plant, corner, codes, figures["eye_width_ps"]))

    simulated_bits = sum(len(burst.bits) for burst in stream.bursts)
    figures["cpu_s_per_bit"] = cpu["lane"] / simulated_bits
    figures["cpu_s_calibration"] = sum(cpu.values()) - cpu["lane"]
    figures.update({f"cpu_s_{phase}": seconds for phase, seconds in cpu.items()})
    figures["cpu_s_script"] = process_time()
    figures.update({f"lane_{key}": value for key, value in statistics.items()})
    figures["lane_line_cells_cut"] = cut_lines(corner.netlist.read_text(), codes)[3]
    figures.update({"n1": codes.n1, "falling": int(codes.falling), "lock_crossing": codes.crossing,
                    "training_cycles": cycles,
                    "dcdl_code": codes.dcdl, "vref_code": codes.vref_select, "slip": codes.slip,
                    "gate_count": codes.gate_count, "trim_even": codes.trim_even, "trim_odd": codes.trim_odd,
                    "trim_pd1": codes.trim_pd1})
    figures.update({f"segment_{name}_code": code for name, code in zip("abcd", codes.segments)})
    (folder / "figures.json").write_text(json.dumps({**figures, "slicer_delay_from": slicer_how,
                                                     "board": board.describe()}, indent=1))

    print(f"# {board.describe()}")
    print(f"# slicer_delay_ps from {slicer_how}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SimulationError, ValueError, OSError, KeyError) as failure:
        print(f"lane: {failure}", file=sys.stderr)
        sys.exit(1)
