# =============================================================================
# test_strobe_bench.py         Strobe path node times from waveforms
# =============================================================================

import numpy as np
import pytest

from rx import strobe_bench
from rx.spice import SimulationError

VDD = 1.2
EDGE_S = 20e-12

# stage delays of the synthetic path, in path order
DELAYS_S = {
    "pad":        430e-12,
    "dqs_rx":     250e-12,
    "gate":       150e-12,
    "line":       1400e-12,
    "segment_a":  300e-12,
    "segment_b":  310e-12,
    "segment_c":  320e-12,
    "segment_d":  330e-12,
    "clkbuf_e":   130e-12,
    "clkbuf_o":   135e-12,
    "clkbuf_pd1": 125e-12,
}
SOURCES_S = [2e-9 + index * 1.25e-9 for index in range(5)]


def pulses(time, rises, high=VDD, low=0.0, width_s=600e-12):
    """High for width_s after each rise, with linear edges centred on the crossing times."""
    level = np.full_like(time, low)
    for rise in rises:
        up = np.clip((time - rise) / EDGE_S + 0.5, 0, 1)
        down = np.clip((time - rise - width_s) / EDGE_S + 0.5, 0, 1)
        level += (high - low) * (up - down)
    return level


def path_raw(delays=DELAYS_S, sources=SOURCES_S):
    time = np.arange(0, sources[-1] + 6e-9, 1e-12)
    node = {"source": np.array(sources)}
    for stage, start, end in strobe_bench.STAGES:
        node[end] = node[start] + delays[stage]
    raw = {"time": time}
    raw["v(pad_dqs_t)"] = pulses(time, node["pad"], high=0.3)
    raw["v(pad_dqs_c)"] = 0.3 - raw["v(pad_dqs_t)"]
    for name in strobe_bench.NODES[1:]:
        raw[f"v({name})"] = pulses(time, node[name])
    return raw


def test_node_times_recover_every_stage():
    delays, spreads = strobe_bench.stage_delays(strobe_bench.node_times(path_raw(), SOURCES_S, VDD))
    for stage, delay in DELAYS_S.items():
        assert delays[stage] == pytest.approx(delay, abs=1.5e-12), stage
    assert max(spreads.values()) < 1e-12
    assert delays["source_to_clk_e"] == pytest.approx(430e-12 + 250e-12 + 150e-12 + 1400e-12 + 300e-12 + 130e-12,
                                                     abs=3e-12)
    assert delays["four_segments"] == pytest.approx(1260e-12, abs=3e-12)


def test_sums_take_their_own_segments():
    delays, _ = strobe_bench.stage_delays(strobe_bench.node_times(path_raw(), SOURCES_S, VDD))
    front = 430e-12 + 250e-12 + 150e-12 + 1400e-12
    assert delays["source_to_clk_o"] == pytest.approx(front + 300e-12 + 310e-12 + 320e-12 + 135e-12, abs=3e-12)
    assert delays["source_to_clk_pd1"] == pytest.approx(front + 125e-12, abs=3e-12)


def test_a_line_longer_than_the_period_pairs_by_count():
    delays = dict(DELAYS_S, line=2600e-12)
    result, _ = strobe_bench.stage_delays(strobe_bench.node_times(path_raw(delays), SOURCES_S, VDD))
    assert result["line"] == pytest.approx(2600e-12, abs=1.5e-12)


def test_missing_node_fails():
    raw = path_raw()
    del raw["v(clk_o)"]
    with pytest.raises(SimulationError):
        strobe_bench.node_times(raw, SOURCES_S, VDD)


def test_non_finite_node_fails():
    raw = path_raw()
    raw["v(tap_c)"][100] = np.nan
    with pytest.raises(SimulationError):
        strobe_bench.node_times(raw, SOURCES_S, VDD)


def test_node_that_stops_short_fails():
    raw = path_raw()
    time = raw["time"]
    raw["v(tap_d)"] = np.where(time < SOURCES_S[2] + 2.5e-9, raw["v(tap_d)"], 0.0)
    with pytest.raises(SimulationError):
        strobe_bench.node_times(raw, SOURCES_S, VDD)


def test_run_that_ends_before_the_edges_fails():
    raw = path_raw()
    keep = raw["time"] < SOURCES_S[-1] - 1e-10
    raw = {name: values[keep] for name, values in raw.items()}
    with pytest.raises(SimulationError):
        strobe_bench.node_times(raw, SOURCES_S, VDD)


def test_code_sets_parse_and_check_their_range():
    codes = strobe_bench.parse_codes("65:21")
    assert codes.dcdl == 65 and codes.segments == [21, 21, 21, 21]
    assert strobe_bench.parse_codes("132:9,40,24,56").segments == [9, 40, 24, 56]
    for text in ("65", "65:21,22", "65:64", "512:0", "x:1"):
        with pytest.raises(ValueError):
            strobe_bench.parse_codes(text)


def test_first_edge_from_an_idle_strobe_is_found():
    raw = path_raw()
    time = raw["time"]
    idle = time < SOURCES_S[0] + 0.3e-9
    raw["v(pad_dqs_c)"] = np.where(idle, raw["v(pad_dqs_t)"] - 0.01, raw["v(pad_dqs_c)"])
    times = strobe_bench.node_times(raw, SOURCES_S, VDD)
    assert times["pad"][1:] - np.array(SOURCES_S[1:]) == pytest.approx([430e-12] * 4, abs=1.5e-12)
    assert SOURCES_S[0] < times["pad"][0] < SOURCES_S[0] + 0.6e-9


def test_codes_that_do_not_move_their_stage_fail():
    delays, _ = strobe_bench.stage_delays(strobe_bench.node_times(path_raw(), SOURCES_S, VDD))
    longer = dict(delays, line=delays["line"] + 400e-12, segment_b=delays["segment_b"] + 100e-12)
    low = strobe_bench.parse_codes("65:21")
    high = strobe_bench.parse_codes("132:21,40,21,21")
    strobe_bench.check_moves([(low, delays), (high, longer)])
    strobe_bench.check_moves([(high, longer), (low, delays)])
    with pytest.raises(SimulationError):
        strobe_bench.check_moves([(low, longer), (high, delays)])
    with pytest.raises(SimulationError):
        strobe_bench.check_moves([(low, delays), (high, dict(longer, segment_b=delays["segment_b"]))])
