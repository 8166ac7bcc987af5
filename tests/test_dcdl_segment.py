# =============================================================================
# test_dcdl_segment.py         Stage 2 segment sweep of the dcdl bench
# =============================================================================

import tomllib
from pathlib import Path

import numpy as np
import pytest

from rx import dcdl_segment as segment
from rx.spice import Corner, SimulationError
from waveforms import pulses

ROOT = Path(__file__).resolve().parents[1]
PERIOD = 1.25e-9
VDD = 1.2
FINE = segment.FINE


def segment_delays(boundaries, fine_step=5e-12, base=130e-12):
    """64 delays with equal fine steps and the given boundary steps."""
    delays = [base]
    for code in range(1, segment.CODES):
        delays.append(delays[-1] + (fine_step if code % FINE else boundaries[code // FINE - 1]))
    return np.array(delays)


# -----------------------------------------------------------------------------
# Figures of one table
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("boundaries", [(12e-12, 3e-12, -4.5e-12), (-4.5e-12, 3e-12, 12e-12)])
def test_figures_known_answer_in_both_orders(boundaries):
    values = segment.segment_figures(segment_delays(boundaries))
    assert values["segment_max_step_ps"] == pytest.approx(12)
    assert values["segment_least_step_ps"] == pytest.approx(-4.5)
    assert values["segment_range_ps"] == pytest.approx(60 * 5 + 12 + 3 - 4.5)
    assert values["segment_delay_min_ps"] == pytest.approx(130)


def test_figures_carry_the_segment_name():
    values = segment.segment_figures(segment_delays((5e-12,) * 3), "c")
    assert values["segment_c_max_step_ps"] == pytest.approx(5)
    assert "segment_max_step_ps" not in values


def test_backward_fine_step_is_negative():
    delays = segment_delays((6e-12, 6e-12, 6e-12))
    delays[37:] -= 7e-12
    values = segment.segment_figures(delays)
    assert values["segment_least_step_ps"] == pytest.approx(-2)
    assert values["segment_max_step_ps"] == pytest.approx(6)


def test_fine_part_of_the_coarse_step():
    values = segment.segment_figures(segment_delays((5e-12, 10e-12, 20e-12)))
    assert values["segment_fine_part_max"] == pytest.approx(75 / 80)
    assert values["segment_fine_part_least"] == pytest.approx(75 / 95)


def test_figures_fail_when_the_code_does_not_move():
    with pytest.raises(SimulationError):
        segment.segment_figures(np.full(segment.CODES, 300e-12))
    with pytest.raises(SimulationError):
        segment.segment_figures(segment_delays((70e-12, 70e-12, 70e-12), fine_step=0.0))


def test_figures_refuse_a_short_or_garbled_table():
    with pytest.raises(ValueError):
        segment.segment_figures(segment_delays((5e-12,) * 3)[:63])
    garbled = segment_delays((5e-12,) * 3)
    garbled[20] = np.nan
    with pytest.raises(ValueError):
        segment.segment_figures(garbled)


# -----------------------------------------------------------------------------
# Codes
# -----------------------------------------------------------------------------

def test_profile_segment_moves_through_every_code_of_its_profiles():
    codes = segment.measured_codes("b")
    assert codes[:32] == list(range(32))
    assert codes[32:] == [32, 40, 47, 48, 56, 63]


def test_other_segments_move_through_ends_and_middles():
    assert segment.measured_codes("a") == [0, 8, 15, 16, 24, 31, 32, 40, 47, 48, 56, 63]
    assert segment.measured_codes("c") == [0, 8, 15, 16, 24, 31, 32, 47, 48, 63]
    assert segment.measured_codes("d") == segment.measured_codes("c")


def test_d_runs_each_coarse_code_in_its_own_deck():
    assert segment.deck_codes("d") == [[0, 8, 15, 16], [16, 24, 31, 32], [32, 47, 48], [48, 63]]
    for name in "abc":
        assert segment.deck_codes(name) == [segment.measured_codes(name)]


def test_settled_decks_read_every_code_on_its_second_pulse():
    pulses_run, measured = segment.pulse_codes([31, 32, 47], settled=True)
    assert pulses_run == [31, 31, 32, 32, 47, 47, 47]
    assert measured == [1, 3, 5]


def test_pulses_take_a_spare_at_the_start_and_after_each_coarse_change():
    pulses_run, measured = segment.pulse_codes([0, 8, 15, 16, 24, 32, 47])
    assert pulses_run == [0, 0, 8, 15, 16, 16, 24, 32, 32, 47, 47]
    assert measured == [1, 2, 3, 5, 6, 8, 9]
    assert [pulses_run[index] for index in measured] == [0, 8, 15, 16, 24, 32, 47]


# -----------------------------------------------------------------------------
# Timing and code changes
# -----------------------------------------------------------------------------

def timing(gate=40e-12, clock_high=600e-12):
    inputs = {"a": 500e-12, "b": 700e-12, "c": 900e-12, "d": 1100e-12}
    return segment.Timing(input_s=inputs, held_s={name: 200e-12 for name in inputs}, step_s=10e-12, gate_s=gate,
                          clock_high_s=clock_high, fall_low_s=-10e-12, fall_high_s=30e-12)


def test_timing_estimates_known_answer():
    known = timing()
    assert known.delay_estimate_s("b", 8) == pytest.approx(200e-12)
    assert known.delay_estimate_s("b", 63) == pytest.approx(750e-12)
    assert known.delay_estimate_s("b", 0) == pytest.approx(120e-12)
    assert known.loaded_node_s("c", 5) == pytest.approx(40e-12)
    assert known.loaded_node_s("c", 20) == pytest.approx(40e-12 + 200e-12)
    assert known.end_s("a", 63) == pytest.approx(1300e-12 + 550e-12)


def test_tap_d_high_time_adds_each_segment_by_its_coarse_code():
    known = timing()
    assert known.tap_high_s("d", 5, 8) == pytest.approx(600e-12 - 40e-12)
    assert known.tap_high_s("d", 40, 8) == pytest.approx(600e-12 - 30e-12 + 30e-12)
    assert known.tap_high_s("d", 5, 20) == pytest.approx(600e-12 + 90e-12 - 10e-12)


def test_inputs_and_the_end_of_stage_2_at_a_held_code():
    known = timing()
    assert known.input_at_s("a", 20) == pytest.approx(500e-12)
    assert known.input_at_s("c", 20) == pytest.approx(500e-12 + 2 * 320e-12)
    assert known.stage_two_s("b", 63, 20) == pytest.approx(3 * 320e-12 + 750e-12)
    assert known.end_s("b", 63, 20) == pytest.approx(500e-12 + 3 * 320e-12 + 750e-12)


def test_window_margin_known_answer():
    assert segment.window_margin(700e-12, 900e-12, 600e-12, 1250e-12, PERIOD) == pytest.approx(100e-12)
    assert segment.window_margin(3300e-12, 3400e-12, 600e-12, 1250e-12, PERIOD) == pytest.approx(200e-12)
    assert segment.window_margin(1200e-12, 1900e-12, 600e-12, 1250e-12, PERIOD) < 0


def clear_margins(known, held, codes):
    rises = [known.stage_two_s("d", code, held) for code in codes]
    falls = [rise + known.tap_high_s("d", code, held) for rise, code in zip(rises, codes)]
    rising = segment.window_margin(min(rises), max(rises), known.clock_high_s, PERIOD, PERIOD)
    falling = segment.window_margin(min(falls), max(falls), 0, known.clock_high_s, PERIOD)
    return rising, falling


def test_clear_code_rises_while_pd2_precharges_and_falls_after_it_decides():
    known = timing()
    codes = [32, 47, 48]
    held = segment.clear_code(known, "d", codes, PERIOD)
    rising, falling = clear_margins(known, held, codes)
    assert min(rising, falling) >= segment.CLEAR_S
    best = max(range(segment.CODES), key=lambda other: min(clear_margins(known, other, codes)))
    assert held == best
    first = known.stage_two_s("d", 32, held) % PERIOD
    assert known.clock_high_s < first < PERIOD
    with pytest.raises(SimulationError):
        segment.clear_code(known, "d", [0, 63], PERIOD)


def test_timing_from_the_probe_with_d_at_its_top_code():
    arrivals = {"dqs_edge": 500e-12, "tap_a": 700e-12, "tap_b": 910e-12, "tap_c": 1100e-12, "tap_d": 1850e-12}
    falls = {"dqs_edge": 480e-12, "tap_a": 670e-12, "tap_b": 900e-12, "tap_c": 1080e-12, "tap_d": 1870e-12}
    found = segment.timing_from(arrivals, np.array([0, 45e-12, 95e-12, 135e-12]), 600e-12, falls)
    assert found.input_s == pytest.approx({"a": 500e-12, "b": 700e-12, "c": 910e-12, "d": 1100e-12})
    assert found.held_s["b"] == pytest.approx(210e-12) and found.held_s["c"] == pytest.approx(190e-12)
    assert found.held_s["d"] == pytest.approx(200e-12)
    assert found.step_s == pytest.approx(550e-12 / 55)
    assert found.gate_s == pytest.approx(45e-12)
    assert found.clock_high_s == pytest.approx(600e-12)
    assert found.fall_low_s == pytest.approx((-10e-12 + 20e-12 - 10e-12) / 3)
    assert found.fall_high_s == pytest.approx(40e-12)
    slow = dict(arrivals, tap_d=1250e-12)
    with pytest.raises(SimulationError):
        segment.timing_from(slow, np.array([0, 45e-12, 95e-12, 135e-12]))
    with pytest.raises(SimulationError):
        segment.timing_from(arrivals, np.array([0, 45e-12, 40e-12, 135e-12]))


def by_node(changes):
    found = {}
    for at, node, level in changes:
        found.setdefault(node, []).append((at, level))
    return found


def test_fine_change_sits_a_quarter_period_into_the_loaded_node_low():
    known = timing()
    changes = by_node(segment.code_changes([20, 20, 21], "b", known, PERIOD))
    rises, _ = segment.edge_times(3, PERIOD)
    assert list(changes) == ["fine4_b"]
    at = rises[1] + 700e-12 + known.loaded_node_s("b", 20) + PERIOD / 4
    assert changes["fine4_b"] == [(pytest.approx(at), 1)]


def test_coarse_change_makes_before_it_breaks_in_the_low_half_of_fwd():
    known = timing()
    rises, falls = segment.edge_times(3, PERIOD)
    even = by_node(segment.code_changes([15, 15, 16], "a", known, PERIOD))
    assert len([node for node in even if node.startswith("fine")]) == FINE - 1
    make, release = even["sel1_a"][0], even["sel0_a"][0]
    assert make[1] == 1 and release[1] == 0 and make[0] < release[0]
    assert release[0] == pytest.approx(falls[1] + 500e-12 + PERIOD / 4)
    odd = by_node(segment.code_changes([31, 31, 32], "a", known, PERIOD))
    assert odd["sel1_a"][0][1] == 0 and odd["sel2_a"][0][0] < odd["sel1_a"][0][0]
    assert odd["sel1_a"][0][0] == pytest.approx(rises[1] + 500e-12 + 40e-12 + PERIOD / 4)


def test_code_changes_refuse_a_fall_a_jump_or_no_room():
    with pytest.raises(ValueError):
        segment.code_changes([20, 19], "b", timing(), PERIOD)
    with pytest.raises(ValueError):
        segment.code_changes([15, 32], "b", timing(), PERIOD)
    with pytest.raises(SimulationError):
        segment.code_changes([47, 48], "b", timing(gate=200e-12), PERIOD)


def test_code_sources_hold_static_bits_and_step_the_rest():
    changes = segment.code_changes([15, 15, 16], "c", timing(), PERIOD)
    text = segment.code_sources([15, 15, 16], "c", changes, VDD)
    assert "vsel3_c sel3_c 0 0.00000" in text and "vsel2_c sel2_c 0 0.00000" in text
    assert "bsel0_c sel0_c 0 v=pwl(time," in text and "bfine14_c fine14_c 0 v=pwl(time," in text
    first = text[text.index("bfine0_c"):].split("\n")[1]
    assert first.startswith("+ 0.00000e+00, 1.20000")
    assert text.count("v=pwl(time,") == 2 + FINE - 1


# -----------------------------------------------------------------------------
# Deck
# -----------------------------------------------------------------------------

def line_netlist(name, cells, ports):
    lines = [f".subckt {name} in out {ports} vdd vss"]
    for cell in range(cells):
        before = "in" if cell == 0 else f"fwd{cell}"
        rin = "vdd" if cell == cells - 1 else f"ret{cell + 1}"
        rout = "out" if cell == 0 else f"ret{cell}"
        lines.append(f"xc{cell} {before} fwd{cell + 1} {rin} {rout} sel{cell} vdd selb{cell} vdd vss cell")
    return lines + [f".ends {name}"]


def netlist(tmp_path):
    text = line_netlist("dcdl", 32, "sel0 fine0") + line_netlist("dcdl_q", segment.COARSE, "sel0 fine0")
    path = tmp_path / "cells.spice"
    path.write_text("\n".join(text))
    return Corner(name="tt", vdd=1.2, temp=27, vddq=0.6, gbps=1.6,
                  header=tmp_path / "header.spice", netlist=path, folder=tmp_path)


def test_stage_two_places_the_segments_as_the_lane(tmp_path):
    corner = netlist(tmp_path)
    text = segment.stage_two(corner.netlist.read_text(), [8, 8, 8, 8], "c")
    assert ".subckt dcdl_cut2" in text and ".subckt dcdl_q_cut2" in text
    assert "xline in dqs_edge" in text and text.split("xline")[1].split("\n")[0].endswith("dcdl_cut2")
    assert "xbuf_pd1 dqs_edge clk_pd1 vdd_stb 0 clkbuf" in text
    for name, start, end in (("a", "dqs_edge", "tap_a"), ("b", "tap_a", "tap_b"), ("d", "tap_c", "tap_d")):
        line = next(line for line in text.splitlines() if line.startswith(f"xseg_{name} "))
        assert line.split()[1:3] == [start, end] and line.endswith("dcdl_q_cut2")
    moving = next(line for line in text.splitlines() if line.startswith("xseg_c "))
    assert moving == f"xseg_c tap_b tap_c {segment.ports('c')} vdd_stb 0 dcdl_q"
    assert "clkbuf_deser" in text and "xpd2    tap_d dqs_edge q_pd2 vdd_stb 0 pd2" in text


def test_deck_includes_the_kit_cells_once(tmp_path):
    corner = netlist(tmp_path)
    text = segment.stage_deck(corner, "title", [8] * 4, 2, 5e-9)
    assert text.count("sg13g2_stdcell.spice") == 1
    assert text.index(".option klu") < text.index(".control")
    corner.netlist.write_text(corner.netlist.read_text() + "\n.subckt sg13g2_and2_2 X A B VDD VSS\n.ends\n")
    assert "sg13g2_stdcell.spice" not in segment.stage_deck(corner, "title", [8] * 4, 2, 5e-9)


# -----------------------------------------------------------------------------
# Waves of a run
# -----------------------------------------------------------------------------

def run_waves(codes, own_of, input_s=300e-12, stop=None, settled=False):
    """Waves whose segments take own_of(segment, pulse) at each pulse of the run of codes."""
    pulses_run, _ = segment.pulse_codes(codes, settled)
    count = len(pulses_run)
    rises, _ = segment.edge_times(count, PERIOD)
    stop = stop or rises[-1] + 4e-9
    time, source = pulses(rises, PERIOD / 2, stop)
    waves = {"time": time, "v(stb)": source}
    at = rises + input_s
    waves["v(dqs_edge)"] = pulses(at, PERIOD / 2, stop)[1]
    for name in segment.SEGMENTS:
        at = at + np.array([own_of(name, index) for index in range(count)])
        waves[f"v({segment.TAPS[name]})"] = pulses(at, PERIOD / 2, stop)[1]
        if name in ("a", "c"):
            waves[f"v(clk_{'e' if name == 'a' else 'o'})"] = pulses(at + 150e-12, PERIOD / 2, stop)[1]
    return waves


def test_run_known_answer_drops_spares_and_checks_the_repeat():
    codes = [0, 8, 15, 16, 63]
    pulses_run, _ = segment.pulse_codes(codes)

    def own(name, index):
        if name != "b":
            return 200e-12
        extra = 0.4e-12 if index == len(pulses_run) - 1 else 0.0
        return 150e-12 + 5e-12 * pulses_run[index] + extra

    run = segment.read_run(run_waves(codes, own), codes, "b", VDD)
    assert run.own_s["b"] == pytest.approx(150e-12 + 5e-12 * np.array(codes), abs=0.2e-12)
    assert run.own_s["c"] == pytest.approx(np.full(len(codes), 200e-12), abs=0.2e-12)
    assert run.arrivals_s["clk_o"] - run.arrivals_s["tap_c"] == pytest.approx(np.full(len(codes), 150e-12), abs=0.2e-12)
    assert run.settle_s == pytest.approx(0.4e-12, abs=0.1e-12)


def test_run_with_a_lost_pulse_or_no_node_fails():
    codes = [0, 8, 15]
    waves = run_waves(codes, lambda name, index: 200e-12)
    waves["v(tap_c)"][waves["time"] > 3e-9] = 0.0
    with pytest.raises(SimulationError):
        segment.read_run(waves, codes, "a", VDD)
    waves = run_waves(codes, lambda name, index: 200e-12)
    del waves["v(clk_e)"]
    with pytest.raises(SimulationError):
        segment.read_run(waves, codes, "a", VDD)


def test_run_garbled_fails():
    codes = [0, 8, 15]
    waves = run_waves(codes, lambda name, index: 200e-12)
    waves["v(tap_a)"][1500] = np.nan
    with pytest.raises(ValueError):
        segment.read_run(waves, codes, "a", VDD)


def test_settled_run_reads_second_pulses_and_its_clearance():
    codes = [32, 47, 48]
    pulses_run, measured = segment.pulse_codes(codes, settled=True)

    def own(name, index):
        first = index in [spare for spare in (position - 1 for position in measured)]
        return 300e-12 + 2e-12 * pulses_run[index] + (3e-12 if name == "d" and first else 0.0)

    waves = run_waves(codes, own, settled=True)
    run = segment.read_run(waves, codes, "d", VDD)
    assert run.own_s["d"] == pytest.approx(300e-12 + 2e-12 * np.array(codes), abs=0.2e-12)
    rises, _ = segment.edge_times(len(pulses_run), PERIOD)
    clock = np.sort(np.concatenate([rises + 300e-12, rises + 300e-12 + PERIOD / 2]))
    taps = rises + 300e-12 + np.array([4 * 300e-12 + 2e-12 * code * 4 for code in pulses_run])
    taps = taps + np.array([3e-12 if index in [m - 1 for m in measured] else 0.0 for index in range(len(pulses_run))])
    edges = np.concatenate([taps[measured], taps[[m - 1 for m in measured]] + PERIOD / 2])
    assert run.clearance_s == pytest.approx(np.min(np.abs(edges[:, None] - clock[None, :])), abs=0.3e-12)
    assert segment.read_run(run_waves([0, 8, 15], own), [0, 8, 15], "c", VDD).clearance_s is None


def test_sweep_fails_where_tap_d_comes_near_a_clock_edge():
    runs = sweep_runs({name: profile_delays() for name in segment.SEGMENTS})
    for run in runs["d"]:
        run.clearance_s = 120e-12
    values, _ = segment.sweep_figures(runs)
    assert values["segment_clearance_ps"] == pytest.approx(120)
    runs["d"][2].clearance_s = 30e-12
    with pytest.raises(SimulationError):
        segment.sweep_figures(runs)


def test_probe_arrivals_follow_the_chain():
    codes = [0]
    waves = run_waves(codes, lambda name, index: {"a": 210e-12, "b": 220e-12, "c": 230e-12, "d": 240e-12}[name])
    rises, _ = segment.edge_times(3, PERIOD)
    found = segment.arrivals_from(waves["time"], waves, VDD, rises[1])
    assert found["tap_b"] - found["tap_a"] == pytest.approx(220e-12, abs=0.2e-12)
    assert found["tap_d"] == pytest.approx(300e-12 + 900e-12, abs=0.2e-12)
    waves["v(tap_d)"][:] = 0.0
    with pytest.raises(SimulationError):
        segment.arrivals_from(waves["time"], waves, VDD, rises[1])


# -----------------------------------------------------------------------------
# Figures of the sweep
# -----------------------------------------------------------------------------

def profile_delays(coarse_step=100e-12, base=200e-12, curve=0.1):
    """A segment whose fine range in every coarse code bends the same way."""
    fine = np.arange(FINE) / (FINE - 1)
    shape = fine + curve * fine * (1 - fine)
    return np.concatenate([base + coarse * coarse_step + 0.92 * coarse_step * shape for coarse in range(4)])


def make_run(name, table, codes=None, others=200e-12, next_moves=0.0, clock_steps=None, settle=0.0):
    codes = codes or segment.measured_codes(name)
    own = {other: np.full(len(codes), others) for other in segment.SEGMENTS}
    own[name] = np.array([table[code] for code in codes])
    position = segment.SEGMENTS.index(name)
    if position < 3:
        after = segment.SEGMENTS[position + 1]
        own[after] = own[after] - next_moves * np.array([code // FINE for code in codes])
    arrivals = {node: np.full(len(codes), 1e-9) for node in segment.NODES}
    for node in segment.CLOCKS[name]:
        arrivals[node] = 1e-9 + own[name] if clock_steps is None else 1e-9 + np.cumsum(clock_steps(codes))
    return segment.Run(codes=list(codes), own_s=own, arrivals_s=arrivals, settle_s=settle)


def make_decks(name, table, shift=0.0, **options):
    """Runs of each deck of a segment, the later decks moved by shift."""
    decks = []
    for index, codes in enumerate(segment.deck_codes(name)):
        run = make_run(name, table, codes, **options)
        run.own_s[name] = run.own_s[name] + index * shift
        decks.append(run)
    return decks


def sweep_runs(tables, shift=0.0):
    return {name: make_decks(name, tables[name], shift) for name in segment.SEGMENTS}


def test_segment_table_fills_from_the_profile_and_checks_middles():
    table = profile_delays()
    measured = {name: {code: table[code] for code in segment.measured_codes(name)} for name in "ab"}
    profile = segment.profiles(measured)
    filled, checks = segment.segment_table(measured["a"], profile)
    assert filled == pytest.approx(table, abs=1e-16)
    assert set(checks) == {8, 24, 40, 56} and max(abs(value) for value in checks.values()) < 1e-16
    measured["a"][24] += 0.5e-12
    filled, checks = segment.segment_table(measured["a"], profile)
    assert checks[24] == pytest.approx(0.5e-12) and filled[24] == pytest.approx(table[24] + 0.5e-12)
    del measured["a"][47]
    with pytest.raises(ValueError):
        segment.segment_table(measured["a"], profile)


def test_profiles_need_every_code_and_a_moving_fine_code():
    table = profile_delays()
    measured = {"b": {code: table[code] for code in segment.measured_codes("b")}}
    assert segment.profiles(measured)[1][[0, 15]] == pytest.approx([0, 1])
    flat = {"b": {code: 300e-12 for code in segment.measured_codes("b")}}
    with pytest.raises(SimulationError):
        segment.profiles(flat)
    del measured["b"][5]
    with pytest.raises(ValueError):
        segment.profiles(measured)


@pytest.mark.parametrize("order", [("a", "d"), ("d", "a")])
def test_sweep_figures_pick_each_segment_and_the_worst_in_both_orders(order):
    tables = {name: profile_delays() for name in segment.SEGMENTS}
    high, low = order
    tables[high][16:] += 10e-12
    tables[low][48:] -= 10e-12
    values, filled = segment.sweep_figures(sweep_runs(tables))
    base = segment.segment_figures(profile_delays())
    assert values[f"segment_{high}_max_step_ps"] == pytest.approx(base["segment_max_step_ps"] + 10)
    assert values[f"segment_{low}_least_step_ps"] == pytest.approx(base["segment_max_step_ps"] - 10)
    assert values["segment_max_step_ps"] == pytest.approx(values[f"segment_{high}_max_step_ps"])
    assert values["segment_least_step_ps"] == pytest.approx(values[f"segment_{low}_least_step_ps"])
    assert values["segment_b_max_step_ps"] == pytest.approx(base["segment_max_step_ps"])
    assert values[f"segment_{high}_max_boundary_step_ps"] == pytest.approx(base["segment_max_step_ps"] + 10)
    assert values["segment_profile_check_ps"] < 1e-3
    assert set(filled) == set(segment.SEGMENTS)


def test_sweep_figures_fail_on_a_check_or_settle_beyond_tolerance():
    tables = {name: profile_delays() for name in segment.SEGMENTS}
    tables["c"][24] += 1.5e-12
    with pytest.raises(SimulationError):
        segment.sweep_figures(sweep_runs(tables))
    runs = sweep_runs({name: profile_delays() for name in segment.SEGMENTS})
    runs["d"][1].settle_s = -1.5e-12
    with pytest.raises(SimulationError):
        segment.sweep_figures(runs)


def test_later_decks_join_at_their_first_code():
    tables = {name: profile_delays() for name in segment.SEGMENTS}
    values, filled = segment.sweep_figures(sweep_runs(tables, shift=2e-12))
    assert values["segment_deck_offset_ps"] == pytest.approx(2 * (len(segment.deck_codes("d")) - 1))
    assert filled["d"] == pytest.approx(profile_delays(), abs=1e-16)
    decks = make_decks("d", profile_delays())
    decks[1].codes[0] = 30
    with pytest.raises(ValueError):
        segment.merged_delays(decks, "d")


def test_boundaries_alone_without_the_profile_segment():
    table = profile_delays()
    values, filled = segment.sweep_figures({"a": make_decks("a", table)})
    assert values["segment_a_max_boundary_step_ps"] == pytest.approx(max(table[[16, 32, 48]] - table[[15, 31, 47]]) * 1e12)
    assert "segment_max_step_ps" not in values and filled == {}


def test_next_segment_and_clock_steps():
    table = profile_delays()
    runs = {"a": make_decks("a", table, next_moves=4e-12), "b": make_decks("b", table, next_moves=-6e-12),
            "c": make_decks("c", table, next_moves=9e-12)}
    values, _ = segment.sweep_figures(runs)
    assert values["segment_next_step_ps"] == pytest.approx(6)
    backward = make_decks("c", table, clock_steps=lambda codes: np.where(np.array(codes) == 48, -0.7e-12, 2e-12))
    values, _ = segment.sweep_figures({"a": make_decks("a", table), "c": backward})
    assert values["segment_clock_least_step_ps"] == pytest.approx(-0.7)
    values, _ = segment.sweep_figures({"d": make_decks("d", table)})
    assert "segment_clock_least_step_ps" not in values and "segment_next_step_ps" not in values


def test_boundaries_must_all_be_crossed():
    run = make_run("c", profile_delays())
    keep = [index for index, code in enumerate(run.codes) if code != 32]
    run.codes = [run.codes[index] for index in keep]
    run.own_s = {name: values[keep] for name, values in run.own_s.items()}
    run.arrivals_s = {name: values[keep] for name, values in run.arrivals_s.items()}
    with pytest.raises(ValueError):
        segment.sweep_figures({"c": [run]})


# -----------------------------------------------------------------------------
# Rows
# -----------------------------------------------------------------------------

def test_printed_names_are_the_rows_of_the_limits_and_the_configuration():
    limits = tomllib.loads((ROOT / "signoff" / "rx.limits.toml").read_text())
    figures = {row["name"]: row["figure"] for row in limits["spec"]}
    assert figures[segment.STEP_ROW] == "dcdl.segment_max_step_ps"
    assert figures[segment.MONOTONIC_ROW] == "dcdl.segment_least_step_ps"
    config = tomllib.loads((ROOT / "signoff" / "rx.toml").read_text())
    rows = {row["name"]: row for row in config.get("spec", [])}
    values, _ = segment.sweep_figures(sweep_runs({name: profile_delays() for name in segment.SEGMENTS}))
    for name in segment.SEGMENTS:
        step, least = rows[f"segment_{name}_fine_step"], rows[f"segment_{name}_monotonic"]
        assert step["figure"] == f"dcdl.segment_{name}_max_step_ps" and step["max"] == 15
        assert least["figure"] == f"dcdl.segment_{name}_least_step_ps" and least["min"] == 0
        assert step["figure"].split(".")[1] in values and least["figure"].split(".")[1] in values


def test_judge_names_each_missed_row():
    values = {"segment_max_step_ps": 20.0, "segment_least_step_ps": -1.0}
    misses = segment.judge(values, "ss", 15, 0)
    assert len(misses) == 2
    assert "ps of segment_fine_step" in misses[0] and "20.00" in misses[0]
    assert "segment_monotonic" in misses[1] and "-1.00" in misses[1]
    assert segment.judge({"segment_max_step_ps": 14.0, "segment_least_step_ps": 0.5}, "ss", 15, 0) == []


def test_judge_holds_boundaries_alone_to_the_rows():
    values = {"segment_max_boundary_step_ps": 31.0, "segment_least_boundary_step_ps": 2.0}
    misses = segment.judge(values, "tt", 15, 0)
    assert len(misses) == 1 and "boundary step 31.00 ps" in misses[0] and "ps of segment_fine_step" in misses[0]
