# =============================================================================
# model_bench.py               Model bench: fits, then the logic on the model
# =============================================================================

import argparse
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
        if not separator or not name.strip().isidentifier():
            raise run.BenchError(f"{path.name} holds a line that is not name = value: {line!r}")
        try:
            figures[name.strip()] = float(value)
        except ValueError as error:
            raise run.BenchError(f"{path.name} holds {value.strip()!r} for {name.strip()}") from error
    return figures


def case_figures(cases, files):
    """Figures of the cases that passed, each read from its own case's file.

    A failed case's figures are dropped, so that no row takes a value from a
    case whose checks did not all pass.
    """
    figures = {}
    for name, passed, _ in cases:
        if not passed:
            continue
        for figure, value in read_figures(files[name]).items():
            if figure in figures:
                raise run.BenchError(f"{figure} was recorded by two cases")
            figures[figure] = value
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


def report(cases, figures):
    """Lines to print and the reason the bench fails, or None.

    Full training's own figures are required, so a failed training prints no
    figure. A failed tracking case leaves the tracking row without one.
    """
    lines = [f"# case {name:<28} {'pass' if passed else 'FAIL ' + message}" for name, passed, message in cases]
    try:
        lock_figures(figures)
        if "training_time_us" not in figures:
            raise run.BenchError("full training recorded no training time")
    except run.BenchError as error:
        return lines, str(error)
    lines += [f"{name} = {value:.4g}" for name, value in figures.items()]
    try:
        even, odd = worst_phases(figures)
        lines += [f"tracking_even_ps = {even:.4g}", f"tracking_odd_ps = {odd:.4g}"]
    except run.BenchError as error:
        lines.append(f"# {error}, so no tracking_even_ps or tracking_odd_ps")
    try:
        lines.append(f"tracking_error_ps = {worst_tracking(figures):.4g}")
    except run.BenchError as error:
        lines.append(f"# {error}, so no tracking_error_ps")
    return lines, None


def logic_on_model(folder, fit, cases=CASES):
    """The cases on the fitted model; each case records its figures in a file of its own."""
    env = {"LOGIC_MODEL_FIT": str(fit),
           "LOGIC_MODEL_GBPS": os.environ.get("SIGNOFF_GBPS", "1.6"),
           "LOGIC_MODEL_VDDQ": os.environ.get("SIGNOFF_VDDQ", "0.6")}
    files = {case: run.figures_path(folder, case) for case in cases}
    for path in files.values():
        if path.exists():
            path.unlink()
    results = run.run(folder / "logic", "test_logic", testcase=list(cases), extra_env=env, figures=folder)
    outcome = run.case_results(results, cases)
    return outcome, case_figures(outcome, files)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Model bench: fits, then the logic on the model")
    parser.add_argument("--fit", type=Path, help="a model_fit.json to run the logic on, in place of the fits")
    parser.add_argument("--case", action="append", choices=CASES, help="run these cases alone")
    arguments = parser.parse_args(argv)

    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "model"))
    folder.mkdir(parents=True, exist_ok=True)

    # fits at the corner
    fit = arguments.fit
    if fit is None:
        fitted = subprocess.run([sys.executable, "-m", "rx.model"], cwd=ROOT)
        fit = folder / "model_fit.json"
        if fitted.returncode != 0 or not fit.is_file():
            print(f"model bench: the fits ended with code {fitted.returncode}", file=sys.stderr)
            return 1
    elif not fit.is_file():
        print(f"model bench: no model fit {fit}", file=sys.stderr)
        return 1

    # the logic on the model
    try:
        cases, figures = logic_on_model(folder, fit.resolve(), tuple(arguments.case or CASES))
    except (run.BenchError, RuntimeError, SystemExit) as error:
        print(f"model bench: {error}", file=sys.stderr)
        return 1
    lines, error = report(cases, figures)
    print("\n".join(lines))
    if error:
        print(f"model bench: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
