# =============================================================================
# test_stimulus.py             Read-burst waveforms
# =============================================================================

import numpy as np
import pytest

from rx import stimulus
from rx.prbs import prbs7

@pytest.fixture(scope="module")
def stream():
    return stimulus.build_stream(seed=0x7F, gbps=1.6, vddq=0.6)


@pytest.fixture(scope="module")
def files(stream, tmp_path_factory):
    paths = stimulus.write_pwl(stream, tmp_path_factory.mktemp("pwl"))
    return {name: np.array(stimulus.read_pwl(path)) for name, path in paths.items()}


def crossings(points, level, rising):
    """Times where a PWL waveform crosses level in one direction."""
    t, v = points[:, 0], points[:, 1]
    times = []
    for k in range(len(t) - 1):
        if (v[k] < level <= v[k + 1]) if rising else (v[k] > level >= v[k + 1]):
            times.append(t[k] + (level - v[k]) / (v[k + 1] - v[k]) * (t[k + 1] - t[k]))
    return np.array(times)


def value_at(points, time_s):
    return np.interp(time_s, points[:, 0], points[:, 1])


# -----------------------------------------------------------------------------
# Bursts
# -----------------------------------------------------------------------------

def test_bits_continue_across_bursts(stream):
    sent = [bit for burst in stream.bursts for bit in burst.bits]
    assert [len(burst.bits) for burst in stream.bursts] == [16, 256]
    assert sent == prbs7(272, state=0x7F)


def test_strobe_edge_count(stream, files):
    level = stream.vddq / 2
    rises = crossings(files["dqs_t"], level, rising=True)
    for burst, expected in zip(stream.bursts, (11, 2 + 128 + 1)):
        inside = rises[(rises >= burst.preamble_s - stream.ui_s) & (rises <= burst.end_s)]
        assert len(inside) == expected == len(burst.dqs_rise_s)
        assert np.allclose(inside, burst.dqs_rise_s, atol=1e-13)
    assert len(rises) == 11 + 131


def test_strobe_legs(stream, files):
    ui = stream.ui_s
    for burst in stream.bursts:
        # idle: both legs low
        for name in ("dqs_t", "dqs_c"):
            assert value_at(files[name], burst.preamble_s - ui) == 0
            assert value_at(files[name], burst.end_s + ui) == 0

        # burst: complementary at every half UI away from the edges
        middles = np.arange(burst.preamble_s + ui / 2, burst.end_s - ui, ui)
        total = value_at(files["dqs_t"], middles) + value_at(files["dqs_c"], middles)
        assert np.allclose(total, stream.vddq)

        # postamble: one rising edge, then DQS_c holds high until the end
        assert value_at(files["dqs_c"], burst.end_s - ui / 2) == stream.vddq


def test_preamble_and_first_bit(stream):
    ui = stream.ui_s
    for burst in stream.bursts:
        assert burst.dqs_rise_s[0] == pytest.approx(burst.preamble_s)
        assert burst.dqs_rise_s[2] == pytest.approx(burst.first_bit_s)
        assert burst.first_bit_s - burst.preamble_s == pytest.approx(4 * ui)
        assert burst.end_s - burst.dqs_rise_s[-1] == pytest.approx(3 * ui)


def test_dq_edges_align_with_strobe(stream, files):
    level = stream.vddq / 2
    strobe = np.sort(np.concatenate([crossings(files["dqs_t"], level, True),
                                     crossings(files["dqs_t"], level, False)]))
    data = np.concatenate([crossings(files["dq"], level, True), crossings(files["dq"], level, False)])
    assert len(data) > 100
    assert np.all(np.min(abs(data[:, None] - strobe[None, :]), axis=1) < 1e-13)


def test_dq_carries_the_bits(stream, files):
    ui = stream.ui_s
    for burst in stream.bursts:
        centres = burst.first_bit_s + (np.arange(len(burst.bits)) + 0.5) * ui
        assert list(value_at(files["dq"], centres) / stream.vddq) == burst.bits
        assert value_at(files["dq"], burst.first_bit_s - ui / 2) == 0
        assert value_at(files["dq"], burst.end_s) == 0


def test_edges_are_120ps_10_to_90(stream, files):
    steps = np.diff(files["dqs_t"], axis=0)
    ramps = steps[steps[:, 1] != 0]
    assert np.allclose(ramps[:, 0] * 0.8, 120e-12)
    assert np.allclose(abs(ramps[:, 1]), stream.vddq)


def test_arm_and_run_windows(stream):
    ui = stream.ui_s
    previous_fall = 0.0
    for burst in stream.bursts:
        assert previous_fall < burst.arm_rise_s < burst.preamble_s
        assert previous_fall < burst.run_rise_s < burst.preamble_s
        last_word = burst.first_bit_s + (len(burst.bits) - 16) * ui
        assert last_word < burst.arm_fall_s < burst.first_bit_s + len(burst.bits) * ui
        assert burst.run_fall_s == pytest.approx(burst.end_s + 10e-9)
        previous_fall = burst.run_fall_s
    gap = stream.bursts[1].preamble_s - stream.bursts[0].end_s
    assert gap == pytest.approx(20e-9)


def test_shortest_gap_leaves_the_arm_inside_its_window():
    short = stimulus.build_stream(gap_s=stimulus.MIN_GAP_S)
    first, second = short.bursts
    assert second.preamble_s - first.end_s == pytest.approx(14e-9)
    # arm rises from 3 ns after the postamble until 1 ns before the preamble
    assert first.end_s + 3e-9 < second.arm_rise_s < second.preamble_s - 1e-9
    assert first.run_fall_s < second.run_rise_s
    assert short.stop_s == pytest.approx(stimulus.build_stream().stop_s - 6e-9)


def test_unit_interval_follows_gbps():
    fast = stimulus.build_stream(gbps=2.0)
    burst = fast.bursts[0]
    assert fast.ui_s == pytest.approx(500e-12)
    assert burst.dqs_rise_s[1] - burst.dqs_rise_s[0] == pytest.approx(1e-9)


# -----------------------------------------------------------------------------
# Garbled arguments
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("arguments", [
    dict(gap_s=-1e-9),
    dict(gap_s=10e-9),
    dict(burst_bits=(16, 24)),
    dict(burst_bits=(8,)),
    dict(burst_bits=()),
    dict(seed=0),
    dict(gbps=0),
    dict(edge_s=700e-12),
])
def test_garbled_arguments_raise(arguments):
    with pytest.raises(ValueError):
        stimulus.build_stream(**arguments)


def test_garbled_pwl_raises(tmp_path):
    path = tmp_path / "dq.pwl"
    path.write_text("0 0\n1e-9 0.6 extra\n")
    with pytest.raises(ValueError):
        stimulus.read_pwl(path)
    path.write_text("1e-9 0\n0 0.6\n")
    with pytest.raises(ValueError):
        stimulus.read_pwl(path)
    with pytest.raises(FileNotFoundError):
        stimulus.read_pwl(tmp_path / "absent.pwl")
