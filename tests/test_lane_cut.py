# =============================================================================
# test_lane_cut.py             Delay lines cut after the turn, no-break sources
# =============================================================================

import re

import pytest

from rx import deck
from rx.lane import Codes, cut_line, cut_lines, edge_marks
from rx.spice import SimulationError
from rx.stimulus import build_stream

CELLS = deck.ROOT / "cells"
NETLIST = "\n".join((CELLS / name).read_text() for name in ("dcdl.sp", "dcdl_cell.sp", "dcdl_q.sp"))


def nand(a, b):
    return int(not (a and b))


def line_levels(cells, turn, line_in):
    """Every cell's input and return output with one cell selected, from the cell's gates."""
    select = [int(index == turn) for index in range(cells)]
    selb = [1 - bit for bit in select]
    inputs = [line_in]
    for index in range(cells - 1):
        inputs.append(nand(inputs[index], selb[index]))
    turns = [nand(selb[index], selb[index - 1] if index else 1) for index in range(cells)]
    bends = [nand(inputs[index], turns[index]) for index in range(cells)]
    returns = [0] * cells + [1]
    for index in reversed(range(cells)):
        returns[index] = nand(returns[index + 1], bends[index])
    return inputs, returns


def instances(text):
    return {words[0]: words for words in (line.split() for line in text.splitlines()) if words}


# -----------------------------------------------------------------------------
# Stage 1 line
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("code", [58, 16 * 6 + 3, 16 * 7])
def test_line_keeps_the_turn_and_its_neighbour(code):
    turn = code // 16
    text, name, cut = cut_line(NETLIST, "dcdl", code, deck.DCDL_COARSE)
    cells = instances(text)
    assert name == f"dcdl_cut{turn + 1}"
    assert cut == deck.DCDL_COARSE - turn - 2
    assert sorted(int(key[2:]) for key in cells if re.fullmatch(r"xc\d+", key)) == list(range(turn + 2))
    assert "xtail" in cells
    assert text.splitlines()[0].startswith(f".subckt {name} in out sel31")
    assert text.splitlines()[-1] == f".ends {name}"


@pytest.mark.parametrize("turn", [3, 6, 11, 20])
def test_tied_return_is_the_level_of_the_removed_chain(turn):
    text, _, _ = cut_line(NETLIST, "dcdl", 16 * turn, deck.DCDL_COARSE)
    tied = instances(text)[f"xc{turn + 1}"][3]
    for line_in in (0, 1):
        inputs, returns = line_levels(deck.DCDL_COARSE, turn, line_in)
        assert tied == ("vdd" if returns[turn + 2] else "vss")
    # every cell beyond the turn holds its levels for either input
    low, high = line_levels(deck.DCDL_COARSE, turn, 0), line_levels(deck.DCDL_COARSE, turn, 1)
    assert low[0][turn + 1:] == high[0][turn + 1:]
    assert low[1][turn + 1:] == high[1][turn + 1:]
    assert low[1][turn] != high[1][turn]


def test_line_near_its_end_is_not_cut():
    text, name, cut = cut_line(NETLIST, "dcdl", 16 * 30 + 2, deck.DCDL_COARSE)
    assert (text, name, cut) == ("", "dcdl", 0)


# -----------------------------------------------------------------------------
# Segments and the lane
# -----------------------------------------------------------------------------

def test_segment_at_coarse_1_loses_its_last_cell_only():
    text, name, cut = cut_line(NETLIST, "dcdl_q", 16 + 9, deck.DCDL_Q_COARSE)
    cells = instances(text)
    assert (name, cut) == ("dcdl_q_cut2", 1)
    assert "xc3" not in cells and "xc2" in cells
    _, returns = line_levels(deck.DCDL_Q_COARSE, 1, 0)
    assert cells["xc2"][3] == ("vdd" if returns[3] else "vss") == "vss"
    # fine loads and their parameters stay
    assert sum(key.startswith("xf") for key in cells) == deck.FINE_LOADS
    assert "wrn=1u" in text


def test_lane_cuts_every_line_once_per_code():
    codes = Codes(dcdl=58, segments=(25, 21, 25, 21))
    text, line, segments, cut = cut_lines(NETLIST, codes)
    assert line == "dcdl_cut4"
    assert segments == ("dcdl_q_cut2",) * 4
    assert cut == 27 + 4
    assert text.count(".subckt dcdl_q_cut2 ") == 1 and text.count(".subckt dcdl_cut4 ") == 1


def test_flat_line_stays_whole():
    flat = ".subckt dcdl in out vdd vss\nm1 out in vss vss sg13_lv_nmos w=1u l=0.13u\n.ends dcdl\n"
    assert cut_line(flat, "dcdl", 58, deck.DCDL_COARSE) == ("", "dcdl", 0)


def test_missing_line_raises():
    with pytest.raises(SimulationError):
        cut_line(".subckt other a b\n.ends other\n", "dcdl", 58, deck.DCDL_COARSE)
    with pytest.raises(SimulationError):
        cut_line(".subckt dcdl a b vdd vss\nr1 a b 1\n", "dcdl", 58, deck.DCDL_COARSE)


def test_renamed_return_node_raises():
    garbled = NETLIST.replace("xc4   fwd4   fwd5   ret5   ret4", "xc4   fwd4   fwd5   back5  ret4")
    with pytest.raises(SimulationError):
        cut_line(garbled, "dcdl", 58, deck.DCDL_COARSE)


# -----------------------------------------------------------------------------
# Source without breakpoints
# -----------------------------------------------------------------------------

def test_expression_source_holds_every_point():
    points = [(0.0, 0.0), (1e-9, 0.6), (1.15e-9, 0.0)] + [(2e-9 + 1e-10 * index, 0.1 * (index % 2)) for index in range(11)]
    text = deck.pwl_expression("bsrc", "node", points)
    assert text.startswith("bsrc node 0 v=pwl(time,")
    body = text.split("time,", 1)[1].replace("\n+", " ").rstrip(" )")
    numbers = [float(word) for word in body.split(",")]
    assert numbers == pytest.approx([value for point in points for value in point], abs=1e-14)
    assert ",\n+ )" not in text and ", ," not in text


def test_far_end_without_breakpoints_uses_expression_sources():
    stream = build_stream(burst_bits=(16,))
    plain, smooth = deck.far_end(stream), deck.far_end(stream, breakpoints=False)
    assert plain.count("pwl(") == smooth.count("v=pwl(time,") == 3
    assert "vsrc_dq src_dq 0 pwl(" in plain and "bsrc_dq src_dq 0 v=pwl(time," in smooth
    assert "vsrc_" not in smooth


def test_marks_fall_at_the_start_of_every_strobe_edge():
    stream = build_stream(burst_bits=(16,))
    text = edge_marks(stream)
    body = text.split("pwl(", 1)[1].split(")", 1)[0].replace("\n+", " ").split()
    times = [float(word) for word in body[0::2]][1:]
    burst = stream.bursts[0]
    edges = sorted(rise + offset * stream.ui_s for rise in burst.dqs_rise_s for offset in (0, 1))
    assert times == pytest.approx([edge - stream.edge_s / 2 for edge in edges], abs=1e-14)
    assert "rmark mark 0 1k" in text
