# =============================================================================
# run.py                       Logic bench on Icarus through cocotb
# =============================================================================

import argparse
import os
import sys
from pathlib import Path
from xml.etree import ElementTree

from cocotb_tools.runner import get_runner

ROOT = Path(__file__).resolve().parent.parent
SOURCES = sorted((ROOT / "rtl").glob("*.sv"))
TOPLEVEL = "rx_top"
UNKNOWN_FILE = "unknown_outputs.txt"
FIGURES_SUFFIX = ".figures.txt"


class BenchError(RuntimeError):
    pass


# -----------------------------------------------------------------------------
# Results
# -----------------------------------------------------------------------------

def case_results(results_xml, selected=None):
    """Return [(name, passed, message)] for every test case in a cocotb results file.

    With `selected`, the cases left out on purpose are dropped, and every
    selected case must be there.
    """
    path = Path(results_xml)
    if not path.is_file():
        raise BenchError(f"no results file {path}: the simulation ended abnormally")
    try:
        tree = ElementTree.parse(path)
    except ElementTree.ParseError as error:
        raise BenchError(f"results file {path} cannot be read: {error}") from error

    cases = []
    for case in tree.iter("testcase"):
        name = case.get("name")
        if not name:
            raise BenchError(f"results file {path} holds a test case without a name")
        if selected and name not in selected:
            continue
        problems = list(case.iter("failure")) + list(case.iter("error"))
        skipped = list(case.iter("skipped"))
        if skipped:
            raise BenchError(f"case {name} was skipped, and a skipped case is not a pass")
        message = "; ".join((problem.get("error_msg") or problem.get("message") or problem.text or "failed")
                            .strip().splitlines()[0] for problem in problems)
        cases.append((name, not problems, message))
    if not cases:
        raise BenchError(f"results file {path} holds no test case")
    missing = set(selected or ()) - {case[0] for case in cases}
    if missing:
        raise BenchError(f"results file {path} lacks the cases {', '.join(sorted(missing))}")
    return cases


def figures_path(folder, case):
    """The file in which a case records its figures."""
    return Path(folder) / f"{case}{FIGURES_SUFFIX}"


def unknown_count(path):
    """Return the count of unknown output bits that the reset case wrote."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"the reset case wrote no {path.name}")
    text = path.read_text().strip()
    try:
        count = int(text)
    except ValueError as error:
        raise BenchError(f"{path.name} holds {text!r}, not a count") from error
    if count < 0:
        raise BenchError(f"{path.name} holds a negative count {count}")
    return count


# -----------------------------------------------------------------------------
# Build and run
# -----------------------------------------------------------------------------

def run(folder, module, testcase=None, extra_env=None, figures=None):
    """Build the logic and run the cases; each case records its figures in the folder `figures`."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    build = folder / "sim_build"
    runner = get_runner("icarus")
    runner.build(
        sources=SOURCES,
        hdl_toplevel=TOPLEVEL,
        build_args=["-g2012"],
        build_dir=build,
        timescale=("1ns", "1ps"),
        always=True,
        log_file=folder / "build.log",
    )

    env = {"PYTHONPATH": os.pathsep.join([str(ROOT / "tb"), str(ROOT)]), "LOGIC_BENCH_DIR": str(folder),
           "LOGIC_FIGURES_DIR": str(figures or folder)}
    env.update(extra_env or {})
    results = folder / "results.xml"
    if results.exists():
        results.unlink()
    runner.test(
        test_module=module,
        hdl_toplevel=TOPLEVEL,
        testcase=testcase,
        build_dir=build,
        test_dir=folder,
        results_xml=str(results),
        extra_env=env,
        seed=1,
        log_file=folder / "sim.log",
    )
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--case", action="append", help="run these cases alone")
    parser.add_argument("--require-pass", action="store_true", help="exit non-zero when a case fails")
    parser.add_argument("--trace", metavar="CASE", help="run one model case with vote and code traces")
    arguments = parser.parse_args(argv)

    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic"))
    folder.mkdir(parents=True, exist_ok=True)
    unknown_file = folder / UNKNOWN_FILE
    for stale in (unknown_file, *folder.glob(f"*{FIGURES_SUFFIX}")):
        if stale.exists():
            stale.unlink()

    if arguments.trace:
        arguments.case = [arguments.trace]
    try:
        if arguments.trace:
            results = run(folder, "trace_loop", testcase=arguments.case, extra_env={"TRACE_CASE": arguments.trace})
        else:
            results = run(folder, "test_logic", testcase=arguments.case)
        cases = case_results(results, arguments.case)
        unknown = unknown_count(unknown_file) if not arguments.case or "reset_with_unknown_inputs" in arguments.case else None
    except (BenchError, RuntimeError, SystemExit) as error:
        print(f"logic bench: {error}", file=sys.stderr)
        return 1

    failures = [case for case in cases if not case[1]]
    for name, passed, message in cases:
        print(f"case {name:<40} {'pass' if passed else 'FAIL ' + message}")
    print(f"cases = {len(cases)}")
    print(f"failures = {len(failures)}")
    if unknown is not None:
        print(f"unknown_outputs = {unknown}")
    return 1 if arguments.require_pass and failures else 0


if __name__ == "__main__":
    sys.exit(main())
