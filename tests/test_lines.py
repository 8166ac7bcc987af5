# =============================================================================
# test_lines.py                Delay lines cut after their turn
# =============================================================================

import re

import pytest

from rx import deck
from rx.lines import cut_line
from rx.spice import SimulationError

CELLS = deck.ROOT / "cells"
NETLIST = "\n".join((CELLS / name).read_text() for name in ("dcdl.sp", "dcdl_cell.sp", "dcdl_q.sp"))

TOY = """.subckt toy_cell in fwd rin rout sel selb_prev selb vdd vss
xfwd fwd in selb vdd vss toy_nand
.ends toy_cell
.subckt toy in out sel3 sel2 sel1 sel0 vdd vss
xc0 in   fwd1 ret1 ret0 sel0 vdd   selb0 vdd vss toy_cell
xc1 fwd1 fwd2 ret2 ret1 sel1 selb0 selb1 vdd vss toy_cell w=1u
xc2 fwd2 fwd3 ret3 ret2 sel2 selb1 selb2 vdd vss
+ toy_cell
xc3 fwd3 fwd4 vdd  ret3 sel3 selb2 selb3 vdd vss toy_cell
xtail ret0 out vdd vss toy_tail
.ends toy
"""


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
# Toy line
# -----------------------------------------------------------------------------

def test_cut_keeps_the_first_cells_with_continuations_and_parameters():
    text, name, dropped = cut_line(TOY, "toy", 4, 2)
    lines = text.splitlines()
    assert (name, dropped) == ("toy_cut2", 2)
    assert lines[0] == ".subckt toy_cut2 in out sel3 sel2 sel1 sel0 vdd vss"
    assert [line.split()[0] for line in lines[1:-1]] == ["xc0", "xc1", "xtail"]
    assert lines[2] == "xc1 fwd1 fwd2 vdd ret1 sel1 selb0 selb1 vdd vss toy_cell w=1u"
    assert lines[-1] == ".ends toy_cut2"


def test_cut_ties_the_return_to_the_level_of_the_cells_removed():
    text, name, dropped = cut_line(TOY, "toy", 4, 3)
    assert (name, dropped) == ("toy_cut3", 1)
    assert "xc2 fwd2 fwd3 vss ret2 sel2 selb1 selb2 vdd vss\n+ toy_cell" in text
    assert "xc3" not in text


def test_line_that_keeps_every_cell_or_has_none_stays_whole():
    assert cut_line(TOY, "toy", 4, 4) == ("", "toy", 0)
    assert cut_line(TOY.replace("xc", "xm"), "toy", 4, 2) == ("", "toy", 0)


def test_line_of_another_form_fails():
    with pytest.raises(SimulationError):
        cut_line(TOY.replace("fwd4 vdd  ret3", "fwd4 ret4 ret3"), "toy", 4, 2)
    with pytest.raises(SimulationError):
        cut_line(TOY.replace("xc1 fwd1 fwd2 ret2", "xc1 fwd1 fwd2 ret3"), "toy", 4, 2)
    with pytest.raises(SimulationError):
        cut_line(TOY, "toy", 6, 2)
    with pytest.raises(SimulationError):
        cut_line(TOY, "dcdl", 4, 2)
    with pytest.raises(SimulationError):
        cut_line(TOY + TOY, "toy", 4, 2)
    with pytest.raises(ValueError):
        cut_line(TOY, "toy", 4, 1)


# -----------------------------------------------------------------------------
# The product's lines
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("turn", [0, 3, 6, 11, 20, 29])
def test_stage_1_line_keeps_the_turn_and_its_neighbour(turn):
    text, name, dropped = cut_line(NETLIST, "dcdl", deck.DCDL_COARSE, turn + 2)
    cells = instances(text)
    assert name == f"dcdl_cut{turn + 2}"
    assert dropped == deck.DCDL_COARSE - turn - 2
    assert sorted(int(key[2:]) for key in cells if re.fullmatch(r"xc\d+", key)) == list(range(turn + 2))
    assert text.splitlines()[0].startswith(f".subckt {name} in out sel31")


@pytest.mark.parametrize("turn", [0, 3, 6, 11, 20, 29])
def test_tied_return_is_the_level_of_the_removed_chain(turn):
    text, _, _ = cut_line(NETLIST, "dcdl", deck.DCDL_COARSE, turn + 2)
    tied = instances(text)[f"xc{turn + 1}"][3]
    for line_in in (0, 1):
        _, returns = line_levels(deck.DCDL_COARSE, turn, line_in)
        assert tied == ("vdd" if returns[turn + 2] else "vss")

    # every cell beyond the turn holds its levels for either input
    low, high = line_levels(deck.DCDL_COARSE, turn, 0), line_levels(deck.DCDL_COARSE, turn, 1)
    assert low[0][turn + 1:] == high[0][turn + 1:]
    assert low[1][turn + 1:] == high[1][turn + 1:]
    assert low[1][turn] != high[1][turn]


def test_segment_cut_at_its_first_cells():
    text, name, dropped = cut_line(NETLIST, "dcdl_q", deck.DCDL_Q_COARSE, 2)
    cells = instances(text)
    assert (name, dropped) == ("dcdl_q_cut2", 2)
    assert "xc2" not in cells and "xc3" not in cells
    _, returns = line_levels(deck.DCDL_Q_COARSE, 0, 1)
    assert cells["xc1"][3] == ("vdd" if returns[2] else "vss")
    assert cut_line(NETLIST, "dcdl_q", deck.DCDL_Q_COARSE, 4) == ("", "dcdl_q", 0)
