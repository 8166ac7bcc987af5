# =============================================================================
# test_dcdl_bench.py           Delay-line bench measurements
# =============================================================================

from pathlib import Path

import numpy as np
import pytest

from rx import dcdl_bench as bench
from rx.spice import Corner, SimulationError
from waveforms import pulses

PERIOD = 1.25e-9
VDD = 1.2


def uniform_timing(gate=55e-12, turn=110e-12, driver=40e-12, tail=150e-12):
    cells = np.arange(bench.COARSE)
    forward = driver + gate * cells
    back = forward[-1] + turn + gate * (bench.COARSE - 1 - cells)
    return bench.Timing(forward_rise_s=forward, forward_fall_s=forward + 5e-12, return_s=back,
                        turn_s=turn, out_s=back[0] + tail)


TIMING = uniform_timing()


def linear_table(coarse_step=110e-12, fine_step=6.5e-12, offset=500e-12):
    return {(coarse, fine): offset + coarse * coarse_step + fine * fine_step
            for coarse in range(bench.COARSE) for fine in range(bench.FINE)}


# -----------------------------------------------------------------------------
# Codes and code changes
# -----------------------------------------------------------------------------

def test_sweep_covers_coarse_part_profile_and_checks():
    codes = bench.sweep_codes()
    bench.check_sequence(codes)
    measured = set(codes[:-1])
    assert all((coarse, 0) in measured for coarse in range(bench.COARSE))
    assert all((bench.REFERENCE_COARSE, fine) in measured for fine in range(bench.FINE))
    checks = [code for code in measured if code[1] and code[0] != bench.REFERENCE_COARSE]
    assert len(checks) >= 16

    # every measured edge follows one at its own coarse code or at an odd one
    for index in range(1, len(codes) - 1):
        spare = codes[index + 1] == codes[index] and index + 1 < len(codes) - 1
        if not spare:
            assert codes[index - 1][0] == codes[index][0] or codes[index - 1][0] % 2 == 1
    assert codes[0] == codes[1] and codes[-1] == codes[-2]


def test_decks_cover_the_sweep_and_repeat_one_code_at_each_cut():
    measured = set()
    for index, (first, last) in enumerate(bench.SWEEP_DECKS):
        codes = bench.deck_codes(first, last)
        bench.check_sequence(codes)
        assert max(coarse for coarse, _ in codes) <= bench.line_cells(last) - 2 or last == bench.COARSE - 1
        assert codes[-1] == codes[-2]
        if index:
            assert codes[0] == codes[1] == (first - 1, 0)
            assert (first - 1, 0) in measured
        measured |= set(codes[:-1])
    assert measured == set(bench.sweep_codes()[:-1])
    assert bench.line_cells(bench.SWEEP_DECKS[0][1]) == 5
    assert bench.line_cells(bench.COARSE - 1) == bench.COARSE


def test_deck_at_an_odd_coarse_code_is_refused():
    with pytest.raises(ValueError):
        bench.deck_codes(5, 9)


def test_sequence_with_a_coarse_jump_is_refused():
    with pytest.raises(ValueError):
        bench.check_sequence([(0, 0), (2, 0)])


def test_coarse_break_follows_the_edge_that_leaves_fwd_low():
    codes = [(0, 0), (1, 0), (2, 0)]
    (make0, break0, _, _), (make1, break1, _, _) = bench.coarse_changes(codes, TIMING, PERIOD)
    rises, falls = bench.edge_times(3, PERIOD)
    settle = bench.CODE_EDGE_S + bench.SETTLE_GATES * TIMING.gate_s

    # even cell: just after the falling edge has left the turn cell
    assert make0 == pytest.approx(falls[0] + TIMING.to_cell_s(0, False) + TIMING.turn_s + bench.TURN_MARGIN_S)

    # odd cell: as late as the falling edge allows, after the measured rising edge
    assert break1 == pytest.approx(falls[1] + TIMING.to_cell_s(1, False) - bench.STROBE_EDGE_S - settle)
    assert make1 > rises[1] + TIMING.to_cell_s(1) + TIMING.turn_s
    assert break0 > make0 + bench.CODE_EDGE_S and break1 > make1 + bench.CODE_EDGE_S


def test_coarse_change_without_room_fails():
    slow = uniform_timing(gate=80e-12, turn=400e-12)
    with pytest.raises(SimulationError):
        bench.coarse_changes([(0, 0), (1, 0)], slow, PERIOD)


def test_sources_hold_one_select_and_the_fine_code():
    text = bench.code_sources([(0, 15), (0, 0), (1, 0)], TIMING, PERIOD, VDD)
    assert text.count("vsel") == bench.COARSE and text.count("vfine") == bench.FINE - 1
    assert "vsel0 sel0 0 pwl(\n+ 0.00000e+00 1.20000" in text
    assert "vfine14 fine14 0 pwl(\n+ 0.00000e+00 1.20000" in text


# -----------------------------------------------------------------------------
# Edge delays
# -----------------------------------------------------------------------------

