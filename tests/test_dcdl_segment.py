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


def segment_delays(boundaries, fine_step=5e-12, base=130e-12):
    """64 delays with equal fine steps and the given boundary steps."""
    delays = [base]
    for code in range(1, segment.CODES):
        delays.append(delays[-1] + (fine_step if code % segment.FINE else boundaries[code // segment.FINE - 1]))
    return np.array(delays)


# -----------------------------------------------------------------------------
# Figures
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("boundaries", [(12e-12, 3e-12, -4.5e-12), (-4.5e-12, 3e-12, 12e-12)])
def test_figures_known_answer_in_both_orders(boundaries):
    values = segment.segment_figures(segment_delays(boundaries))
    assert values["segment_max_step_ps"] == pytest.approx(12)
    assert values["segment_least_step_ps"] == pytest.approx(-4.5)
    assert values["segment_max_boundary_step_ps"] == pytest.approx(12)
    assert values["segment_least_boundary_step_ps"] == pytest.approx(-4.5)
    assert values["segment_range_ps"] == pytest.approx(60 * 5 + 12 + 3 - 4.5)
    assert values["segment_delay_min_ps"] == pytest.approx(130)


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


def test_figures_fail_when_the_fine_code_does_not_move():
    with pytest.raises(SimulationError):
        segment.segment_figures(segment_delays((70e-12, 70e-12, 70e-12), fine_step=0.0))


def test_figures_refuse_a_short_or_garbled_table():
    with pytest.raises(ValueError):
        segment.segment_figures(segment_delays((5e-12,) * 3)[:63])
    garbled = segment_delays((5e-12,) * 3)
    garbled[20] = np.nan
    with pytest.raises(ValueError):
        segment.segment_figures(garbled)


def test_printed_names_are_the_rows_of_the_limits():
    data = tomllib.loads((ROOT / "signoff" / "rx.limits.toml").read_text())
    figures = {row["name"]: row["figure"] for row in data["spec"]}
    values = segment.segment_figures(segment_delays((5e-12,) * 3))
    assert figures[segment.STEP_ROW] == "dcdl.segment_max_step_ps"
    assert figures[segment.MONOTONIC_ROW] == "dcdl.segment_least_step_ps"
    assert "segment_max_step_ps" in values and "segment_least_step_ps" in values


def test_judge_names_each_missed_row():
    values = segment.segment_figures(segment_delays((20e-12, 3e-12, -1e-12)))
    misses = segment.judge(values, "ss", 15, 0)
    assert len(misses) == 2
    assert "ps of segment_fine_step" in misses[0] and "20.00" in misses[0]
    assert "segment_monotonic" in misses[1] and "-1.00" in misses[1]
    assert segment.judge(segment.segment_figures(segment_delays((5e-12,) * 3)), "ss", 15, 0) == []


# -----------------------------------------------------------------------------
# Codes and sources
# -----------------------------------------------------------------------------

def test_deck_measures_every_fine_code_after_a_spare_and_repeats_the_last():
    fines = segment.deck_fines()
    assert fines[:2] == [0, 0] and fines[-2:] == [15, 15]
    assert fines[segment.SPARE_FIRST:-1] == list(range(segment.FINE))


def test_changes_follow_the_loaded_node():
    fines = segment.deck_fines()
    node = 500e-12 + 5e-12 * np.arange(segment.FINE)
    changes = segment.change_times(fines, PERIOD, node)
    rises, _ = segment.edge_times(len(fines), PERIOD)
    assert len(changes) == segment.FINE - 1
    assert changes[0] == (pytest.approx(rises[1] + 500e-12 + PERIOD / 4), 1)
    assert changes[3] == (pytest.approx(rises[4] + 515e-12 + PERIOD / 4), 4)


def uniform_arrivals(delay=200e-12, fine=5e-12, input_s=60e-12):
    delays = np.tile(delay + fine * np.arange(segment.FINE), (3, 1))
    return segment.Arrivals.from_delays(input_s, delays)


def test_loaded_node_is_the_input_at_coarse_0_and_the_output_above():
    arrivals = uniform_arrivals()
    assert arrivals.loaded_node_s(0, 0) == pytest.approx(np.full(segment.FINE, 60e-12))
    assert arrivals.loaded_node_s(1, 0)[15] == pytest.approx(60e-12 + 275e-12)
    assert arrivals.loaded_node_s(1, 2)[15] == pytest.approx(60e-12 + 2 * 275e-12)
    assert arrivals.loaded_node_s(2, 1)[0] == pytest.approx(60e-12 + 3 * 200e-12)


def test_next_arrivals_add_one_coarse_step_a_segment():
    arrivals = segment.next_arrivals(uniform_arrivals())
    delays = arrivals.segment_delays_s()
    assert delays[:, 0] == pytest.approx(np.full(3, 200e-12 + 80e-12))
    assert arrivals.taps_s[2][15] == pytest.approx(60e-12 + 3 * (275e-12 + 80e-12))


def test_first_arrivals_grow_over_the_fine_range():
    arrivals = segment.first_arrivals(50e-12, [250e-12, 450e-12, 650e-12])
    delays = arrivals.segment_delays_s()
    assert delays[:, 0] == pytest.approx(np.full(3, 200e-12))
    assert delays[:, 15] == pytest.approx(np.full(3, 200e-12 * (1 + segment.FIRST_FINE_GROWTH)))


def test_fine_sources_step_the_thermometer():
    fines = [0, 0, 1, 2, 2]
    text = segment.fine_sources("b", fines, [(1e-9, 1), (2e-9, 2)], VDD)
    assert text.count("fine") == 2 * (segment.FINE - 1)
    fine0 = text[text.index("bfine0_b "):]
    assert "fine0_b 0 v=pwl(time," in fine0
    assert "1.00000e-09, 0.00000, 1.03000e-09, 1.20000, 1.00103e-06, 1.20000" in fine0
    fine1 = text[text.index("bfine1_b "):text.index("bfine0_b ")]
    assert "2.00000e-09, 0.00000, 2.03000e-09, 1.20000" in fine1
    assert "vfine2_b fine2_b 0 0.00000" in text


def test_fine_sources_start_at_the_first_code():
    text = segment.fine_sources("a", [15, 15], [], VDD)
    assert "vfine14_a fine14_a 0 1.20000" in text and "vfine0_a fine0_a 0 1.20000" in text


# -----------------------------------------------------------------------------
# Deck and its waves
# -----------------------------------------------------------------------------

def segment_netlist():
    lines = [".subckt clkbuf in out vdd vss", ".ends clkbuf",
             ".subckt dcdl_q in out sel3 sel2 sel1 sel0 fine0 vdd vss"]
    for cell in range(segment.COARSE):
        before = "in" if cell == 0 else f"fwd{cell}"
        rin = "vdd" if cell == segment.COARSE - 1 else f"ret{cell + 1}"
        rout = "out" if cell == 0 else f"ret{cell}"
        lines.append(f"xc{cell} {before} fwd{cell + 1} {rin} {rout} bend{cell} sel{cell} vdd selb{cell} vdd vss dcdl_q_cell")
    return "\n".join(lines + [".ends dcdl_q"])


def test_deck_cuts_every_segment_after_the_turn(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(segment_netlist())
    corner = Corner(name="tt", vdd=1.2, temp=27, vddq=0.6, gbps=1.6,
                    header=tmp_path / "header.spice", netlist=netlist, folder=tmp_path)
    fines = segment.deck_fines()
    node = np.full(segment.FINE, 300e-12)
    changes = [segment.change_times(fines, PERIOD, node)] * 3
    text = segment.segment_deck(corner, 1, fines, changes, 30e-9)
    assert ".subckt dcdl_q_cut3" in text and "xc2 fwd2 fwd3 vss ret2" in text and "xc3" not in text
    instances = [line for line in text.splitlines() if line.startswith("xseg")]
    assert len(instances) == 3 and all(line.endswith("vdd 0 dcdl_q_cut3") for line in instances)
    assert "xseg_b tap_a tap_b 0 0 vdd 0 fine14_b" in text
    assert all(f"bfine0_{name} fine0_{name}" in text for name in segment.SEGMENTS)
    assert text.index(".option pivtol=1e-20") < text.index(".control")
    whole = segment.segment_deck(corner, 3, fines, changes, 30e-9)
    assert "dcdl_q_cut" not in whole


def deck_waves(delays, input_s=60e-12, before=250e-12, after=300e-12, stop=28e-9):
    fines = segment.deck_fines()
    rises, _ = segment.edge_times(len(fines), PERIOD)
    time, source = pulses(rises, PERIOD / 2, stop)
    tap_a = rises + input_s + before
    tap_b = tap_a + np.asarray(delays)
    waves = {"time": time, "v(stb)": source}
    for name, at in (("in", rises + input_s), ("tap_a", tap_a), ("tap_b", tap_b), ("tap_c", tap_b + after)):
        waves[f"v({name})"] = pulses(at, PERIOD / 2, stop)[1]
    return waves


def test_deck_waves_known_answer():
    fines = segment.deck_fines()
    delays = [205e-12] + [200e-12 + 5e-12 * fine for fine in range(segment.FINE)] + [275.2e-12]
    measured, arrivals, settle = segment.read_deck(deck_waves(delays), fines, VDD)
    assert measured[:-1] == pytest.approx(delays[1:-2], abs=0.3e-12)
    assert measured[-1] == pytest.approx(275.2e-12, abs=0.3e-12)
    assert arrivals.input_s == pytest.approx(60e-12, abs=0.3e-12)
    assert arrivals.taps_s[0] == pytest.approx(np.full(segment.FINE, 310e-12), abs=0.3e-12)
    assert arrivals.taps_s[2] == pytest.approx(610e-12 + np.array(delays[1:-1]), abs=0.3e-12)
    assert arrivals.segment_delays_s()[1] == pytest.approx(delays[1:-1], abs=0.3e-12)
    assert settle == pytest.approx(0.2e-12, abs=0.1e-12)


def test_deck_waves_with_a_lost_pulse_or_no_tap_fail():
    fines = segment.deck_fines()
    delays = [200e-12] * len(fines)
    waves = deck_waves(delays)
    waves["v(tap_b)"][waves["time"] > 20e-9] = 0.0
    with pytest.raises(SimulationError):
        segment.read_deck(waves, fines, VDD)
    waves = deck_waves(delays)
    del waves["v(tap_c)"]
    with pytest.raises(SimulationError):
        segment.read_deck(waves, fines, VDD)


def test_deck_waves_garbled_fail():
    fines = segment.deck_fines()
    waves = deck_waves([200e-12] * len(fines))
    waves["v(tap_a)"][5000] = np.nan
    with pytest.raises(ValueError):
        segment.read_deck(waves, fines, VDD)
