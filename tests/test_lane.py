# =============================================================================
# test_lane.py                 Lane codes, word capture and error count
# =============================================================================

from time import sleep
from types import SimpleNamespace

import numpy as np
import pytest

from rx import deck
from rx.lane import burst_errors, held_values, received_words
from rx.prbs import prbs7
from rx.spice import SimulationError


# =============================================================================
# Static codes
# =============================================================================

def test_line_code_selects_coarse_and_fine():
    nodes = deck.line_code(16 * 3 + 5, deck.DCDL_COARSE, "vdd").split()
    select, fine = nodes[:deck.DCDL_COARSE], nodes[deck.DCDL_COARSE:]
    assert len(fine) == deck.FINE_LOADS
    # MSB first: sel3 is the fourth name from the end
    assert [index for index, node in enumerate(reversed(select)) if node == "vdd"] == [3]
    assert [index for index, node in enumerate(reversed(fine)) if node == "vdd"] == [0, 1, 2, 3, 4]


def test_line_code_out_of_range_raises():
    with pytest.raises(ValueError):
        deck.line_code(deck.DCDL_Q_COARSE * 16, deck.DCDL_Q_COARSE, "vdd")
    with pytest.raises(ValueError):
        deck.line_code(-1, deck.DCDL_COARSE, "vdd")


def test_signed_trim_is_twos_complement():
    assert deck.signed(-1, 6) == [1, 1, 1, 1, 1, 1]
    assert deck.signed(31, 6) == [0, 1, 1, 1, 1, 1]
    assert deck.signed(-32, 6) == [1, 0, 0, 0, 0, 0]
    assert deck.signed(2, 6) == [0, 0, 0, 0, 1, 0]
    with pytest.raises(ValueError):
        deck.signed(32, 6)


def test_binary_is_msb_first():
    assert deck.binary(10, 4) == [1, 0, 1, 0]
    assert deck.rails(deck.binary(10, 4), "vdd_stb") == "vdd_stb 0 vdd_stb 0"
    with pytest.raises(ValueError):
        deck.binary(16, 4)


# =============================================================================
# Word capture
# =============================================================================

def words_vcd(entries, valid_unknown=False):
    """ngspice eprvcd style: word0..word15 and word_valid, 1 fs timescale."""
    names = [f"word{bit}" for bit in range(16)] + ["word_valid"]
    codes = {name: chr(33 + index) for index, name in enumerate(names)}
    lines = ["$timescale 1fs $end"]
    lines += [f"$var wire 1 {codes[name]} {name} $end" for name in names]
    lines += ["$enddefinitions $end", "#0"]
    lines += [f"0{codes[name]}" for name in names]
    valid = 0
    for time_s, word in entries:
        lines.append(f"#{round(time_s * 1e15)}")
        lines += [f"{(word >> bit) & 1}{codes[f'word{bit}']}" for bit in range(16)]
        valid ^= 1
        lines.append(f"{'x' if valid_unknown else valid}{codes['word_valid']}")
    return "\n".join(lines) + "\n"


def test_received_words_at_each_toggle(tmp_path):
    path = tmp_path / "words.vcd"
    path.write_text(words_vcd([(10e-9, 0x1234), (20e-9, 0xBEEF), (30e-9, 0x0001)]))
    words = received_words(path)
    assert [word for _, word in words] == [0x1234, 0xBEEF, 0x0001]
    assert words[1][0] == pytest.approx(20e-9)


def test_received_words_unknown_valid_raises(tmp_path):
    path = tmp_path / "words.vcd"
    path.write_text(words_vcd([(10e-9, 0x1234)], valid_unknown=True))
    with pytest.raises(SimulationError):
        received_words(path)


def test_received_words_missing_file_raises(tmp_path):
    with pytest.raises(FileNotFoundError):
        received_words(tmp_path / "none.vcd")


# =============================================================================
# Error count
# =============================================================================

def two_bursts():
    bits = prbs7(48)
    bursts = [SimpleNamespace(bits=bits[:16], preamble_s=0.0),
              SimpleNamespace(bits=bits[16:], preamble_s=50e-9)]
    return SimpleNamespace(bursts=bursts, stop_s=100e-9), bits


def pack(bits):
    return [sum(bit << index for index, bit in enumerate(bits[k:k + 16])) for k in range(0, len(bits), 16)]


