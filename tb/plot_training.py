# =============================================================================
# plot_training.py             Training trace of the strobe codes
# =============================================================================

import argparse
import re
import sys
from pathlib import Path

CODES = re.compile(r"^\s*(?P<time>[0-9.]+) codes position (?P<position>\d+) dcdl \d+/\d+ "
                   r"base (?P<base>\d+) turn \d+ segments (?P<segments>(?:\d/\d+ ?){4}) split (?P<split>-?\d+)"
                   r"(?: below [01] last \d+ step \d+/\d+)?$")
OTHER = re.compile(r"^\s*[0-9.]+ (vote|sample|edge) ")


class TraceError(ValueError):
    pass


def read_codes(lines):
    """(time in us, stage 1 position, stage 2 base, split, segment codes) for every code change."""
    rows = []
    for number, line in enumerate(lines, 1):
        if not line.strip() or OTHER.match(line):
            continue
        match = CODES.match(line)
        if not match:
            raise TraceError(f"trace line {number} is neither a vote, a sample nor a code change: {line.strip()!r}")
        segments = []
        for pair in match["segments"].split():
            coarse, fine = (int(part) for part in pair.split("/"))
            segments.append(16 * coarse + fine)
        rows.append((float(match["time"]) / 1000.0, int(match["position"]), int(match["base"]),
                     int(match["split"]), tuple(segments)))
    if not rows:
        raise TraceError("the trace holds no code change")
    times = [row[0] for row in rows]
    if times != sorted(times):
        raise TraceError("the trace's times run backwards")
    return rows


def plot(rows, path, title):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    times = [row[0] for row in rows]
    figure, (upper, lower) = plt.subplots(2, 1, sharex=True, figsize=(5.0, 3.6), dpi=100)
    upper.step(times, [row[1] for row in rows], where="post", color="tab:blue")
    upper.set_ylabel("stage 1 code")
    for index, name in enumerate("abcd"):
        lower.step(times, [row[4][index] for row in rows], where="post", label=name, linewidth=1)
    lower.set_ylabel("segment code")
    lower.set_xlabel("time (us)")
    lower.legend(ncol=4, fontsize=7, loc="lower right")
    upper.set_title(title, fontsize=9)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Stage 1 and segment codes against time from a loop trace")
    parser.add_argument("trace", type=Path)
    parser.add_argument("png", type=Path)
    parser.add_argument("--title", default="full training on the model at tt")
    arguments = parser.parse_args(argv)
    try:
        rows = read_codes(arguments.trace.read_text().splitlines())
    except (OSError, TraceError) as error:
        print(f"training plot: {error}", file=sys.stderr)
        return 1
    plot(rows, arguments.png, arguments.title)
    print(f"code_changes = {len(rows)}")
    print(f"last_stage1_code = {rows[-1][1]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
