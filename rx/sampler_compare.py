# =============================================================================
# sampler_compare.py           dq_sampler schematic against extraction
# =============================================================================

import argparse
import csv
import json
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ["tt", "ss", "ff"]
NETLISTS = ["schematic", "extracted"]


class CompareError(RuntimeError):
    pass


# -----------------------------------------------------------------------------
# Runs
# -----------------------------------------------------------------------------

def commands(out, netlists=NETLISTS):
    """Every signoff sim that the table reads, as (folder, command)."""
    runs = []
    for netlist in netlists:
        flag = ["--schematic"] if netlist == "schematic" else []
        for corner in CORNERS:
            folder = out / f"{netlist}-lane-{corner}"
            runs.append((folder, ["signoff", "sim", "signoff/rx.toml", "lane", "--corner", corner,
                                  "--at", "gbps=1.6", "--out", str(folder)] + flag))
            folder = out / f"{netlist}-sampler-{corner}"
            runs.append((folder, ["signoff", "sim", "signoff/dq_sampler.toml", "sampler", "--corner", corner,
                                  "--out", str(folder)] + flag))
        folder = out / f"{netlist}-offset"
        runs.append((folder, ["signoff", "sim", "signoff/rx.toml", "offset", "--corner", "tt",
                              "--samples", "30", "--out", str(folder)] + flag))
    return runs


def run_all(out, jobs, netlists=NETLISTS):
    def one(run):
        folder, command = run
        folder.mkdir(parents=True, exist_ok=True)
        with open(folder.with_suffix(".log"), "w") as log:
            return subprocess.run(command, cwd=ROOT, stdout=log, stderr=subprocess.STDOUT).returncode

    runs = commands(out, netlists)
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        codes = list(pool.map(one, runs))
    return [folder.name for (folder, _), code in zip(runs, codes) if code != 0]


# -----------------------------------------------------------------------------
# Reading
# -----------------------------------------------------------------------------

def read_json(path):
    try:
        return json.loads(Path(path).read_text())
    except FileNotFoundError:
        raise CompareError(f"missing {path}") from None
    except json.JSONDecodeError as error:
        raise CompareError(f"garbled {path}: {error}") from None


def printed(log_path, bench, corner):
    """Figures that signoff sim printed for one bench and corner."""
    try:
        text = Path(log_path).read_text()
    except FileNotFoundError:
        raise CompareError(f"missing {log_path}") from None
    for line in text.splitlines():
        if line.startswith(f"{bench} {corner}: "):
            values = {}
            for item in line.split(": ", 1)[1].split(", "):
                name, _, value = item.partition("=")
                try:
                    values[name] = float(value)
                except ValueError:
                    continue
            return values
    raise CompareError(f"{log_path} holds no figures of {bench} at {corner}")


def residuals(values_csv):
    """Residual offsets of the mismatch samples, in mV."""
    try:
        rows = list(csv.DictReader(open(values_csv)))
    except FileNotFoundError:
        raise CompareError(f"missing {values_csv}") from None
    found = [float(row["value"]) for row in rows
             if row.get("row") == "offset_residual" and "sample" in row.get("where", "")]
    if len(found) != 30:
        raise CompareError(f"{values_csv} holds {len(found)} residual samples, not 30")
    return found


def figures(out, netlist, corner):
    lane = read_json(out / f"{netlist}-lane-{corner}" / "spec" / "lane" / f"{corner}_gbps_1.6" / "figures.json")
    fit = read_json(out / f"{netlist}-lane-{corner}" / "spec" / "lane" / f"{corner}_gbps_1.6" / "model_fit.json")["values"]
    trim = printed(out / f"{netlist}-sampler-{corner}.log", "sampler", corner)
    row = {
        "preamp_gain": fit["preamp_ac_gain"],
        "preamp_pole_ghz": fit["preamp_ac_pole_hz"] / 1e9,
        "instant_ps": fit["slicer_instant_s"] * 1e12,
        "aperture_ps": fit["slicer_aperture_s"] * 1e12,
        "trim_down_mv": min(trim["trim_down_even_mv"], trim["trim_down_odd_mv"]),
        "trim_up_mv": min(trim["trim_up_even_mv"], trim["trim_up_odd_mv"]),
        "energy_dq": lane["energy_dq_pj_per_bit"],
        "energy": lane["energy_pj_per_bit"],
        "errors": f"{lane['errors']:g} of {lane['bits']:g}",
        "sample_even_ps": lane["sample_even_ps"],
        "sample_odd_ps": lane["sample_odd_ps"],
    }
    if corner == "tt":
        found = residuals(out / f"{netlist}-offset" / "spec" / "values.csv")
        row["residual_mean_mv"] = sum(found) / len(found)
        row["residual_worst_mv"] = max(found)
    return row


