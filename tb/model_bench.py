# =============================================================================
# model_bench.py               Model bench: fits, then the logic on the model
# =============================================================================

import os
import subprocess
import sys
from pathlib import Path

import run

ROOT = Path(__file__).resolve().parent.parent

# cases whose figures the model bench reports
CASES = ("full_training", "tracking_settled_grid", "tracking_ramp_bursty", "tracking_ramp_stream",
         "tracking_ramp_reverse", "stream_dither")
TRACKING = ("tracking_grid_ps", "tracking_bursty_ps", "tracking_stream_ps", "tracking_reverse_ps")
LOCK     = ("n1", "headroom_low_ps", "headroom_high_ps")


def read_figures(path):
    """name = value lines that the cases wrote, as floats."""
    path = Path(path)
    if not path.is_file():
        raise run.BenchError(f"the cases wrote no {path.name}")
    figures = {}
    for line in path.read_text().splitlines():
        name, separator, value = line.partition("=")
        if not separator:
            raise run.BenchError(f"{path.name} holds a line that is not name = value: {line!r}")
        try:
            figures[name.strip()] = float(value)
        except ValueError as error:
            raise run.BenchError(f"{path.name} holds {value.strip()!r} for {name.strip()}") from error
    return figures


def worst_tracking(figures):
    missing = [name for name in TRACKING if name not in figures]
    if missing:
        raise run.BenchError(f"no tracking figure from {', '.join(missing)}")
    return max(figures[name] for name in TRACKING)


def worst_phases(figures):
    """Worst error of the even and of the odd phase over the tracking cases."""
    worst = []
    for phase in ("even", "odd"):
        names = [name.replace("_ps", f"_{phase}_ps") for name in TRACKING]
        missing = [name for name in names if name not in figures]
        if missing:
            raise run.BenchError(f"no {phase} tracking figure from {', '.join(missing)}")
        worst.append(max(figures[name] for name in names))
    return tuple(worst)


def lock_figures(figures):
    """N1 and the headroom on both sides of the stage 1 lock code, from full training."""
    missing = [name for name in LOCK if name not in figures]
    if missing:
        raise run.BenchError(f"full training recorded no {', '.join(missing)}")
    return tuple(figures[name] for name in LOCK)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "model"))
    folder.mkdir(parents=True, exist_ok=True)

    # fits at the corner
    fitted = subprocess.run([sys.executable, "-m", "rx.model"], cwd=ROOT)
    fit = folder / "model_fit.json"
    if fitted.returncode != 0 or not fit.is_file():
        print(f"model bench: the fits ended with code {fitted.returncode}", file=sys.stderr)
        return 1

    # the logic on the model
    figures_file = folder / run.FIGURES_FILE
    if figures_file.exists():
        figures_file.unlink()
    env = {"LOGIC_MODEL_FIT": str(fit),
           "LOGIC_MODEL_GBPS": os.environ.get("SIGNOFF_GBPS", "1.6"),
           "LOGIC_MODEL_VDDQ": os.environ.get("SIGNOFF_VDDQ", "0.6")}
    try:
        results = run.run(folder / "logic", "test_logic", testcase=list(CASES), extra_env=env,
                          figures=figures_file)
        cases = run.case_results(results, CASES)
        figures = read_figures(figures_file)
        tracking = worst_tracking(figures)
        even, odd = worst_phases(figures)
        lock_figures(figures)
        if "training_time_us" not in figures:
            raise run.BenchError("full training recorded no training time")
    except (run.BenchError, RuntimeError, SystemExit) as error:
        print(f"model bench: {error}", file=sys.stderr)
        return 1

    for name, passed, message in cases:
        print(f"# case {name:<28} {'pass' if passed else 'FAIL ' + message}")
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    print(f"tracking_even_ps = {even:.4g}")
    print(f"tracking_odd_ps = {odd:.4g}")
    print(f"tracking_error_ps = {tracking:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
