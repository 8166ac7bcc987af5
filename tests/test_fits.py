# =============================================================================
# test_fits.py                 Block fits from simulation output
# =============================================================================

import math

import numpy as np
import pytest

from rx import fits
from rx.spice import SimulationError

HEADER = """* tt
.lib models.lib mos_tt
.temp 27
.param vdd=1.2
.param vddq=0.6
"""


# -----------------------------------------------------------------------------
# Missing and garbled output
# -----------------------------------------------------------------------------

def test_missing_raw_file_fails(tmp_path):
    with pytest.raises(SimulationError):
        fits.load_raw(tmp_path / "strobe.raw")


def test_garbled_raw_file_fails(tmp_path):
    path = tmp_path / "line.raw"
    path.write_text("Title: line\nPlotname: Transient Analysis\nno colon here\n")
    with pytest.raises(SimulationError):
        fits.load_raw(path)


def test_truncated_raw_file_fails(tmp_path):
    path = tmp_path / "front.raw"
    path.write_bytes(b"Title: front\nDate: today\nPlotname: Transient Analysis\nFlags: real\n"
                     b"No. Variables: 2\nNo. Points: 10\nVariables:\n\t0\ttime\ttime\n\t1\tv(a)\tvoltage\n"
                     b"Binary:\n" + np.zeros(5).tobytes())
    with pytest.raises(SimulationError):
        fits.load_raw(path)


def test_missing_and_non_finite_vectors_fail():
    raw = {"time": np.array([0.0, 1.0]), "v(a)": np.array([0.0, np.nan])}
    with pytest.raises(SimulationError):
        fits.vector(raw, "v(b)")
    with pytest.raises(SimulationError):
        fits.vector(raw, "v(a)")


def test_pd2_log_without_its_figures_fails():
    with pytest.raises(SimulationError):
        fits.pd2_result("early = 1.0e-11\nlate = 1.05e-11\n", 1.2)


def test_pd2_log_gives_the_instant():
    log = "early = 1.0e-11\nlate = 1.05e-11\npd2_skew_s = 1.2e-11\nq_read = 1.19\n"
    assert fits.pd2_result(log, 1.2)["pd2_instant_s"] == pytest.approx(1.2e-11)


def test_pd2_bisection_at_its_limit_fails():
    log = "early = -1.5e-10\nlate = -1.495e-10\npd2_skew_s = -1.5e-10\nq_read = 1.19\n"
    with pytest.raises(SimulationError):
        fits.pd2_result(log, 1.2)


def test_preamp_log_gives_termination_and_ladder_step():
    log = "\n".join(["vref_low_v = 0.03", "vref_high_v = 0.408", "pad_high_v = 0.36", "pad_mid_v = 0.18",
                     "vref_mid_v = 0.18", "preamp_ac_gain = 2", "preamp_ac_pole_hz = 3e9",
                     "preamp_noise_v = 8e-4"])
    result = fits.preamp_result(log, 0.6)
    assert result["termination_ohm"] == pytest.approx(60.0)
    assert result["vref_step_v"] == pytest.approx(0.006)
    with pytest.raises(SimulationError):
        fits.preamp_result(log.replace("preamp_noise_v", "preamp_noise"), 0.6)
    with pytest.raises(SimulationError):
        fits.preamp_result(log.replace("pad_high_v = 0.36", "pad_high_v = 0.7"), 0.6)


def test_condition_header_replaces_supply_and_temperature():
    text = fits.condition_header(HEADER, fits.Condition("hot", 1.14, 105.0))
    assert ".temp 105" in text and ".param vdd=1.14" in text
    assert ".temp 27" not in text and ".param vddq=0.6" in text
    with pytest.raises(SimulationError):
        fits.condition_header(HEADER.replace(".temp 27\n", ""), fits.conditions()[0])


# -----------------------------------------------------------------------------
# Preamp and slicer fits
# -----------------------------------------------------------------------------

def test_single_pole_fit_recovers_gain_and_pole():
    x = np.where(np.arange(3000) % 1000 < 500, 0.2, -0.2)
    tau = 80e-12
    y = 1.9 * fits.single_pole(x, tau) + 0.004
    result = fits.fit_single_pole(x, y)
    assert result["gain"] == pytest.approx(1.9, rel=0.01)
    assert result["pole_hz"] == pytest.approx(1 / (2 * math.pi * tau), rel=0.03)
    assert result["offset_v"] == pytest.approx(0.004, abs=1e-4)


