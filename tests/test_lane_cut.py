# =============================================================================
# test_lane_cut.py             Delay lines cut after the turn, no-break sources
# =============================================================================


import pytest

from rx import deck
from rx.lane import Codes, cut_lines, edge_marks
from rx.spice import SimulationError
from rx.stimulus import build_stream

CELLS = deck.ROOT / "cells"
NETLIST = "\n".join((CELLS / name).read_text() for name in ("dcdl.sp", "dcdl_cell.sp", "dcdl_q.sp"))


def instances(text):
    return {words[0]: words for words in (line.split() for line in text.splitlines()) if words}


# -----------------------------------------------------------------------------
# Segments and the lane
# -----------------------------------------------------------------------------

def test_segment_at_coarse_1_keeps_its_fine_loads():
    text, line, segments, cut = cut_lines(NETLIST, Codes(dcdl=16 * 30, segments=(16 + 9,) * 4))
    cells = instances(text)
    assert (line, segments, cut) == ("dcdl", ("dcdl_q_cut3",) * 4, 4)
    assert "xc3" not in cells and "xc2" in cells
    assert cells["xc2"][3] == "vss"
    assert sum(key.startswith("xf") for key in cells) == deck.FINE_LOADS
    assert "wrn=1u" in text


def test_lane_cuts_every_line_once_per_code():
    codes = Codes(dcdl=58, segments=(25, 21, 25, 21))
    text, line, segments, cut = cut_lines(NETLIST, codes)
    assert line == "dcdl_cut5"
    assert segments == ("dcdl_q_cut3",) * 4
    assert cut == 27 + 4
    assert text.count(".subckt dcdl_q_cut3 ") == 1 and text.count(".subckt dcdl_cut5 ") == 1


def test_lane_refuses_a_netlist_without_its_lines():
    with pytest.raises(SimulationError):
        cut_lines(".subckt other a b\n.ends other\n", Codes(dcdl=58, segments=(25, 21, 25, 21)))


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
