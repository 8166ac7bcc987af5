# =============================================================================
# dcdl_boundary.py             Stage 1 coarse boundary step at one corner
# =============================================================================

import argparse
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from rx import dcdl_bench as bench
from rx.deck import ROOT
from rx.spice import Corner, SimulationError, kit_root

LIMITS = ROOT / "signoff" / "rx.limits.toml"
LINE_CELLS = ["cells/dcdl_cell.sp", "cells/dcdl.sp", "cells/dcdl_q.sp", "cells/clkbuf.sp"]

# pulses of a static deck, the last one measured
PULSES = 3

# longer than the line at its first coarse codes at the slow corner
TAIL_S = 2e-9

# Coarse code whose step to the next one is measured. The step from 0,15 to
# 1,0 was the largest boundary step at ss, 10.9 ps, and it needs the shortest line.
BOUNDARY_COARSE = 0

STEP_ROW = "fine_step"


# -----------------------------------------------------------------------------
# Corner and limit
# -----------------------------------------------------------------------------

@dataclass
class Limits:
    corners: dict
    row_max: float


def read_limits(path=LIMITS, row=STEP_ROW):
    """Corners and the max of one row of the locked limits."""
    data = tomllib.loads(Path(path).read_text())
    corners = {entry["name"]: entry for entry in data.get("corner", [])}
    rows = [entry for entry in data.get("spec", []) if entry.get("name") == row]
    if len(rows) != 1 or "max" not in rows[0]:
        raise ValueError(f"{path} has no single {row} row with a max")
    return Limits(corners=corners, row_max=float(rows[0]["max"]))


def header_text(entry):
    """Kit corner libraries, temperature and supply of one [[corner]] entry."""
    models = kit_root() / "libs.tech" / "ngspice" / "models"
    process = entry["process"]
    lines = [
        f"* {entry['name']}",
        f".lib {models / 'cornerMOSlv.lib'} mos_{process}",
        f".lib {models / 'cornerMOShv.lib'} mos_{process}",
        f".lib {models / 'cornerRES.lib'} res_{entry.get('res', 'typ')}",
        f".lib {models / 'cornerCAP.lib'} cap_{entry.get('cap', 'typ')}",
        f".lib {models / 'cornerHBT.lib'} hbt_{entry.get('hbt', 'typ')}",
        f".lib {models / 'cornerDIO.lib'} dio_{process}",
        f".temp {entry['temp']}",
        f".param vdd={entry['vdd']}",
    ]
    lines += [f".param {name}={value}" for name, value in entry.get("params", {}).items()]
    return "\n".join(lines) + "\n"


def corner_for(entry, folder, cells=LINE_CELLS):
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text(header_text(entry))
    netlist = folder / "cells.spice"
    netlist.write_text("\n".join((ROOT / name).read_text() for name in cells))
    params = entry.get("params", {})
    return Corner(name=entry["name"], vdd=float(entry["vdd"]), temp=float(entry["temp"]),
                  vddq=float(params["vddq"]), gbps=float(params["gbps"]),
                  header=header, netlist=netlist, folder=folder)


# -----------------------------------------------------------------------------
# Static delays
# -----------------------------------------------------------------------------

def static_delay(corner, coarse, fine):
    """Delay of the last of PULSES rising edges at one static code."""
    period_s = corner.tck_s
    strobe = bench.strobe_points(PULSES, period_s, corner.vdd)
    stop_s = bench.edge_times(PULSES, period_s)[1][-1] + TAIL_S
    text = bench.line_deck(corner, f"dcdl delay at code {coarse},{fine}", strobe,
                           bench.static_sources(coarse, fine), stop_s, ["v(in)", "v(edge)"],
                           bench.line_cells(coarse))
    raw, _ = bench.run_line(text, corner.folder, f"code{coarse}_{fine}")
    delays = bench.edge_delays(raw["time"], raw["v(in)"], raw["v(edge)"], corner.vdd, PULSES)
    return float(delays[-1])


def boundary_step_ps(before_s, after_s):
    step = (after_s - before_s) * 1e12
    if not np.isfinite(step):
        raise ValueError("boundary step is not finite")
    return step


def main(argv=None):
    parser = argparse.ArgumentParser(description="Stage 1 coarse boundary step at one corner")
    parser.add_argument("--corner", required=True)
    parser.add_argument("--out", required=True, type=Path)
    args = parser.parse_args(argv)

    limits = read_limits()
    if args.corner not in limits.corners:
        raise ValueError(f"no corner {args.corner} in {LIMITS}")
    corner = corner_for(limits.corners[args.corner], args.out.resolve())

    last = static_delay(corner, BOUNDARY_COARSE, bench.FINE - 1)
    first = static_delay(corner, BOUNDARY_COARSE + 1, 0)
    step = boundary_step_ps(last, first)
    print(f"boundary_step_ps = {step:.4g}")
    if not 0 < step <= limits.row_max:
        print(f"dcdl: step from code {BOUNDARY_COARSE},{bench.FINE - 1} to {BOUNDARY_COARSE + 1},0 is "
              f"{step:.2f} ps at {args.corner}, outside 0 to {limits.row_max:g} ps of {STEP_ROW}")
        return 1
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SimulationError, ValueError, OSError, KeyError) as failure:
        print(f"dcdl boundary: {failure}", file=sys.stderr)
        sys.exit(2)