def test_burst_errors_clean():
    stream, bits = two_bursts()
    words = list(zip([10e-9, 60e-9, 70e-9], pack(bits)))
    assert burst_errors(stream, words) == (0, 48)


def test_burst_errors_counts_one_flipped_bit():
    stream, bits = two_bursts()
    flipped = list(bits)
    flipped[20] ^= 1
    words = list(zip([10e-9, 60e-9, 70e-9], pack(flipped)))
    assert burst_errors(stream, words) == (1, 48)


def test_burst_errors_counts_missing_and_extra_words():
    stream, bits = two_bursts()
    words = pack(bits)
    missing = [(10e-9, words[0]), (60e-9, words[1])]
    assert burst_errors(stream, missing) == (16, 48)
    extra = [(10e-9, words[0]), (12e-9, words[0]), (60e-9, words[1]), (70e-9, words[2])]
    assert burst_errors(stream, extra) == (16, 48)


def test_burst_errors_never_realigns():
    stream, bits = two_bursts()
    shifted = bits[1:] + [bits[0]]
    words = list(zip([10e-9, 60e-9, 70e-9], pack(shifted)))
    errors, compared = burst_errors(stream, words)
    assert compared == 48 and errors > 10


# =============================================================================
# Bit slip
# =============================================================================

def test_slip_drops_the_preamble_bits_of_the_first_group():
    from rx.lane import predicted_slip
    assert predicted_slip(2) == 6


def test_slip_shrinks_by_one_bit_for_each_later_lock_point():
    from rx.lane import predicted_slip
    assert predicted_slip(3) == 5
    assert predicted_slip(4) == 4


def test_slip_past_the_first_group_raises():
    from rx.lane import predicted_slip
    with pytest.raises(SimulationError):
        predicted_slip(9)


def test_slip_beyond_the_word_window_raises():
    from rx.lane import predicted_slip
    assert predicted_slip(0) == 8
    with pytest.raises(SimulationError):
        predicted_slip(-1)


# =============================================================================
# Phase detector reads
# =============================================================================

def test_held_values_reads_before_each_edge():
    time = np.linspace(0, 10e-9, 1001)
    values = np.where(time < 5e-9, 0.0, 1.2)
    edges = [2e-9, 4e-9, 6e-9, 8e-9]
    assert held_values(time, values, edges, 1.2, 0.1e-9) == [0, 0, 1, 1]
    # a swapped waveform gives the swapped answer
    assert held_values(time, 1.2 - values, edges, 1.2, 0.1e-9) == [1, 1, 0, 0]


# =============================================================================
# Strobe edges
# =============================================================================

def strobe(time, rises, ui=625e-12, swing=0.3, edge=150e-12):
    """Differential strobe idling at zero, high then low for one UI from each rise."""
    points = [(0.0, 0.0)]
    for rise in rises:
        points += [(rise - edge / 2, points[-1][1]), (rise + edge / 2, swing),
                   (rise + ui - edge / 2, swing), (rise + ui + edge / 2, -swing)]
    end = rises[-1] + 2 * ui
    points += [(end - edge / 2, -swing), (end + edge / 2, 0.0), (time[-1], 0.0)]
    times, values = zip(*points)
    return np.interp(time, times, values)


def test_strobe_edges_ignore_idle_wander():
    from rx.lane import strobe_edges
    time = np.linspace(0, 12e-9, 24001)
    rises = [2e-9 + k * 1.25e-9 for k in range(6)]
    wander = 0.01 * np.sin(2 * np.pi * time / 0.37e-9)
    edges = strobe_edges(time, strobe(time, rises) + wander)
    assert len(edges) == len(rises)
    # edges after the first cross zero from below, near each listed rise
    assert np.allclose(edges[1:], rises[1:], atol=15e-12)


def test_strobe_edges_of_an_inverted_strobe_fall_half_a_period_later():
    from rx.lane import strobe_edges
    time = np.linspace(0, 12e-9, 24001)
    rises = [2e-9 + k * 1.25e-9 for k in range(6)]
    edges = strobe_edges(time, -strobe(time, rises))
    assert np.allclose(edges, [r + 625e-12 for r in rises], atol=15e-12)


# =============================================================================
# ngspice runs
# =============================================================================

