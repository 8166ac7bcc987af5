# =============================================================================
# test_channel.py              Channel loss, pulse and output reader
# =============================================================================

import numpy as np
import pytest
import skrf

from rx import channel

PEAK_TOLERANCE     = 0.03
PEAK_TIME_S        = 10e-12
RMS_ERROR_OF_PEAK  = 0.01


@pytest.fixture(scope="module")
def network(tmp_path_factory):
    return channel.ac_network(0, 40e9, 4001, folder=tmp_path_factory.mktemp("ac"))


def thru(frequencies_hz):
    s = np.zeros((len(frequencies_hz), 2, 2), complex)
    s[:, 0, 1] = s[:, 1, 0] = 1
    return skrf.Network(frequency=skrf.Frequency.from_f(frequencies_hz, unit="Hz"), s=s, z0=40)


# -----------------------------------------------------------------------------
# Loss
# -----------------------------------------------------------------------------

def test_loss_at_800mhz(network):
    assert channel.loss_db(network, 800e6) == pytest.approx(4.0, abs=0.25)


def test_loss_rises_with_frequency(network):
    losses = [channel.loss_db(network, f) for f in (100e6, 400e6, 800e6, 1.6e9)]
    assert losses[0] > 0
    assert all(b > a for a, b in zip(losses, losses[1:]))


def test_loss_outside_sweep_raises(network):
    with pytest.raises(ValueError):
        channel.loss_db(network, 50e9)


# -----------------------------------------------------------------------------
# Pulse response
# -----------------------------------------------------------------------------

def test_thru_halves_the_pulse_in_40_ohm():
    t, v = channel.pulse_response(thru(np.arange(0, 40e9 + 1, 10e6)), amplitude_v=1.0, start_s=1e-9)
    assert v.max() == pytest.approx(0.5, abs=0.005)
    assert np.trapezoid(v, t) == pytest.approx(0.5 * channel.UI_S, rel=0.01)


def test_thru_into_pad_termination():
    t, v = channel.pulse_response(thru(np.arange(0, 40e9 + 1, 10e6)), width_s=20e-9,
                                  amplitude_v=0.6, load_ohm=60)
    assert v[np.argmin(abs(t - 10e-9))] == pytest.approx(0.36, abs=0.002)


def test_pad_swing_with_dram_driver(network):
    t, v = channel.pulse_response(network, width_s=30e-9, amplitude_v=0.6, source_ohm=40,
                                  source_f=200e-15, load_ohm=60, load_f=200e-15)
    settled = v[np.argmin(abs(t - 25e-9))]
    assert 0.345 < settled < 0.361


def test_pulse_matches_transient(network, tmp_path):
    t, v = channel.pulse_response(network, start_s=100e-12)
    ts, vs = channel.simulate_pulse(start_s=100e-12, folder=tmp_path)

    peak, peak_sim = np.argmax(v), np.argmax(vs)
    assert vs[peak_sim] == pytest.approx(v[peak], rel=PEAK_TOLERANCE)
    assert abs(ts[peak_sim] - t[peak]) < PEAK_TIME_S

    error = np.interp(ts, t, v) - vs
    assert np.sqrt(np.mean(error ** 2)) < RMS_ERROR_OF_PEAK * v[peak]


def test_pulse_needs_linear_sweep_from_dc():
    with pytest.raises(ValueError):
        channel.pulse_response(thru(np.geomspace(10e6, 5e9, 50)))


# -----------------------------------------------------------------------------
# Output reader
# -----------------------------------------------------------------------------

def test_missing_output_raises(tmp_path):
    with pytest.raises(channel.SimulationError):
        channel.read_wrdata(tmp_path / "absent.txt", 2)


@pytest.mark.parametrize("text", [
    "",
    " time v(out)\n",
    " time v(out)\n 0.0 1.0\n 1e-12 garbage\n",
    " time v(out)\n 0.0 1.0\n 1e-12 1.0 2.0\n",
    " time v(out)\n 0.0 1.0\n 1e-12 nan\n",
    " time v(out)\n 1e-12 1.0\n 0.0 1.0\n",
])
def test_garbled_output_raises(tmp_path, text):
    path = tmp_path / "garbled.txt"
    path.write_text(text)
    with pytest.raises(channel.SimulationError):
        channel.read_wrdata(path, 2)


def test_failed_deck_raises(tmp_path):
    with pytest.raises(channel.SimulationError):
        channel.run_ngspice("broken deck\nx1 a b no_such_cell\n.end\n", tmp_path, "broken")
