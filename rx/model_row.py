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
    tracking = printed_figure(result.stdout)
    print(f"{FIGURE} = {tracking:.4g}")
    if not 0 <= tracking <= limits.row_max:
        print(f"model: tracking {tracking:.1f} ps at {args.corner}, over {limits.row_max:g} ps of {ROW}")
        return 1
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SimulationError, ValueError, OSError, KeyError) as failure:
        print(f"model row: {failure}", file=sys.stderr)
        sys.exit(2)