def test_failing_deck_raises(tmp_path):
    from rx.spice import run_decks
    good = "good\nv1 a 0 1\nr1 a 0 1k\n.control\nop\nprint v(a)\n.endc\n.end\n"
    broken = "broken\nv1 a 0 1\nxbad a 0 nosuchcell\n.control\nop\nprint v(a)\n.endc\n.end\n"
    (log, cpu_s), = run_decks([(good, tmp_path, "good", [])])
    assert "v(a) = 1" in log
    with pytest.raises(SimulationError):
        run_decks([(good, tmp_path, "good", []), (broken, tmp_path, "broken", [])], parallel=2)


def test_spiceinit_is_not_rewritten_while_decks_share_it(tmp_path):
    from rx.spice import write_spiceinit
    write_spiceinit(tmp_path)
    first = (tmp_path / ".spiceinit").stat().st_mtime_ns
    sleep(0.01)
    write_spiceinit(tmp_path)
    assert (tmp_path / ".spiceinit").stat().st_mtime_ns == first
    assert "psp103.osdi" in (tmp_path / ".spiceinit").read_text()
    assert [path.name for path in tmp_path.iterdir()] == [".spiceinit"]


def test_missing_output_raises(tmp_path):
    from rx.spice import run_deck
    deck = "quiet\nv1 a 0 1\nr1 a 0 1k\n.control\nop\n.endc\n.end\n"
    with pytest.raises(SimulationError):
        run_deck(deck, tmp_path, "quiet", ["never.raw"])


# =============================================================================
# Stage 1 run result
# =============================================================================

def stage1_raw(delay_s, spurious=True):
    from rx.lane import FRONT_EDGES
    time = np.linspace(0, 25e-9, 50001)
    rises = [2e-9 + k * 1.25e-9 for k in range(FRONT_EDGES + 4)]
    pad = strobe(time, rises)
    clock_rises = [r + delay_s for r in rises]
    clock = np.zeros_like(time)
    for rise in clock_rises:
        clock += 1.2 * ((time >= rise) & (time < rise + 625e-12))
    if spurious:
        clock += 1.2 * ((time > 0.1e-9) & (time < 0.3e-9))
    # PD1 reads the strobe level at its clock edge and holds it
    held = np.zeros_like(time)
    for rise in clock_rises:
        held[time >= rise] = 1.2 if np.interp(rise, time, pad) > 0 else 0.0
    return {"time": time, "v(pad_dqs_t)": pad / 2, "v(pad_dqs_c)": -pad / 2,
            "v(xpd1.pre_p)": pad, "v(xpd1.pre_n)": 0 * pad, "v(clk_pd1)": clock, "v(q_pd1)": held}


def test_front_result_delay_and_decision():
    from rx.lane import front_result
    corner = SimpleNamespace(vdd=1.2, ui_s=625e-12)
    late = front_result(stage1_raw(1300e-12), corner, None, 2)
    early = front_result(stage1_raw(1200e-12), corner, None, 2)
    assert late[0] == pytest.approx(1300e-12, abs=5e-12)
    assert early[0] == pytest.approx(1200e-12, abs=5e-12)
    # N1 = 2 locks to a rising crossing: a sample after it is late
    assert late[2] is True and early[2] is False
    # N1 = 1 locks to a falling crossing, where the same samples swap meaning
    assert front_result(stage1_raw(1200e-12), corner, None, 1)[2] is True


def test_front_result_ignores_start_up_edges():
    from rx.lane import front_result
    corner = SimpleNamespace(vdd=1.2, ui_s=625e-12)
    clean = front_result(stage1_raw(3000e-12, spurious=False), corner, None, 2)
    noisy = front_result(stage1_raw(3000e-12, spurious=True), corner, None, 2)
    assert noisy[0] == pytest.approx(clean[0], abs=1e-12)
    assert noisy[0] == pytest.approx(3000e-12, abs=5e-12)


def test_front_result_too_few_edges_raises():
    from rx.lane import front_result
    corner = SimpleNamespace(vdd=1.2, ui_s=625e-12)
    raw = stage1_raw(1300e-12)
    raw["v(clk_pd1)"] = np.zeros_like(raw["time"])
    with pytest.raises(SimulationError):
        front_result(raw, corner, None, 2)


# =============================================================================
# Run statistics
# =============================================================================

