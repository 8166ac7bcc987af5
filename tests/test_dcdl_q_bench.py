# =============================================================================
# test_dcdl_q_bench.py         Figures of the dcdl_q segment bench
# =============================================================================

import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "dcdl_q.sp"
VDD = 1.2


def figures_block():
    text = BENCH.read_text()
    start = text.index("let steps = ")
    return text[start:text.index(".endc", start)]


def segment_delays_ps(boundaries, fine_ps=4.0, base_ps=200.0):
    """Delays of 64 codes with equal fine steps and the given boundary steps."""
    delays = [base_ps]
    for code in range(1, 64):
        delays.append(delays[-1] + (fine_ps if code % 16 else boundaries[code // 16 - 1]))
    return delays


def run_figures(tmp_path, delays, codes_run=64, sel_moved=True, fine_moved=True):
    ngspice = shutil.which("ngspice")
    if not ngspice:
        pytest.fail("ngspice must be installed to test the dcdl_q bench")
    # The operating point keeps batch mode from ending with no analysis run.
    lines = ["figures of the dcdl_q bench on given delays", "v1 a 0 1", "r1 a 0 1", ".control",
             "op", f"let half = {VDD / 2}", "let delays = vector(64)",
             "let sel_seen = vector(64) * 0", "let fine_seen = vector(64) * 0",
             f"let codes_run = {codes_run}"]
    lines += [f"let delays[{code}] = {value}" for code, value in enumerate(delays)]
    if sel_moved:
        lines.append(f"let sel_seen[63] = {3 * VDD}")
    if fine_moved:
        lines.append(f"let fine_seen[15] = {3 * VDD}")
    deck = tmp_path / "figures.sp"
    deck.write_text("\n".join(lines) + "\n" + figures_block() + ".endc\n.end\n")
    result = subprocess.run([ngspice, "-b", deck.name], cwd=tmp_path, capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        match = re.fullmatch(r"\s*(\w+_ps) = ([-+0-9.e]+)\s*", line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return result.returncode, figures, result.stdout


# -----------------------------------------------------------------------------
# Known answers
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("boundaries", [(10.0, 4.0, -3.0), (-3.0, 4.0, 10.0)])
def test_boundary_steps_in_both_orders(tmp_path, boundaries):
    code, figures, _ = run_figures(tmp_path, segment_delays_ps(boundaries))
    assert code == 0
    assert figures["boundary_step_max_ps"] == pytest.approx(10.0)
    assert figures["boundary_step_least_ps"] == pytest.approx(-3.0)
    assert figures["step_max_ps"] == pytest.approx(10.0)
    assert figures["step_least_ps"] == pytest.approx(-3.0)
    assert figures["seg_min_ps"] == pytest.approx(200.0)
    assert figures["seg_max_ps"] == pytest.approx(200.0 + 60 * 4.0 + 11.0)


def test_fine_steps_set_the_least_step_between_boundaries(tmp_path):
    code, figures, _ = run_figures(tmp_path, segment_delays_ps((6.0, 7.0, 8.0)))
    assert code == 0
    assert figures["step_least_ps"] == pytest.approx(4.0)
    assert figures["boundary_step_least_ps"] == pytest.approx(6.0)
    assert figures["boundary_step_max_ps"] == pytest.approx(8.0)


# -----------------------------------------------------------------------------
# Runs that must fail
# -----------------------------------------------------------------------------

def test_missing_code_fails(tmp_path):
    code, _, output = run_figures(tmp_path, segment_delays_ps((5.0, 5.0, 5.0)), codes_run=63)
    assert code != 0
    assert "not every code was run" in output


@pytest.mark.parametrize("moved, message", [(dict(sel_moved=False), "coarse select did not move"),
                                            (dict(fine_moved=False), "fine code did not move")])
def test_code_bits_that_do_not_move_fail(tmp_path, moved, message):
    code, _, output = run_figures(tmp_path, segment_delays_ps((5.0, 5.0, 5.0)), **moved)
    assert code != 0
    assert message in output


def test_flat_delay_fails(tmp_path):
    code, _, output = run_figures(tmp_path, [200.0] * 64)
    assert code != 0
    assert "did not rise" in output