def test_window_means_of_a_ramp():
    grid = np.arange(0, 1000) * 1e-12
    means = fits.window_means(grid, grid * 1e9, [300e-12, 600e-12], 40e-12)
    assert means == pytest.approx([0.3, 0.6], abs=1e-3)


def slicer_case(instant_s, offset_v, aperture_s=20e-12):
    """Alternating rising and falling ramps swept past the clock, with decisions."""
    step = 1e-12
    grid = np.arange(0, 40e-9, step)
    y = np.zeros_like(grid)
    clocks, decisions = [], []
    for index in range(40):
        clock = 0.5e-9 + index * 1e-9
        edge = clock + instant_s + (index - 20) * 3e-12
        sign = 1 if (index // 2) % 2 == 0 else -1
        segment = (grid >= clock - 0.4e-9) & (grid < clock + 0.6e-9)
        y[segment] = sign * np.clip((grid[segment] - edge) / 50e-12, -1, 1) * 0.3
        mean = fits.window_means(grid, y, [clock + instant_s], aperture_s)[0]
        clocks.append(clock)
        decisions.append(mean > offset_v)
    return grid, y, np.array(clocks), np.array(decisions)


def test_slicer_fit_recovers_instant_and_offset():
    grid, y, clocks, decisions = slicer_case(150e-12, 0.02)
    result = fits.fit_slicer(grid, y, clocks, decisions, np.arange(0, 300e-12, 1e-12), 20e-12)
    assert result["instant_s"] == pytest.approx(150e-12, abs=2e-12)
    assert result["offset_v"] == pytest.approx(0.02, abs=0.012)


def test_slicer_fit_tells_offset_sign():
    grid, y, clocks, decisions = slicer_case(150e-12, -0.05)
    result = fits.fit_slicer(grid, y, clocks, decisions, np.arange(0, 300e-12, 1e-12), 20e-12)
    assert result["offset_v"] < -0.03


def test_slicer_that_never_changes_fails():
    grid, y, clocks, decisions = slicer_case(150e-12, 0.0)
    with pytest.raises(SimulationError):
        fits.fit_slicer(grid, y, clocks, np.ones_like(decisions), np.arange(0, 300e-12, 1e-12), 20e-12)


def test_vernier_gives_each_slicer_both_edges():
    plan = fits.vernier_plan(100e-12, 40e-12, 8)
    assert plan.rises == [True, True, False, False, True, True, False, False]
    steps = plan.steps(1e-9, 625e-12)
    levels = [level for _, level in steps]
    assert all(a != b for a, b in zip(levels, levels[1:]))
    assert len(steps) == 8 + 4


def test_slicer_fit_outside_its_search_fails():
    grid, y, clocks, decisions = slicer_case(290e-12, 0.0)
    with pytest.raises(SimulationError):
        fits.fit_slicer(grid, y, clocks, decisions, np.arange(0, 250e-12, 1e-12), 20e-12)


def fine_raw(delays_s, vdd=1.2, next_s=None, clock_s=None):
    time = np.arange(0, 2e-9, 1e-12)
    raw = {"time": time}
    next_s = next_s or [250e-12] * len(fits.FINE_CODES)
    clock_s = clock_s or [150e-12] * len(fits.FINE_CODES)
    for prefix, out in (("lin", "lout"), ("qin", "qout")):
        for code, delay in zip(fits.FINE_CODES, delays_s):
            raw[f"v({prefix}{code})"] = np.where(time > 0.3e-9, vdd, 0.0)
            raw[f"v({out}{code})"] = np.where(time > 0.3e-9 + delay, vdd, 0.0)
    for code, delay, after, clock in zip(fits.FINE_CODES, delays_s, next_s, clock_s):
        raw[f"v(qnext{code})"] = np.where(time > 0.3e-9 + delay + after, vdd, 0.0)
        raw[f"v(qck{code})"] = np.where(time > 0.3e-9 + delay + clock, vdd, 0.0)
        raw[f"v(uout{code})"] = raw[f"v(qout{code})"]
        raw[f"v(unext{code})"] = np.where(time > 0.3e-9 + delay + 250e-12 + (after - 250e-12) / 2, vdd, 0.0)
    return raw


def test_fine_table_joins_measured_codes():
    delays = [200e-12 + 7e-12 * code for code in fits.FINE_CODES]
    table = fits.fine_result(fine_raw(delays), 1.2)["dcdl_fine_s"]
    assert len(table) == 16
    assert table[0] == pytest.approx(0, abs=1e-12)
    assert table[7] == pytest.approx(49e-12, abs=1.5e-12)
    assert table[15] == pytest.approx(105e-12, abs=1.5e-12)


def test_fine_table_that_falls_fails():
    delays = [200e-12 + 7e-12 * code for code in fits.FINE_CODES]
    delays[3] = delays[2] - 5e-12
    with pytest.raises(SimulationError):
        fits.fine_result(fine_raw(delays), 1.2)


def test_check_times_the_line_on_the_first_edge_and_the_segment_on_the_second():
    time = np.arange(0, 4e-9, 1e-12)
    clocks = [0.5e-9, 0.5e-9 + fits.TCK_S]
    raw = {"time": time,
           "v(ck)": pulses(time, clocks),
           "v(line_out)": pulses(time, [clock + 800e-12 for clock in clocks]),
           "v(seg_in)": pulses(time, [clock + 250e-12 for clock in clocks]),
           "v(seg_out)": pulses(time, [clocks[0] + 610e-12, clocks[1] + 600e-12]),
           "v(seg_in0)": pulses(time, [clock + 240e-12 for clock in clocks]),
           "v(seg_out0)": pulses(time, [clocks[0] + 530e-12, clocks[1] + 520e-12])}
    result = fits.check_result(raw, 1.2)
    assert result["check_dcdl_s"] == pytest.approx(800e-12, abs=2e-12)
    assert result["check_dcdl_q_s"] == pytest.approx(350e-12, abs=2e-12)
    assert result["check_dcdl_q_first_s"] == pytest.approx(280e-12, abs=2e-12)
    single = dict(raw, **{"v(ck)": pulses(time, clocks[:1])})
    with pytest.raises(SimulationError):
        fits.check_result(single, 1.2)
    del raw["v(seg_in)"]
    with pytest.raises(SimulationError):
        fits.check_result(raw, 1.2)


def test_fine_tables_of_the_tap_loads():
    delays = [200e-12 + 7e-12 * code for code in fits.FINE_CODES]
    after = [250e-12 + 1e-12 * code for code in fits.FINE_CODES]
    clock = [150e-12 + 3e-12 * code for code in fits.FINE_CODES]
    result = fits.fine_result(fine_raw(delays, next_s=after, clock_s=clock), 1.2)
    assert result["dcdl_q_drive_fine_s"][0][10] == pytest.approx(10e-12, abs=1.5e-12)
    assert result["dcdl_q_drive_fine_s"][1][10] == pytest.approx(5e-12, abs=1.5e-12)
    assert result["tap_clkbuf_fine_s"][10] == pytest.approx(30e-12, abs=1.5e-12)
    assert result["tap_clkbuf_fine_s"][0] == pytest.approx(0, abs=1e-15)
    raw = fine_raw(delays)
    del raw["v(qck5)"]
    with pytest.raises(SimulationError):
        fits.fine_result(raw, 1.2)


# -----------------------------------------------------------------------------
# Strobe path
# -----------------------------------------------------------------------------

PATH_DELAYS_S = {"gated": ("pad", 345e-12), "edge": ("gated", 900e-12), "clk_pd1": ("edge", 138e-12),
                 "tap_a": ("edge", 170e-12), "tap_b": ("tap_a", 290e-12), "tap_c": ("tap_b", 395e-12),
                 "tap_d": ("tap_c", 520e-12), "clk_e": ("tap_a", 165e-12), "clk_o": ("tap_c", 175e-12)}


def pulses(time, rises, high=1.2, width_s=500e-12):
    level = np.zeros_like(time)
    for rise in rises:
        level += high * (np.clip((time - rise) / 20e-12 + 0.5, 0, 1)
                         - np.clip((time - rise - width_s) / 20e-12 + 0.5, 0, 1))
    return level


def path_raw(first_gate_s=400e-12):
    time = np.arange(0, 8e-9, 1e-12)
    pads = np.array([fits.STROBE_START_S + 0.43e-9 + edge * fits.TCK_S for edge in range(fits.PATH_EDGES)])
    nodes = {"pad": pads}
    for node, (start, delay) in PATH_DELAYS_S.items():
        nodes[node] = nodes[start] + delay
    nodes["gated"] = nodes["gated"] + np.array([first_gate_s - 345e-12] + [0.0] * (fits.PATH_EDGES - 1))
    for node in ("edge", "clk_pd1", "tap_a", "tap_b", "tap_c", "tap_d", "clk_e", "clk_o"):
        start, delay = PATH_DELAYS_S[node]
        nodes[node] = nodes[start] + delay
    raw = {"time": time, "v(pad_t)": pulses(time, pads, high=0.3, width_s=625e-12)}
    raw["v(pad_c)"] = 0.3 - raw["v(pad_t)"]
    for node, rises in nodes.items():
        if node != "pad":
            raw[f"v({node})"] = pulses(time, rises)
    return raw


SOURCES_S = [fits.STROBE_START_S + edge * fits.TCK_S for edge in range(fits.PATH_EDGES)]


def test_path_deck_times_its_last_edge():
    result = fits.path_result(path_raw(), 1.2, SOURCES_S)
    assert result["rx_gate_s"] == pytest.approx(345e-12, abs=1.5e-12)
    assert result["rx_gate_first_s"] == pytest.approx(400e-12, abs=1.5e-12)
    assert result["path_dcdl_s"] == pytest.approx(900e-12, abs=1.5e-12)
    assert result["clkbuf_s"] == pytest.approx(138e-12, abs=1.5e-12)
    assert result["path_segments_s"] == pytest.approx([170e-12, 290e-12, 395e-12, 520e-12], abs=1.5e-12)
    assert result["tap_clkbuf_s"] == pytest.approx(170e-12, abs=1.5e-12)


def test_path_deck_buffer_skews():
    result = fits.path_result(path_raw(), 1.2, SOURCES_S)
    assert result["clk_e_less_pd1_s"] == pytest.approx(27e-12, abs=1e-12)
    assert result["clk_o_less_e_s"] == pytest.approx(10e-12, abs=1e-12)


def test_path_deck_buffer_skews_change_sign():
    delays = dict(PATH_DELAYS_S)
    PATH_DELAYS_S.update({"clk_pd1": ("edge", 165e-12), "clk_e": ("tap_a", 138e-12), "clk_o": ("tap_c", 128e-12)})
    try:
        result = fits.path_result(path_raw(), 1.2, SOURCES_S)
    finally:
        PATH_DELAYS_S.clear()
        PATH_DELAYS_S.update(delays)
    assert result["clk_e_less_pd1_s"] == pytest.approx(-27e-12, abs=1e-12)
    assert result["clk_o_less_e_s"] == pytest.approx(-10e-12, abs=1e-12)


def test_path_deck_with_a_missing_edge_fails():
    raw = path_raw()
    time = raw["time"]
    raw["v(clk_o)"] = np.where(time < 4e-9, raw["v(clk_o)"], 0.0)
    with pytest.raises(SimulationError):
        fits.path_result(raw, 1.2, SOURCES_S)
    raw = path_raw()
    del raw["v(tap_b)"]
    with pytest.raises(SimulationError):
        fits.path_result(raw, 1.2, SOURCES_S)
    with pytest.raises(SimulationError):
        fits.path_result(path_raw(), 1.2, [source + 0.6e-9 for source in SOURCES_S])


def front_raw(segments_s=(180e-12, 290e-12, 395e-12, 510e-12), first_extra_s=9e-12):
    """Two strobe edges, the first from rest slower through every stage by first_extra_s."""
    time = np.arange(0, 6e-9, 1e-12)
    raw = {"time": time}
    pads = [fits.STROBE_START_S + 0.43e-9 + edge * fits.TCK_S for edge in range(fits.FRONT_EDGES)]
    raw["v(pad_t)"] = pulses(time, pads, high=0.3, width_s=625e-12)
    raw["v(pad_c)"] = 0.3 - raw["v(pad_t)"]
    chains = [np.cumsum([pad, 375e-12, 190e-12, *segments_s]) + (first_extra_s if index == 0 else 0.0)
              * np.arange(len(segments_s) + 3) for index, pad in enumerate(pads)]
    for position, node in enumerate(["gated", "seg_in", "tap0", "tap1", "tap2", "tap3"], 1):
        raw[f"v({node})"] = pulses(time, [chain[position] for chain in chains])
    raw["v(ck0)"] = pulses(time, [chain[3] + 160e-12 for chain in chains])
    return raw


def test_front_deck_gives_receiver_segments_and_tap_buffer():
    result = fits.front_result(front_raw(), 1.2)
    assert result["rx_gate_s"] == pytest.approx(375e-12, abs=1.5e-12)
    assert result["dcdl_q_coarse_s"] == pytest.approx([180e-12, 290e-12, 395e-12, 510e-12], abs=1.5e-12)
    assert result["tap_clkbuf_s"] == pytest.approx(160e-12, abs=1.5e-12)


def test_front_deck_with_swapped_segments_fails():
    with pytest.raises(SimulationError):
        fits.front_result(front_raw((180e-12, 395e-12, 290e-12, 510e-12)), 1.2)
    raw = front_raw()
    del raw["v(ck0)"]
    with pytest.raises(SimulationError):
        fits.front_result(raw, 1.2)


# -----------------------------------------------------------------------------
# Operating point fallbacks
# -----------------------------------------------------------------------------

def test_a_deck_without_an_operating_point_runs_again_with_the_next_options(tmp_path, monkeypatch):
    decks = []

    def fake_run_deck(text, folder, name, expect):
        decks.append(text)
        if len(decks) < 3:
            (tmp_path / f"{name}.log").write_text("Error: The operating point could not be simulated successfully.\n")
            raise SimulationError(name)
        return "done", 0.0

    monkeypatch.setattr(fits, "run_deck", fake_run_deck)
    log, _ = fits.run(f"title\n{fits.GMIN_OPTIONS}\n.end", tmp_path, "path")
    assert log == "done"
    assert [text.splitlines()[1] for text in decks] == [
        fits.GMIN_OPTIONS, fits.NEWTON_OPTIONS, ".option method=trap trtol=40 reltol=5e-3"]


def test_a_deck_that_fails_for_another_reason_or_on_its_last_options_raises(tmp_path, monkeypatch):
    def fake_run_deck(text, folder, name, expect):
        (tmp_path / f"{name}.log").write_text("Error: The operating point could not be simulated successfully.\n")
        raise SimulationError(name)

    monkeypatch.setattr(fits, "run_deck", fake_run_deck)
    with pytest.raises(SimulationError):
        fits.run(f"title\n{fits.TRAN_OPTIONS}\n.end", tmp_path, "front")

    def broken(text, folder, name, expect):
        (tmp_path / f"{name}.log").write_text("Error: unknown subckt\n")
        raise SimulationError(name)

    monkeypatch.setattr(fits, "run_deck", broken)
    with pytest.raises(SimulationError):
        fits.run(f"title\n{fits.TRAN_OPTIONS}\n.end", tmp_path, "front")


# -----------------------------------------------------------------------------
# Table corrections
# -----------------------------------------------------------------------------

def test_fine_table_stretched_to_a_check_that_reads_longer():
    fine = [0.0, 1e-12, 2e-12, 4e-12]
    stretched, stretch = fits.stretched_to_check(fine, -2e-12)
    assert stretch == pytest.approx(1.5)
    assert stretched == pytest.approx([0.0, 1.5e-12, 3e-12, 6e-12])
    # a table that reads long is shrunk
    shrunk, stretch = fits.stretched_to_check(fine, 1e-12)
    assert stretch == pytest.approx(0.75)
    assert shrunk[-1] == pytest.approx(3e-12)


def test_fine_table_that_does_not_rise_fails():
    with pytest.raises(SimulationError, match="rise"):
        fits.stretched_to_check([0.0, 2e-12, 1e-12], -1e-12)
    with pytest.raises(SimulationError, match="times the table"):
        fits.stretched_to_check([0.0, 1e-12, 2e-12], -3e-12)


def test_odd_cells_midway_between_even_neighbours():
    table = [10.0, 21.0, 30.0, 44.0, 50.0]
    assert fits.odd_cells_midway(table) == pytest.approx([10.0, 20.0, 30.0, 40.0, 50.0])
    # an odd last entry has no upper neighbour and stays
    assert fits.odd_cells_midway([10.0, 22.0, 30.0, 45.0]) == pytest.approx([10.0, 20.0, 30.0, 45.0])
    # the even entries are left alone whichever way the odd ones lean
    assert fits.odd_cells_midway([10.0, 12.0, 30.0]) == pytest.approx([10.0, 20.0, 30.0])
    assert fits.odd_cells_midway([10.0, 28.0, 30.0]) == pytest.approx([10.0, 20.0, 30.0])


def test_coarse_table_that_does_not_rise_fails():
    with pytest.raises(SimulationError, match="rise"):
        fits.odd_cells_midway([10.0, 9.0, 30.0])
    with pytest.raises(SimulationError, match="rise"):
        fits.odd_cells_midway([10.0])
