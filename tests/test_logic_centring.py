# =============================================================================
# test_logic_centring.py       Centring figures of the logic bench
# =============================================================================

import sys
from pathlib import Path
from types import SimpleNamespace

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tb"))

from test_logic import assert_within_half_split, phase_means_ps, split_steps_ps  # noqa: E402


class LinearModel:
    """Taps that move 6 ps (even) and 4 ps (odd) for each code of a to c."""

    def tap_instants(self, stage1, segments, vdd, temp):
        a, b, c, _ = segments
        return (stage1 * 7e-12 + a * 6e-12, stage1 * 7e-12 + (a + b + c) * 4e-12)


def plant_with(samples=(), model=None):
    return SimpleNamespace(samples=list(samples), analog=SimpleNamespace(plant=model))


# -----------------------------------------------------------------------------
# Phase means
# -----------------------------------------------------------------------------

def test_phase_means_kept_apart():
    plant = plant_with([(0, 0, 2e-12), (1, 1, -6e-12), (2, 0, 4e-12), (3, 1, -2e-12)])
    assert phase_means_ps(plant) == pytest.approx([3.0, -4.0])


def test_phase_means_from_index():
    plant = plant_with([(0, 0, 50e-12), (0, 1, 50e-12), (0, 0, 1e-12), (0, 1, -1e-12)])
    assert phase_means_ps(plant, since=2) == pytest.approx([1.0, -1.0])


def test_phase_means_missing_phase_fails():
    with pytest.raises(AssertionError):
        phase_means_ps(plant_with([(0, 0, 1e-12)]))


# -----------------------------------------------------------------------------
# Split steps
# -----------------------------------------------------------------------------

def test_split_steps_signed_per_phase():
    steps = split_steps_ps(plant_with(model=LinearModel()), stage1=58, base=23)
    assert steps == pytest.approx([6.0, 4.0])


# -----------------------------------------------------------------------------
# Half a split step
# -----------------------------------------------------------------------------

def test_half_split_met():
    assert_within_half_split([("even", 3.0, 6.2), ("odd", -3.0, 6.2)])


@pytest.mark.parametrize("phases", [
    [("even", 2.0, 6.2), ("odd", -4.0, 6.2)],
    [("even", -4.0, 6.2), ("odd", 2.0, 6.2)],
])
def test_half_split_missed_in_either_phase(phases):
    with pytest.raises(AssertionError):
        assert_within_half_split(phases)
