# =============================================================================
# test_plot_training.py        Training trace reader
# =============================================================================

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tb"))

from plot_training import TraceError, read_codes  # noqa: E402

TRACE = [
    "     100.0 codes position 240 dcdl 15/0 base 16 turn 0 segments 1/0 1/0 1/0 1/0 split 0",
    "     150.0 vote pd1 1 pd2 0 fresh 11 use 11 double 0",
    "    2500.0 codes position 241 dcdl 15/1 base 17 turn 1 segments 1/2 0/15 1/1 2/3 split -2",
    "    2510.0 sample even -3.0 +4.0 odd -1.0 +2.0 vdd 1.200 temp 27.0",
]


def test_codes_known_answer():
    rows = read_codes(TRACE)
    assert len(rows) == 2
    time, position, base, split, segments = rows[1]
    assert time == pytest.approx(2.5)
    assert (position, base, split) == (241, 17, -2)
    assert segments == (18, 15, 17, 35)


def test_garbled_line_fails():
    with pytest.raises(TraceError):
        read_codes(TRACE[:1] + ["    200.0 codes position x dcdl"])


def test_empty_trace_fails():
    with pytest.raises(TraceError):
        read_codes(TRACE[1:2])


def test_times_backwards_fail():
    with pytest.raises(TraceError):
        read_codes([TRACE[2], TRACE[0]])


def test_codes_with_loop_state_and_edges():
    lines = ["      50.0 edge upper 3 lower 1",
             "     110.0 codes position 58 dcdl 7/2 base 20 turn 0 segments 1/8 1/5 1/7 1/6 split 1 below 1 last 2 step 1/3"]
    rows = read_codes(lines)
    assert rows == [(0.11, 58, 20, 1, (24, 21, 23, 22))]


def test_garbled_loop_state_fails():
    with pytest.raises(TraceError):
        read_codes(["     110.0 codes position 58 dcdl 7/2 base 20 turn 0 segments 1/8 1/5 1/7 1/6 split 1 below 2"])
