# =============================================================================
# run.py                       Block benches at the crossed corners
# =============================================================================

import argparse
import datetime
import json
import os
import re
import shutil
import signal
import subprocess
import sys
import time
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# longest first by default, so the delay lines do not finish last
BENCHES = ["dcdl_q", "dcdl", "dcdl_edge", "deser", "sampler", "offset", "pd2", "dqs_gate", "dqs_rx", "clkbuf"]
CORNERS = ["ss_cold", "ff_hot_low", "tt_wcs", "tt_bcs"]

# The crossings of process with supply and temperature run first, in the order
# of the benches given. The typical ones differ from tt only in the kit's
# passives, and run after them in reverse order, so a deadline stops the
# fewest runs.
FIRST_CORNERS = ["ss_cold", "ff_hot_low"]

POINT = re.compile(r"^(?P<bench>\w[\w-]*) (?P<corner>\w+): (?P<text>.*)$")
FIGURES = re.compile(r"^\w+=\S+(?:, \w+=\S+)*$")
# signoff shortens a long figure line to its first figures and a count
SHORTENED = re.compile(r"^(?P<pairs>.*) and (?P<count>\d+) more$")
ROW = re.compile(r"^row (?P<row>\w+), (?P<status>[^:]+): (?P<text>.*)$")


def run_order(points):
    benches = list(dict.fromkeys(bench for bench, _ in points))

    def key(point):
        bench, corner = point
        return (0, benches.index(bench)) if corner in FIRST_CORNERS else (1, -benches.index(bench))
    return sorted(points, key=key)


# -----------------------------------------------------------------------------
# Own checks of the benches
# -----------------------------------------------------------------------------

def strobe_period_ps(corner):
    return 2e3 / corner["params"]["gbps"]


def below_half_supply(name):
    return (f"{name} below half the supply", lambda values, corner: values[name] < corner["vdd"] / 2)


def equals(name, count):
    return (f"{name} = {count}", lambda values, corner: values[name] == count)


# Four segments at the lowest code must fit in one strobe period, and at the
# highest code reach past it, or stage 2 has no rising edge to lock to.
def stage2_lock(values, corner):
    return 4 * values["seg_min_ps"] <= strobe_period_ps(corner) <= 4 * values["seg_max_ps"]


CHECKS = {
    "sampler": [equals("errors_even", 0), equals("errors_odd", 0)],
    "deser": [equals("word_errors", 0), equals("missing_words", 0)],
    "dqs_gate": [equals("edges_read1", 11), equals("edges_seamless", 19), equals("edges_read3", 11),
                 equals("short_pulses", 0)],
    "dqs_rx": [below_half_supply("idle_out_v")],
    "dcdl_q": [("4 x seg_min_ps <= tCK <= 4 x seg_max_ps", stage2_lock)],
    "dcdl_edge": [equals("edges_in", 10), equals("edges_lost", 0)],
}


# -----------------------------------------------------------------------------
# Configuration
# -----------------------------------------------------------------------------

def load_config(path, root):
    """Merge a configuration with its includes, lists added up as signoff does."""
    data = tomllib.loads((root / path).read_text())
    merged = {}
    include = data.pop("include", [])
    for name in [include] if isinstance(include, str) else include:
        for key, value in load_config(name, root).items():
            merged[key] = merged.get(key, []) + value if isinstance(value, list) else value
    for key, value in data.items():
        merged[key] = merged.get(key, []) + value if isinstance(value, list) else value
    return merged


def printed_names(deck_text):
    """Names on the print lines of a deck, in order."""
    names = []
    for line in deck_text.splitlines():
        match = re.match(r"\s*print\s+(.*)", line, re.I)
        if match:
            names += [word for word in match[1].split() if re.fullmatch(r"[A-Za-z_]\w*", word)]
    return list(dict.fromkeys(names))


def sampled_rows(config, bench):
    """Rows of the bench that only a mismatch run judges, so --samples 0 leaves them out."""
    return [row for row in config.get("spec", [])
            if row["figure"].split(".")[0] == bench and "samples" in row and not row.get("stretch")]


# -----------------------------------------------------------------------------
# Reading signoff sim
# -----------------------------------------------------------------------------

def number(text):
    try:
        return float(text)
    except ValueError:
        return None


def read_output(text, bench, corner):
    """Figures, fault, rows and error of one `signoff sim` of one bench at one corner."""
    found = {"figures": {}, "fault": "", "rows": {}, "error": ""}
    seen = False
    for line in text.splitlines():
        point, row = POINT.match(line), ROW.match(line)
        if line.startswith("SIGNOFF ERROR"):
            found["error"] = line
        elif row:
            status = row["status"]
            found["rows"][row["row"]] = {
                "status": "met" if status.startswith("met") else "missed" if status == "missed" else "not measured",
                "text": row["text"]}
        elif point and point["bench"] == bench and point["corner"] == corner:
            seen = True
            text = point["text"]
            shortened = SHORTENED.match(text)
            if shortened and FIGURES.match(shortened["pairs"]):
                text = shortened["pairs"]
            if FIGURES.match(text):
                for pair in text.split(", "):
                    name, value = pair.split("=", 1)
                    found["figures"][name] = value
            else:
                found["fault"] = point["text"]
    if not seen and not found["error"]:
        found["error"] = "signoff sim printed no result for this bench and corner"
    return found


