# =============================================================================
# model_row.py                 Tracking row of the model at one corner
# =============================================================================

import argparse
import math
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

from rx.dcdl_boundary import corner_for, read_limits
from rx.deck import ROOT
from rx.spice import SimulationError

CONFIG = ROOT / "signoff" / "rx.toml"
BENCH  = ROOT / "tb" / "model_bench.py"
ROW    = "tracking"
FIGURE = "tracking_error_ps"


def cell_files(config=CONFIG):
    """Schematic files of every cell of the configuration, each once, relative to the project."""
    data = tomllib.loads(Path(config).read_text())
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    files = []
    for cell in data.get("cell", []):
        names = cell["schematic"] if isinstance(cell["schematic"], list) else [cell["schematic"]]
        files += [name.replace("$PDK_ROOT", pdk) for name in names]
    if not files:
        raise ValueError(f"{config} lists no cell")
    return list(dict.fromkeys(files))


def printed_figure(text, name=FIGURE):
    """The last value printed as name = number."""
    values = re.findall(rf"^{name}\s*=\s*(\S+)\s*$", text, flags=re.M)
    if not values:
        raise SimulationError(f"the model bench printed no {name}")
    try:
        value = float(values[-1])
    except ValueError:
        value = math.nan
    if not math.isfinite(value):
        raise SimulationError(f"the model bench printed {values[-1]!r} for {name}")
    return value


def failed_cases(text):
    """(name, message) of every case that the model bench printed as failed."""
    return re.findall(r"^# case (\S+)\s+FAIL (.*)$", text, flags=re.M)


def verdict(text, corner, limit):
    """Lines to print and the exit code of the row, from the model bench's output."""
    # The bench drops the figures of a failed case, so a tracking case that
    # failed leaves no figure and misses the row.
    failed = failed_cases(text)
    if failed and not re.search(rf"^{FIGURE}\s*=", text, flags=re.M):
        lines = [f"model: case {name} failed at {corner}: {message}" for name, message in failed]
        return lines + [f"model: no {FIGURE} at {corner}, so the {limit:g} ps of {ROW} is not met"], 1

    tracking = printed_figure(text)
    lines = [f"{FIGURE} = {tracking:.4g}"]
    if not 0 <= tracking <= limit:
        return lines + [f"model: tracking {tracking:.1f} ps at {corner}, over {limit:g} ps of {ROW}"], 1
    return lines, 0


def bench_environment(entry, corner):
    params = entry.get("params", {})
    environment = dict(os.environ)
    environment.update({
        "SIGNOFF_DIR": str(corner.folder), "SIGNOFF_HEADER": str(corner.header),
        "SIGNOFF_NETLIST": str(corner.netlist), "SIGNOFF_CORNER": entry["name"],
        "SIGNOFF_PROCESS": entry["process"], "SIGNOFF_VDD": str(entry["vdd"]),
        "SIGNOFF_TEMP": str(entry["temp"]), "SIGNOFF_SEED": "1",
    })
    environment.update({f"SIGNOFF_{name.upper()}": str(value) for name, value in params.items()})
    return environment


def main(argv=None):
    parser = argparse.ArgumentParser(description="Tracking row of the model bench at one corner")
    parser.add_argument("--corner", required=True)
    parser.add_argument("--out", required=True, type=Path)
    args = parser.parse_args(argv)

    limits = read_limits(row=ROW)
    if args.corner not in limits.corners:
        raise ValueError(f"no corner {args.corner} in the limits")
    entry = limits.corners[args.corner]
    corner = corner_for(entry, args.out.resolve(), cell_files())

    # the model bench as sign-off runs it, one process
    result = subprocess.run([sys.executable, str(BENCH)], cwd=ROOT, env=bench_environment(entry, corner),
                            capture_output=True, text=True)
    (corner.folder / "model_bench.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise SimulationError(f"the model bench ended with code {result.returncode}, see model_bench.log")

    lines, code = verdict(result.stdout, args.corner, limits.row_max)
    print("\n".join(lines))
    return code

if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SimulationError, ValueError, OSError, KeyError) as failure:
        print(f"model row: {failure}", file=sys.stderr)
        sys.exit(2)