def test_edge_delays_known_answer():
    rises = [0.3e-9, 1.55e-9, 2.8e-9]
    delays = [700e-12, 810e-12, 705e-12]
    time, source = pulses(rises, 625e-12, 5e-9)
    _, line = pulses([rise + delay for rise, delay in zip(rises, delays)], 625e-12, 5e-9)
    got = bench.edge_delays(time, source, line, VDD, 3)
    assert got == pytest.approx(delays, abs=0.5e-12)


def test_edge_delays_fail_on_glitch_or_lost_edge():
    rises = [0.3e-9, 1.55e-9]
    time, source = pulses(rises, 625e-12, 4e-9)
    _, glitched = pulses([1.0e-9, 1.5e-9, 2.25e-9], 300e-12, 4e-9)
    with pytest.raises(SimulationError):
        bench.edge_delays(time, source, glitched, VDD, 2)
    _, lost = pulses([1.0e-9], 625e-12, 4e-9)
    with pytest.raises(SimulationError):
        bench.edge_delays(time, source, lost, VDD, 2)


# -----------------------------------------------------------------------------
# Table and figures
# -----------------------------------------------------------------------------

def test_table_is_coarse_part_plus_fine_profile_and_prints_check_error():
    full = linear_table()
    measured = {code: full[code] for code in bench.sweep_codes()[:-1]}
    measured[(20, 0)] += 1e-12
    measured[(21, 15)] += 0.3e-12
    delays, checks = bench.delay_table(measured)
    table = delays.reshape(bench.COARSE, bench.FINE)
    assert table[20, 7] == pytest.approx(full[(20, 7)] + 1e-12)
    assert table[21, 15] == pytest.approx(full[(21, 15)] + 0.3e-12)
    assert checks[(21, 15)] == pytest.approx(0.3e-12)
    assert checks[(19, 15)] == pytest.approx(0)


def test_table_needs_every_coarse_code():
    full = linear_table()
    measured = {code: full[code] for code in bench.sweep_codes()[:-1] if code != (9, 0)}
    with pytest.raises(ValueError):
        bench.delay_table(measured)


def test_figures_known_answer_in_both_orders():
    full = linear_table(fine_step=7e-12)
    delays = np.array([full[(coarse, fine)] for coarse in range(bench.COARSE) for fine in range(bench.FINE)])
    delays[100:] += 3e-12      # one step of 10 ps
    delays[300:] -= 8e-12      # one step of -1 ps
    values = bench.figures(delays, {(5, 15): -0.2e-12, (7, 15): 0.1e-12}, 3.5e-9)
    assert values["max_step_ps"] == pytest.approx(10)
    assert values["least_step_ps"] == pytest.approx(-1)
    assert values["least_boundary_step_ps"] == pytest.approx(5)
    assert values["range_ps"] == pytest.approx(31 * 110 + 15 * 7 - 5)
    assert values["decomposition_error_ps"] == pytest.approx(0.2)
    assert values["check_codes"] == 2

    swapped = np.array([full[(coarse, fine)] for coarse in range(bench.COARSE) for fine in range(bench.FINE)])
    swapped[100:] -= 6e-12     # one step of 1 ps
    swapped[300:] += 16e-12    # one step of 23 ps
    values = bench.figures(swapped, {}, 3.5e-9)
    assert values["max_step_ps"] == pytest.approx(23)
    assert values["least_step_ps"] == pytest.approx(1)


def test_figures_fail_when_the_code_does_not_move():
    flat = np.full(bench.COARSE * bench.FINE, 700e-12)
    with pytest.raises(SimulationError):
        bench.figures(flat, {}, 3.5e-9)


def test_figures_fail_when_the_fine_code_does_not_move():
    full = linear_table(fine_step=0.0)
    delays = np.array([full[(coarse, fine)] for coarse in range(bench.COARSE) for fine in range(bench.FINE)])
    with pytest.raises(SimulationError):
        bench.figures(delays, {}, 3.5e-9)


def test_figures_refuse_a_short_or_garbled_table():
    with pytest.raises(ValueError):
        bench.figures(np.zeros(511), {}, 3.5e-9)
    garbled = np.linspace(0, 4e-9, 512)
    garbled[40] = np.nan
    with pytest.raises(ValueError):
        bench.figures(garbled, {}, 3.5e-9)


def test_timing_estimates_known_answer():
    assert TIMING.gate_s == pytest.approx(55e-12)
    assert TIMING.step_s == pytest.approx(110e-12)
    assert TIMING.delay_estimate_s(0, 0) == pytest.approx(40e-12 + 110e-12 + 150e-12)
    assert TIMING.delay_estimate_s(31, 15) == pytest.approx(300e-12 + 32 * 110e-12)