def judge(found, bench, corner, config, names):
    """pass, fail (the circuit ran and missed) or error (no figures to judge)."""
    reasons = []
    if found["error"]:
        return "error", [found["error"]]
    if found["fault"]:
        if "found nothing" in found["fault"]:
            return "fail", [found["fault"]]
        return "error", [found["fault"]]

    # A printed vector comes out as a table, which signoff leaves off its line.
    values = {name: number(value) for name, value in found["figures"].items()}
    missing = [name for name in names if name in values and values[name] is None and ".." not in found["figures"][name]]
    if missing:
        reasons.append("no value for " + ", ".join(missing))
    for name, row in found["rows"].items():
        if row["status"] != "met":
            reasons.append(f"row {name} {row['status']}: {row['text']}")
    for row in sampled_rows(config, bench):
        name = row["figure"].split(".", 1)[1]
        value = values.get(name)
        if value is None:
            continue
        if "max" in row and value > row["max"] or "min" in row and value < row["min"]:
            limit = f"at most {row['max']}" if "max" in row else f"at least {row['min']}"
            reasons.append(f"row {row['name']} (nominal run) missed: {value:g} {row.get('unit', '')} ({limit})")
    for label, holds in CHECKS.get(bench, []):
        try:
            if not holds(values, corner):
                reasons.append(f"check {label} does not hold")
        except (KeyError, TypeError):
            reasons.append(f"check {label} has no value")
    return ("fail" if reasons else "pass"), reasons


# -----------------------------------------------------------------------------
# Runs
# -----------------------------------------------------------------------------

def descendants(pid):
    children = {}
    for stat in Path("/proc").glob("[0-9]*/stat"):
        try:
            fields = stat.read_text().rsplit(")", 1)[1].split()
        except OSError:
            continue
        children.setdefault(int(fields[1]), []).append(int(stat.parent.name))
    found, queue = [], [pid]
    while queue:
        for child in children.get(queue.pop(), []):
            found.append(child)
            queue.append(child)
    return found


def stop(process):
    for pid in [process.pid, *descendants(process.pid)]:
        try:
            os.kill(pid, signal.SIGTERM)
        except ProcessLookupError:
            pass
    try:
        process.wait(timeout=20)
    except subprocess.TimeoutExpired:
        for pid in [process.pid, *descendants(process.pid)]:
            try:
                os.kill(pid, signal.SIGKILL)
            except ProcessLookupError:
                pass
        process.wait()


def snapshot(commit, folder):
    """The committed tree of one commit, with its own Icarus images for d_cosim."""
    tree = folder / "tree"
    full = subprocess.run(["git", "rev-parse", commit], cwd=ROOT, capture_output=True, text=True, check=True).stdout
    if (tree / ".commit").exists() and (tree / ".commit").read_text() == full:
        return tree
    shutil.rmtree(tree, ignore_errors=True)
    tree.mkdir(parents=True)
    archive = subprocess.run(["git", "archive", commit], cwd=ROOT, capture_output=True, check=True).stdout
    subprocess.run(["tar", "-x", "-C", tree], input=archive, check=True)
    (tree / ".venv").symlink_to(ROOT / ".venv")
    subprocess.run(["make", "--no-print-directory", "rtl"], cwd=tree, check=True)
    (tree / ".commit").write_text(full)
    return tree


def provenance(root, commit):
    head = subprocess.run(["git", "rev-parse", commit or "HEAD"], cwd=ROOT, capture_output=True, text=True, check=True)
    dirty = "" if commit else subprocess.run(
        ["git", "status", "--porcelain", "--", "cells", "benches", "rx", "signoff", "crossed", "rtl"],
        cwd=ROOT, capture_output=True, text=True, check=True).stdout
    return {"commit": head.stdout.strip(), "root": str(root), "uncommitted": dirty.splitlines()}


