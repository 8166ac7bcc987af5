# =============================================================================
# test_lane.py                 Lane codes, word capture and error count
# =============================================================================

from time import sleep
from types import SimpleNamespace

import numpy as np
import pytest

from rx import deck, lane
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


def test_deserialiser_clocks_come_from_taps_a_and_c_and_every_tap_has_one_buffer():
    text = lane.strobe_quarter(lane.Codes(segments=(0, 0, 0, 0)))
    pairs = [line.split() for line in text.splitlines() if line.endswith(" clkbuf_deser")]
    assert len(pairs) == 1
    assert pairs[0][1:7] == ["tap_a", "tap_c", "clk_e", "clk_o", "clk_de", "clk_do"]
    singles = [line.split()[1:3] for line in text.splitlines() if line.endswith(" clkbuf")]
    assert sorted(singles) == [["tap_b", "clk_b"], ["tap_d", "clk_d"]]