STATISTICS_LOG = """Transient iterations = 8267

Transient timepoints = 2272

Accepted timepoints = 2263

Rejected timepoints = 9
Transient iterations for the last time point = 0
"""


def test_run_statistics_known_answer():
    from rx.spice import run_statistics
    found = run_statistics(STATISTICS_LOG)
    assert (found["iterations"], found["points"], found["accepted"], found["rejected"]) == (8267, 2272, 2263, 9)
    assert found["iterations_per_point"] == pytest.approx(8267 / 2263)


def test_run_statistics_missing_or_garbled_raises():
    from rx.spice import run_statistics
    with pytest.raises(SimulationError):
        run_statistics(STATISTICS_LOG.replace("Rejected timepoints = 9", ""))
    with pytest.raises(SimulationError):
        run_statistics(STATISTICS_LOG.replace("= 2263", "= 22x3"))
    with pytest.raises(SimulationError):
        run_statistics(STATISTICS_LOG.replace("= 2263", "= 2200"))


# =============================================================================
# Reference settling
# =============================================================================

def test_vref_shortfall_of_a_settling_tap():
    from rx.lane import vref_shortfall_mv
    time = np.linspace(0, 50e-9, 5001)
    vref = 0.18 * (1 - np.exp(-time / 2.2e-9))
    # 5 ns into a 2.2 ns settling, vref is 18 mV short of 180 mV
    assert vref_shortfall_mv(time, vref, 5e-9, 30e-9, 50e-9) == pytest.approx(180 * np.exp(-5 / 2.2), abs=0.5)
    assert vref_shortfall_mv(time, 0.18 + 0 * time, 5e-9, 30e-9, 50e-9) == pytest.approx(0, abs=1e-9)
    with pytest.raises(SimulationError):
        vref_shortfall_mv(time, vref, 60e-9, 30e-9, 50e-9)


# =============================================================================
# Calibration searches on stand-in blocks
# =============================================================================

def stand_in_runs(monkeypatch, result):
    """Block runs replaced by result(deck_name), with the runs counted."""
    import rx.lane as lane
    runs = []

    def run_deck(text, folder, name, expect=()):
        runs.append(name)
        return "", 1.0

    monkeypatch.setattr(lane, "run_deck", run_deck)
    monkeypatch.setattr(lane, "read_raw", lambda path: path.stem)
    return runs


def test_trims_step_out_and_bisect(monkeypatch, tmp_path):
    import rx.lane as lane
    # even decides zero from code 5 up, odd from code -7 up
    thresholds = {"q_even": 5, "q_odd": -7}
    runs = stand_in_runs(monkeypatch, None)

    def decisions(raw, corner, clock, output):
        even, odd = (int(text) for text in raw.split("_")[1:])
        code = even if output == "q_even" else odd
        return [0 if code >= thresholds[output] else 1] * 4

    monkeypatch.setattr(lane, "slicer_decisions", decisions)
    monkeypatch.setattr(lane, "trim_deck", lambda corner, codes, raw_name: "")
    even, odd, cpu_s, how = lane.choose_trims(SimpleNamespace(), lane.Codes(), tmp_path)
    assert (even, odd) == (5, -7)
    assert len(runs) == cpu_s <= 8

    thresholds["q_odd"] = 40
    with pytest.raises(SimulationError):
        lane.choose_trims(SimpleNamespace(), lane.Codes(), tmp_path)


def stage1_stand_in(monkeypatch, slicer_ui, slope_s=7.04e-12):
    """A line of slope_s a code from 750 ps and a slicer that samples slicer_ui late."""
    import rx.lane as lane
    ui = 625e-12
    preamp_s = 75e-12
    runs = stand_in_runs(monkeypatch, None)

    def delay(code):
        # fine steps a little short of a sixteenth of a coarse step
        coarse, fine = divmod(code, 16)
        return 750e-12 + slope_s * (16 * coarse + 0.9 * fine)

    def front_result(raw, corner, stream, n1):
        code = int(raw.split("_")[1])
        # PD1 reads the strobe at its clock plus its sampling delay; the strobe
        # is high for one UI after each rise, and rises 2 UI apart
        phase = ((delay(code) + slicer_ui * ui - preamp_s) / ui) % 2
        late = phase < 1 if n1 % 2 == 0 else phase >= 1
        return delay(code), preamp_s, late, [int(late)] * 3

    monkeypatch.setattr(lane, "front_result", front_result)
    monkeypatch.setattr(lane, "strobe_front_deck", lambda *args: "")
    corner = SimpleNamespace(ui_s=ui)
    return lane, corner, runs, delay