def run_all(points, root, config_path, out, jobs, stop_at, origin):
    logs = out / "logs"
    logs.mkdir(parents=True, exist_ok=True)
    waiting, running = list(points), {}

    def record(bench, corner, **fields):
        (logs / f"{bench}-{corner}.json").write_text(json.dumps(
            {"bench": bench, "corner": corner, **origin, **fields}, indent=1))

    while waiting or running:
        now = datetime.datetime.now(datetime.timezone.utc)
        late = stop_at is not None and now >= stop_at
        while waiting and len(running) < jobs and not late:
            bench, corner = waiting.pop(0)
            command = ["signoff", "sim", "-j", "1", config_path, bench, "--corner", corner, "--samples", "0",
                       "--out", str(out / f"{bench}-{corner}")]
            print(f"== {bench} at {corner}", flush=True)
            process = subprocess.Popen(command, cwd=root, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                                       text=True, start_new_session=True)
            running[process] = (bench, corner, now, command)
        for process, (bench, corner, started, command) in list(running.items()):
            if late:
                stop(process)
            if process.poll() is None:
                continue
            del running[process]
            text = process.stdout.read()
            process.stdout.close()
            seconds = (datetime.datetime.now(datetime.timezone.utc) - started).total_seconds()
            record(bench, corner, started=started.isoformat(timespec="seconds"), seconds=round(seconds),
                   returncode=process.returncode, stopped=late, command=" ".join(command), output=text)
            print(text, end="", flush=True)
        if late:
            for bench, corner in waiting:
                record(bench, corner, started="", seconds=0, returncode=None, stopped=True, command="", output="")
            waiting = []
        time.sleep(1)


# -----------------------------------------------------------------------------
# Table
# -----------------------------------------------------------------------------

def short(value):
    parsed = number(value)
    return f"{parsed:.4g}" if parsed is not None else value


def results(out, points, config, root):
    rows = []
    corners = {corner["name"]: corner for corner in config.get("corner", [])}
    benches = {bench["name"]: bench for bench in config.get("bench", [])}
    for bench, corner in points:
        log = out / "logs" / f"{bench}-{corner}.json"
        if not log.exists():
            rows.append({"bench": bench, "corner": corner, "result": "not run", "reasons": ["no run recorded"],
                         "figures": {}})
            continue
        run = json.loads(log.read_text())
        deck = benches[bench].get("deck")
        names = printed_names((Path(run.get("root", root)) / deck).read_text()) if deck else []
        if run["stopped"]:
            result, reasons, figures = "not run", ["stopped at the deadline"], {}
        else:
            found = read_output(run["output"], bench, corner)
            result, reasons = judge(found, bench, corners[corner], config, names)
            figures = {name: value for name, value in found["figures"].items()
                       if (name in names or not deck) and ".." not in value}
        rows.append({"bench": bench, "corner": corner, "result": result, "reasons": reasons, "figures": figures,
                     "commit": run.get("commit", ""), "started": run["started"], "seconds": run["seconds"]})
    return rows


def table(rows):
    lines = ["| Bench | Corner | Result | Figures | Reason | Commit |", "|---|---|---|---|---|---|"]
    for row in rows:
        figures = " ".join(f"{name}={short(value)}" for name, value in row["figures"].items())
        lines.append(f"| {row['bench']} | {row['corner']} | {row['result']} | {figures} | {'; '.join(row['reasons'])} "
                     f"| {row.get('commit', '')[:7]} |")
    return "\n".join(lines) + "\n"


# -----------------------------------------------------------------------------
# Entry
# -----------------------------------------------------------------------------

def utc_time(text):
    hours, minutes = map(int, text.split(":"))
    now = datetime.datetime.now(datetime.timezone.utc)
    return now.replace(hour=hours, minute=minutes, second=0, microsecond=0)


def main(argv=None):
    parser = argparse.ArgumentParser(description="block benches at the crossed corners")
    parser.add_argument("--config", default="crossed/crossed.toml")
    parser.add_argument("--out", default="build/crossed")
    parser.add_argument("--bench", default=",".join(BENCHES))
    parser.add_argument("--corner", default=",".join(CORNERS))
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--commit", default="", help="run on this commit's tree, not the working tree")
    parser.add_argument("--stop-at", default="", help="UTC HH:MM after which runs are stopped")
    parser.add_argument("--table-only", action="store_true", help="rebuild the table from the recorded runs")
    options = parser.parse_args(argv)

    out = (ROOT / options.out).resolve()
    points = [(bench, corner) for bench in options.bench.split(",") for corner in options.corner.split(",")]
    order = run_order(points)
    names = [bench["name"] for bench in load_config(options.config, ROOT).get("bench", [])]
    unknown = [bench for bench, _ in points if names.count(bench) != 1]
    if unknown:
        sys.exit(f"run.py: {', '.join(sorted(set(unknown)))} must be exactly one bench of {options.config}")

    root = ROOT
    if not options.table_only:
        out.mkdir(parents=True, exist_ok=True)
        root = snapshot(options.commit, out) if options.commit else ROOT
        origin = provenance(root, options.commit)
        stop_at = utc_time(options.stop_at) if options.stop_at else None
        run_all(order, root, options.config, out, options.jobs, stop_at, origin)

    config = load_config(options.config, root)
    rows = results(out, points, config, root)
    (out / "table.md").write_text(table(rows))
    (out / "results.json").write_text(json.dumps(rows, indent=1))
    print(table(rows), end="")
    return 1 if any(row["result"] in ("error", "not run") for row in rows) else 0


if __name__ == "__main__":
    sys.exit(main())
