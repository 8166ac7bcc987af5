# =============================================================================
# spice.py                     ngspice runs for the lane scripts
# =============================================================================

import os
import re
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

from rx.board import LOCKED_FILE, Board, read_board

KIT_OSDI = ["psp103", "psp103_nqs", "r3_cmc", "mosvar"]

ERROR_PATTERNS = [
    r"^\s*error",
    r"simulation interrupted",
    r"timestep too small",
    r"could not find a valid modelname",
    r"unknown subckt",
    r"unknown model",
    r"no such vector",
    r"measure.*failed",
    r"doAnalyses: ",
]


class SimulationError(RuntimeError):
    pass


@dataclass
class Corner:
    name: str
    vdd: float
    temp: float
    vddq: float
    gbps: float
    header: Path
    netlist: Path
    folder: Path
    board: Board = field(default_factory=lambda: read_board(LOCKED_FILE))

    @property
    def ui_s(self):
        return 1e-9 / self.gbps

    @property
    def tck_s(self):
        return 2 * self.ui_s


def corner_from_environment():
    try:
        return Corner(
            name=os.environ["SIGNOFF_CORNER"],
            vdd=float(os.environ["SIGNOFF_VDD"]),
            temp=float(os.environ["SIGNOFF_TEMP"]),
            vddq=float(os.environ["SIGNOFF_VDDQ"]),
            gbps=float(os.environ["SIGNOFF_GBPS"]),
            header=Path(os.environ["SIGNOFF_HEADER"]),
            netlist=Path(os.environ["SIGNOFF_NETLIST"]),
            folder=Path(os.environ["SIGNOFF_DIR"]),
        )
    except KeyError as missing:
        raise SimulationError(f"sign-off variable {missing} is not set") from None


def inner_net(netlist_text, cell, path):
    """Probe name of a net below an instance of cell, as the netlist holds it.

    A schematic keeps its hierarchy (xeven.xp), while an extracted layout is
    flat and joins the hierarchy with underscores (xeven_xp).
    """
    block = re.search(rf"^\.subckt\s+{re.escape(cell)}\s.*?^\.ends", netlist_text,
                      re.IGNORECASE | re.MULTILINE | re.DOTALL)
    if block is None:
        raise SimulationError(f"the netlist has no subcircuit {cell}")
    lines = [line.split() for line in block.group(0).lower().splitlines()]
    if any(words and words[0] == path[0].lower() for words in lines):
        return ".".join(path)
    flat = "_".join(path).lower()
    if any(flat in words[1:] for words in lines if words and not words[0].startswith("*")):
        return flat
    raise SimulationError(f"{cell} in the netlist holds neither the instance {path[0]} nor the net {flat}")


def kit_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SimulationError("PDK_ROOT is not set")
    return Path(root) / "ihp-sg13g2"


def write_spiceinit(folder):
    """Kit start-up file of a run folder.

    Decks that run side by side share their folder's file, so it is written
    once and replaced whole, never rewritten in place while another ngspice
    may be reading it.
    """
    osdi = kit_root() / "libs.tech" / "ngspice" / "osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"]
    lines += [f"osdi {osdi / name}.osdi" for name in KIT_OSDI]
    text = "\n".join(lines) + "\n"
    path = Path(folder) / ".spiceinit"
    if path.exists() and path.read_text() == text:
        return
    partial = path.with_name(f".spiceinit.{os.getpid()}")
    partial.write_text(text)
    os.replace(partial, path)


def check_log(text, deck_name):
    for line in text.splitlines():
        for pattern in ERROR_PATTERNS:
            if re.search(pattern, line, re.IGNORECASE):
                raise SimulationError(f"{deck_name}: {line.strip()}")


def run_decks(jobs, parallel=1):
    """Run several decks, up to parallel at once; return [(log, cpu_s)].

    Each job is (deck_text, folder, name, expect). A deck that fails raises
    after every started run has ended.
    """
    pending = list(enumerate(jobs))
    running = {}
    results = [None] * len(jobs)
    failures = []
    while pending or running:
        while pending and len(running) < max(1, parallel):
            index, job = pending.pop(0)
            process, log_file, log = _start(*job)
            running[process.pid] = (index, job, process, log_file, log)
        pid, status, usage = os.wait4(-1, 0)
        if pid not in running:
            continue
        index, (deck_text, folder, name, expect), process, log_file, log = running.pop(pid)
        process.returncode = os.waitstatus_to_exitcode(status)
        log_file.close()
        output = log.read_text(errors="replace")
        try:
            _check_run(process.returncode, output, Path(folder), name, expect, log)
            results[index] = (output, usage.ru_utime + usage.ru_stime)
        except SimulationError as failure:
            failures.append(failure)
    if failures:
        raise failures[0]
    return results


def run_deck(deck_text, folder, name, expect=()):
    """Run one deck in folder; return (log text, child CPU seconds)."""
    return run_decks([(deck_text, folder, name, expect)])[0]


def _start(deck_text, folder, name, expect):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    write_spiceinit(folder)
    deck = folder / f"{name}.sp"
    deck.write_text(deck_text)
    for stale in expect:
        (folder / stale).unlink(missing_ok=True)
    log = folder / f"{name}.log"
    log_file = open(log, "w")
    process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=folder, stdout=log_file,
                               stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    return process, log_file, log


def _check_run(returncode, output, folder, name, expect, log):
    if returncode != 0:
        raise SimulationError(f"{name}: ngspice exited with {returncode}, see {log}")
    check_log(output, name)
    for produced in expect:
        path = folder / produced
        if not path.exists() or path.stat().st_size == 0:
            raise SimulationError(f"{name}: {produced} was not written, see {log}")


def printed_values(text):
    """Values printed as 'name = number' by a deck."""
    values = {}
    for match in re.finditer(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+0-9.eE]+)\s*$", text, re.MULTILINE):
        values[match.group(1).lower()] = float(match.group(2))
    return values


RUN_STATISTICS = {
    "Transient iterations": "iterations",
    "Transient timepoints": "points",
    "Accepted timepoints":  "accepted",
    "Rejected timepoints":  "rejected",
}


def run_statistics(text):
    """Transient statistics that 'rusage traniter tranpoints accept rejected' printed."""
    found = {}
    for line in text.splitlines():
        label, equals, value = line.partition("=")
        key = RUN_STATISTICS.get(label.strip())
        if equals and key:
            try:
                found[key] = int(value)
            except ValueError:
                raise SimulationError(f"garbled run statistic: {line.strip()}") from None
    missing = [key for key in RUN_STATISTICS.values() if key not in found]
    if missing:
        raise SimulationError(f"the run printed no {', '.join(missing)}")
    if found["accepted"] + found["rejected"] != found["points"] or found["accepted"] == 0:
        raise SimulationError(f"run statistics do not add up: {found}")
    found["iterations_per_point"] = found["iterations"] / found["accepted"]
    return found


def bus(prefix, width, value):
    """Node names of a static code, MSB first, tied to the rails."""
    return " ".join("vdd" if (value >> bit) & 1 else "0" for bit in reversed(range(width)))