@pytest.mark.parametrize("slicer_ui", [0.29, 0.05, 0.42])
def test_stage1_ends_on_the_first_late_code(monkeypatch, tmp_path, slicer_ui):
    lane, corner, runs, delay = stage1_stand_in(monkeypatch, slicer_ui)
    n1, code, slicer_s, cpu_s, how = lane.lock_stage1(corner, None, lane.Codes(), tmp_path)
    target = 2 * 625e-12 + 75e-12
    assert n1 == 2
    assert delay(code) + slicer_ui * 625e-12 >= target > delay(code - 1) + slicer_ui * 625e-12
    assert slicer_s == pytest.approx(target - delay(code))
    assert len(runs) <= 10


def test_stage1_with_a_steeper_line(monkeypatch, tmp_path):
    lane, corner, runs, delay = stage1_stand_in(monkeypatch, 0.3, slope_s=11e-12)
    n1, code, slicer_s, cpu_s, how = lane.lock_stage1(corner, None, lane.Codes(), tmp_path)
    assert delay(code) + 0.3 * 625e-12 >= 1325e-12 > delay(code - 1) + 0.3 * 625e-12
    assert len(runs) <= 10


def test_stage1_slicer_outside_the_window_raises(monkeypatch, tmp_path):
    lane, corner, runs, delay = stage1_stand_in(monkeypatch, 0.9)
    with pytest.raises(SimulationError):
        lane.lock_stage1(corner, None, lane.Codes(), tmp_path)


def test_stage2_interpolates_to_the_period(monkeypatch, tmp_path):
    import rx.lane as lane
    runs = stand_in_runs(monkeypatch, None)
    monkeypatch.setattr(lane, "quarter_deck", lambda *args: "")

    def quarter(raw, corner):
        code = int(raw.split("_")[1])
        return 1007e-12 + 28.4e-12 * code + 0.05e-12 * code ** 2

    monkeypatch.setattr(lane, "quarter_result", quarter)
    code, cpu_s, how = lane.lock_stage2(SimpleNamespace(ui_s=625e-12), lane.Codes(), tmp_path)
    assert quarter(f"q_{code - 1}", None) < 1250e-12 <= quarter(f"q_{code + 1}", None)
    assert abs(quarter(f"q_{code}", None) - 1250e-12) <= 14.2e-12
    assert len(runs) <= 4


def test_reference_starts_vref_and_its_capacitor_at_the_tap():
    from rx.lane import Codes, reference
    text = reference(Codes(vref_select=26, vref_v=0.18188))
    assert ".ic v(vref)=0.18188 v(xvref.xcdec.1)=0.18188" in text
    assert ".ic" not in reference(Codes(vref_select=26))


def test_lane_stops_eight_ui_after_the_last_postamble():
    from rx.lane import lane_stop_s
    from rx.stimulus import build_stream
    stream = build_stream(burst_bits=(16, 256))
    assert lane_stop_s(stream) == pytest.approx(stream.bursts[-1].end_s + 8 * 625e-12)
    assert lane_stop_s(stream) < stream.stop_s
    # the last word was flagged 2.5 ns after the postamble in the tt lane
    assert lane_stop_s(stream) > stream.bursts[-1].end_s + 4e-9


# -----------------------------------------------------------------------------
# Model against transistors
# -----------------------------------------------------------------------------

def test_width_error_known_answer():
    from rx.lane import width_error_pct
    assert width_error_pct(553.0, 571.0) == pytest.approx(3.152, abs=1e-3)
    assert width_error_pct(1142.0, 571.0) == pytest.approx(100.0)
    assert width_error_pct(285.5, 571.0) == pytest.approx(50.0)


def test_width_error_bad_input_fails():
    from rx.lane import width_error_pct
    for model, transistor in ((float("nan"), 571.0), (553.0, 0.0), (-1.0, 571.0), (553.0, float("inf"))):
        with pytest.raises(SimulationError):
            width_error_pct(model, transistor)