# -----------------------------------------------------------------------------
# Table
# -----------------------------------------------------------------------------

ROWS = [
    ("preamp_gain",       "Preamplifier gain, small signal",           "",       "{:.2f}"),
    ("preamp_pole_ghz",   "Preamplifier bandwidth (-3 dB)",             "GHz",    "{:.2f}"),
    ("instant_ps",        "Slicer sampling instant after its clock",    "ps",     "{:.1f}"),
    ("aperture_ps",       "Slicer aperture",                            "ps",     "{:.1f}"),
    ("trim_down_mv",      "Trim range down at the pad, smaller slicer", "mV",     "{:.1f}"),
    ("trim_up_mv",        "Trim range up at the pad, smaller slicer",   "mV",     "{:.1f}"),
    ("residual_mean_mv",  "Residual offset at the pad, mean of 30",     "mV",     "{:.2f}"),
    ("residual_worst_mv", "Residual offset at the pad, worst of 30",    "mV",     "{:.2f}"),
    ("energy_dq",         "Energy of the DQ path",                      "pJ/bit", "{:.3f}"),
    ("energy",            "Energy of the lane",                         "pJ/bit", "{:.3f}"),
    ("errors",            "Lane PRBS7 errors of bits compared",         "",       "{}"),
    ("sample_even_ps",    "Lane even sampling instant from eye centre", "ps",     "{:+.1f}"),
    ("sample_odd_ps",     "Lane odd sampling instant from eye centre",  "ps",     "{:+.1f}"),
]


def table(values):
    """RST grid of the rows against corner and netlist."""
    header = ["Figure", "Unit"] + [f"{corner} {netlist[:3]}." for corner in CORNERS for netlist in NETLISTS]
    lines = []
    for key, label, unit, form in ROWS:
        cells = [label, unit]
        for corner in CORNERS:
            for netlist in NETLISTS:
                value = values[netlist][corner].get(key)
                cells.append("" if value is None else form.format(value))
        lines.append(cells)
    widths = [max(len(row[i]) for row in [header] + lines) for i in range(len(header))]
    rule = "  ".join("=" * width for width in widths)
    text = ["  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip() for row in [header] + lines]
    return "\n".join([rule, text[0], rule] + text[1:] + [rule])


def document(values, commit):
    return "\n".join([
        ".. Generated by make sampler-compare (rx/sampler_compare.py); do not edit.",
        "",
        "dq_sampler figures, schematic and extraction",
        "============================================",
        "",
        f"The table below was made by ``make sampler-compare`` on {commit}. Every figure",
        "is a transistor simulation: the schematic columns (sch.) simulate the",
        "hand-written cells, the extracted columns (ext.) the capacitance-only",
        "extraction of the drawn dq_sampler, which the lane also uses for PD1. All",
        "other blocks of the lane are schematic in both. Gain, bandwidth, sampling",
        "instant and aperture are the lane's own block fits, trim ranges come from",
        "the offset bench as the sampler bench of signoff/dq_sampler.toml runs it,",
        "residual offsets from its 30-sample mismatch run at tt in signoff/rx.toml,",
        "and energy, errors and sampling instants from the lane at 1.6 Gb/s.",
        "",
        table(values),
        "",
    ])


def main(argv=None):
    parser = argparse.ArgumentParser(description="dq_sampler schematic against extraction")
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "sampler-compare")
    parser.add_argument("--jobs", type=int, default=3)
    parser.add_argument("--table-only", action="store_true")
    parser.add_argument("--netlist", choices=NETLISTS, action="append",
                        help="run only these netlists' simulations (default: both)")
    parser.add_argument("--doc", type=Path, default=ROOT / "doc" / "dq_sampler_compare.rst")
    args = parser.parse_args(argv)
    if not args.table_only:
        failed = run_all(args.out, args.jobs, args.netlist or NETLISTS)
        if failed:
            print(f"runs with a non-zero exit: {', '.join(failed)}", file=sys.stderr)
    try:
        values = {netlist: {corner: figures(args.out, netlist, corner) for corner in CORNERS}
                  for netlist in NETLISTS}
    except CompareError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                            text=True).stdout.strip() or "an unknown commit"
    args.doc.write_text(document(values, commit))
    print(f"wrote {args.doc}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
