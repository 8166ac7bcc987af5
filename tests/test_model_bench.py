# =============================================================================
# test_model_bench.py          Lock figures of the model bench
# =============================================================================

import sys
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tb"))

from model_bench import lock_figures, read_figures  # noqa: E402
from plant import headroom_ps, lock_n1  # noqa: E402
from run import BenchError  # noqa: E402
from rx.model import Drift, Line  # noqa: E402

UI_S = 625e-12


def two_cell_line():
    """Coarse cells of 100 and 200 ps, fine steps of 5 ps, +50 %/V."""
    coarse = Drift(np.array([100e-12, 200e-12]), np.array([0.5, 0.5]), np.array([0.0, 0.0]))
    return Line(coarse, np.arange(16) * 5e-12)


# -----------------------------------------------------------------------------
# Headroom on the line
# -----------------------------------------------------------------------------

def test_headroom_known_answer():
    low, high = headroom_ps(two_cell_line(), 17)
    assert low == pytest.approx(105.0, abs=1e-9)
    assert high == pytest.approx(70.0, abs=1e-9)


def test_headroom_at_the_ends():
    line = two_cell_line()
    assert headroom_ps(line, 0) == pytest.approx((0.0, 175.0), abs=1e-9)
    assert headroom_ps(line, 31) == pytest.approx((175.0, 0.0), abs=1e-9)


def test_headroom_at_nominal_conditions():
    line = two_cell_line()
    assert headroom_ps(line, 17, vdd=1.26) == pytest.approx((105.0 * 1.03, 70.0 * 1.03), abs=1e-9)
    assert headroom_ps(line, 17) != headroom_ps(line, 17, vdd=1.26)


def test_headroom_code_beyond_line_fails():
    with pytest.raises(ValueError):
        headroom_ps(two_cell_line(), 32)


# -----------------------------------------------------------------------------
# N1 of a stage 1 code
# -----------------------------------------------------------------------------

def fixed_model(edge_s):
    """Strobe path with dqs_edge at edge_s + 10 ps a code and 300 ps behind it."""
    return SimpleNamespace(
        ui_s=UI_S,
        dqs_edge_s=lambda codes, vdd, temp: edge_s + codes.dcdl * 10e-12,
        clkbuf=SimpleNamespace(at=lambda vdd, temp: 130e-12),
        instant=SimpleNamespace(at=lambda vdd, temp: 170e-12),
        _pad_strobe_s=lambda: 500e-12,
    )


def test_n1_known_answer():
    # 1,000 + 300 - 500 ps is 1.28 UI at code 0, and 1.28 + 0.8 UI at code 50
    model = fixed_model(1000e-12)
    assert lock_n1(model, 0) == 1
    assert lock_n1(model, 50) == 2
    assert lock_n1(model, 110) == 3


def test_n1_counts_extra_strobe_path():
    model = fixed_model(1000e-12)
    assert lock_n1(model, 50, extra_s=UI_S) == 3
    assert lock_n1(model, 50, extra_s=-UI_S) == 1


# -----------------------------------------------------------------------------
# Figures the bench requires
# -----------------------------------------------------------------------------

def write(tmp_path, text):
    path = tmp_path / "figures.txt"
    path.write_text(text)
    return path


def test_lock_figures_read(tmp_path):
    figures = read_figures(write(tmp_path, "n1 = 3\nheadroom_low_ps = 1014\nheadroom_high_ps = 2573\n"))
    assert lock_figures(figures) == (3, 1014, 2573)


@pytest.mark.parametrize("name", ["n1", "headroom_low_ps", "headroom_high_ps"])
def test_lock_figure_missing_fails(tmp_path, name):
    lines = {"n1": "n1 = 3\n", "headroom_low_ps": "headroom_low_ps = 1014\n",
             "headroom_high_ps": "headroom_high_ps = 2573\n"}
    del lines[name]
    with pytest.raises(BenchError):
        lock_figures(read_figures(write(tmp_path, "".join(lines.values()))))