def test_probe_timing_follows_each_edge_along_the_path():
    step = 1e-12
    time = np.arange(0, 12e-9, step)
    rise_s, fall_s = 1.55e-9, 2.175e-9
    truth = uniform_timing()

    # each node toggles once for the rising and once for the falling edge,
    # after an earlier falling edge that is still on the return path
    forward, returning = bench.probe_nodes()
    names = forward + returning[::-1] + ["v(edge)"]
    rise_at = list(truth.forward_rise_s) + list(truth.return_s[::-1]) + [truth.out_s]
    waves = {}
    for index, name in enumerate(names):
        fall_at = truth.forward_fall_s[index] if index < bench.COARSE else rise_at[index] + 5e-12
        times = sorted([0.925e-9 + fall_at, rise_s + rise_at[index], fall_s + fall_at])
        level = np.zeros_like(time)
        for count, at in enumerate(times):
            level = np.where(time >= at, VDD * ((count + 1) % 2 == 0), level)
        waves[name] = level
    timing = bench.probe_timing(time, waves, VDD, rise_s, fall_s)
    assert timing.forward_rise_s == pytest.approx(truth.forward_rise_s, abs=1e-12)
    assert timing.return_s == pytest.approx(truth.return_s, abs=1e-12)
    assert timing.turn_s == pytest.approx(truth.turn_s, abs=1e-12)
    assert timing.out_s == pytest.approx(truth.out_s, abs=1e-12)


def test_probe_timing_fails_on_a_missing_edge():
    time = np.arange(0, 4e-9, 1e-12)
    forward, returning = bench.probe_nodes()
    waves = {name: np.zeros_like(time) for name in forward + returning + ["v(edge)"]}
    with pytest.raises(SimulationError):
        bench.probe_timing(time, waves, VDD, 1.55e-9, 2.175e-9)


def test_deck_accepts_small_pivots():
    corner = Corner(name="ss_cold", vdd=1.14, temp=-40, vddq=0.57, gbps=1.6,
                    header=Path("header.spice"), netlist=Path("cells.spice"), folder=Path("."))
    lines = bench.line_deck(corner, "title", [(0.0, 0.0)], "", 1e-9, ["v(in)"]).splitlines()
    assert lines[0] == "title"
    assert lines.index(bench.PIVOT_OPTION) < lines.index(".control")
    assert lines.index(bench.TOLERANCE_OPTION) < lines.index(".control")
    assert bench.PIVOT_OPTION == ".option pivtol=1e-20"
    assert "xdut in edge" in "\n".join(lines) and "dcdl_cut" not in "\n".join(lines)


# -----------------------------------------------------------------------------
# Short line and decks
# -----------------------------------------------------------------------------

def line_netlist(cells=bench.COARSE):
    ports = " ".join(f"sel{bit}" for bit in reversed(range(bench.COARSE)))
    lines = ["* dcdl", f".subckt dcdl in out {ports}", "+ fine0 vdd vss", "xsel a b dcdl_inv"]
    for cell in range(cells):
        before = "in" if cell == 0 else f"fwd{cell}"
        rin = "vdd" if cell == bench.COARSE - 1 else f"ret{cell + 1}"
        lines.append(f"xc{cell} {before} fwd{cell + 1} {rin} ret{cell} sel{cell} vdd selb{cell} vdd vss dcdl_cell")
    lines += ["xtail ret0 out fine0 vdd vss dcdl_tail", ".ends dcdl", ".subckt other a", ".ends other"]
    return "\n".join(lines)


def test_merge_keeps_the_first_delay_and_checks_the_repeat():
    first = {(2, 0): 400e-12, (3, 0): 510e-12}
    second = {(3, 0): 510.3e-12, (4, 0): 620e-12}
    measured, cuts = bench.merge_decks([first, second])
    assert measured == {(2, 0): 400e-12, (3, 0): 510e-12, (4, 0): 620e-12}
    assert cuts[(3, 0)] == pytest.approx(0.3e-12)

    measured, cuts = bench.merge_decks([second, first])
    assert measured[(3, 0)] == 510.3e-12 and cuts[(3, 0)] == pytest.approx(-0.3e-12)


def test_merge_fails_on_a_cut_that_moves_the_delay_or_no_repeat():
    with pytest.raises(SimulationError):
        bench.merge_decks([{(3, 0): 510e-12}, {(3, 0): 512e-12}])
    with pytest.raises(ValueError):
        bench.merge_decks([{(3, 0): 510e-12}, {(4, 0): 620e-12}])


def test_stop_time_covers_the_last_pulse():
    codes = [(0, 0), (0, 0), (1, 0)]
    last_fall = bench.edge_times(3, PERIOD)[1][-1]
    stop = bench.stop_time_s(codes, TIMING, PERIOD)
    assert stop == pytest.approx(last_fall + 1.1 * TIMING.delay_estimate_s(1, 0) + 100e-12)
    assert stop - last_fall > TIMING.delay_estimate_s(1, 0)


def test_deck_on_a_short_line_defines_and_uses_it(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(line_netlist())
    corner = Corner(name="tt", vdd=1.2, temp=27, vddq=0.6, gbps=1.6,
                    header=tmp_path / "header.spice", netlist=netlist, folder=tmp_path)
    text = bench.line_deck(corner, "title", [(0.0, 0.0)], "", 1e-9, ["v(in)"], cells=5)
    assert ".subckt dcdl_cut5" in text and "xc4 fwd4 fwd5 vss ret4" in text
    assert [line for line in text.splitlines() if line.startswith("xdut")][0].endswith("vdd 0 dcdl_cut5")
