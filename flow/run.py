# =============================================================================
# run.py                       Stock ORFS flow of the logic
# =============================================================================

import argparse
import os
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

from rx.orfs import FlowReportError, flow_figures

ROOT = Path(__file__).resolve().parent.parent
FLOW_DIR = ROOT / "flow"
PLATFORM = "ihp-sg13g2"


# =============================================================================
# Design sources
# =============================================================================

def design_sources(top):
    if top == "rx_top":
        sources = sorted((ROOT / "rtl").glob("*.sv"))
    else:
        sources = [ROOT / "rtl" / f"{top}.sv"]
    missing = [str(path) for path in sources if not path.is_file()]
    if not sources or missing:
        raise FileNotFoundError(f"no sources for {top}: {missing or 'rtl/*.sv is empty'}")
    if not (FLOW_DIR / f"{top}.sdc").is_file():
        raise FileNotFoundError(f"flow/{top}.sdc is missing")
    return sources


def work_folder(argument):
    if argument:
        return Path(argument).resolve()
    if os.environ.get("SIGNOFF_DIR"):
        return Path(os.environ["SIGNOFF_DIR"]).resolve() / "orfs"
    return ROOT / "build" / "flow"


# =============================================================================
# Flow
# =============================================================================

def run_flow(top, sources, work):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not Path(flow_home, "Makefile").is_file():
        raise FileNotFoundError("FLOW_HOME does not hold the ORFS Makefile")

    # Every run starts empty, because make would keep stages whose inputs it
    # does not track (the SDC and this configuration) and reports could be old.
    for stage_folder in ("logs", "objects", "reports", "results"):
        shutil.rmtree(work / stage_folder / PLATFORM / top, ignore_errors=True)
    work.mkdir(parents=True, exist_ok=True)

    # Yosys's abc hangs on a long temporary path, so it gets /tmp. A calling
    # make must not hand its own flags and variables down to the flow's.
    environment = dict(os.environ, TMPDIR="/tmp")
    for name in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL", "MAKEOVERRIDES"):
        environment.pop(name, None)
    command = [
        "make", "-C", flow_home,
        f"DESIGN_CONFIG={FLOW_DIR / 'config.mk'}",
        f"WORK_HOME={work}",
        f"FLOW_DIR={FLOW_DIR}",
        f"FLOW_TOP={top}",
        f"FLOW_SOURCES={' '.join(str(path) for path in sources)}",
        "NUM_CORES=1",
        "finish",
    ]
    log_path = work / "make.log"
    with open(log_path, "w") as log:
        result = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT,
                                env=environment, check=False)
    if result.returncode != 0:
        tail = log_path.read_text(errors="replace").splitlines()[-30:]
        raise RuntimeError("ORFS flow failed, last lines of make.log:\n" + "\n".join(tail))


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run the ORFS flow and print its figures.")
    parser.add_argument("--top", default="rx_top")
    parser.add_argument("--work", help="work folder (default $SIGNOFF_DIR/orfs or build/flow)")
    parser.add_argument("--reports-only", action="store_true",
                        help="read the reports of an earlier run without running the flow")
    arguments = parser.parse_args(argv)

    work = work_folder(arguments.work)
    start_s = time.monotonic()
    try:
        if not arguments.reports_only:
            run_flow(arguments.top, design_sources(arguments.top), work)
        figures = flow_figures(work, PLATFORM, arguments.top)
    except (FileNotFoundError, RuntimeError, FlowReportError) as failure:
        print(f"flow: {failure}", file=sys.stderr)
        return 1

    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"flow: {arguments.top}, {children.ru_utime + children.ru_stime:.0f} s CPU, "
          f"{time.monotonic() - start_s:.0f} s wall, work folder {work}")
    for line in figures.worst_paths:
        print(f"flow: {line}")
    print(f"setup_slack_ns = {figures.setup_slack_ns:.4f}")
    print(f"hold_slack_ns = {figures.hold_slack_ns:.4f}")
    print(f"violations = {figures.violations}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
