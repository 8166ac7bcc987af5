# =============================================================================
# orfs.py                      Slack and violations from ORFS reports
# =============================================================================

import json
import math
import re
from dataclasses import dataclass
from pathlib import Path

# report_checks prints slack with two decimals
REPORT_ROUNDING_NS = 0.006

_SECTION = re.compile(r"^finish (report_checks -path_delay (?:min|max))$", re.MULTILINE)
_RULE = re.compile(r"^={20,}$", re.MULTILINE)
_SLACK = re.compile(r"^\s*(-?\d+(?:\.\d+)?)\s+slack \((MET|VIOLATED)\)\s*$", re.MULTILINE)
_NET_ANTENNAS = re.compile(r"\[INFO ANT-0002\] Found (\d+) net violations\.")


class FlowReportError(ValueError):
    """A report of the flow is missing, or a figure in it cannot be read."""


@dataclass
class TimingPath:
    startpoint: str
    endpoint: str
    group: str
    corner: str
    slack_ns: float

    def describe(self):
        return (f"{self.slack_ns:.2f} ns from {self.startpoint} to {self.endpoint} "
                f"(group {self.group}, corner {self.corner})")


@dataclass
class FlowFigures:
    setup_slack_ns: float
    hold_slack_ns: float
    drc_violations: int
    antenna_violations: int
    setup_path: TimingPath
    hold_path: TimingPath

    @property
    def violations(self):
        return self.drc_violations + self.antenna_violations

    @property
    def worst_paths(self):
        return [
            f"worst setup path {self.setup_path.describe()}",
            f"worst hold path {self.hold_path.describe()}",
            f"{self.drc_violations} DRC and {self.antenna_violations} antenna violations "
            "after detailed routing",
        ]


# =============================================================================
# Metrics
# =============================================================================

def read_metric(metrics, key):
    if key not in metrics:
        raise FlowReportError(f"metric {key} is missing")
    value = metrics[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise FlowReportError(f"metric {key} is {value!r}, not a number")
    value = float(value)

    # OpenSTA gives 1e30 where no path is constrained.
    if not math.isfinite(value) or abs(value) > 1e6:
        raise FlowReportError(f"metric {key} is {value!r}, so no path was timed")
    return value


def read_count(metrics, key):
    value = read_metric(metrics, key)
    if value < 0 or value != int(value):
        raise FlowReportError(f"metric {key} is {value!r}, not a count")
    return int(value)


def load_metrics(path):
    try:
        metrics = json.loads(Path(path).read_text())
    except FileNotFoundError:
        raise FlowReportError(f"{path} is missing") from None
    except json.JSONDecodeError as failure:
        raise FlowReportError(f"{path} is not JSON: {failure}") from None
    if not isinstance(metrics, dict):
        raise FlowReportError(f"{path} holds no metrics table")
    return metrics


# =============================================================================
# Timing paths
# =============================================================================

def _header_value(block, name):
    match = re.search(rf"^{name}: (\S+)", block, re.MULTILINE)
    if not match:
        raise FlowReportError(f"a path has no {name} line")
    return match.group(1)


def section_paths(report_text, check):
    """Return the paths under 'finish report_checks -path_delay CHECK'."""
    sections = {match.group(1): match.end() for match in _SECTION.finditer(report_text)}
    title = f"report_checks -path_delay {check}"
    if title not in sections:
        raise FlowReportError(f"the final report has no section {title}")
    start = sections[title]
    end = _RULE.search(report_text, start)
    body = report_text[start:end.start() if end else len(report_text)]

    paths = []
    for block in body.split("Startpoint: ")[1:]:
        block = "Startpoint: " + block
        slacks = _SLACK.findall(block)
        if len(slacks) != 1:
            raise FlowReportError(f"a path under {title} has {len(slacks)} slack lines")
        paths.append(TimingPath(
            startpoint=_header_value(block, "Startpoint"),
            endpoint=_header_value(block, "Endpoint"),
            group=_header_value(block, "Path Group"),
            corner=_header_value(block, "Corner"),
            slack_ns=float(slacks[0][0]),
        ))
    if not paths:
        raise FlowReportError(f"the final report lists no path under {title}")
    return paths


def worst_path(paths, slack_ns, check):
    path = min(paths, key=lambda item: item.slack_ns)
    if abs(path.slack_ns - slack_ns) > REPORT_ROUNDING_NS:
        raise FlowReportError(
            f"worst {check} slack is {slack_ns} ns in the metrics "
            f"but {path.slack_ns} ns in the final report"
        )
    return path


def check_corners(paths, corners):
    found = {path.corner for path in paths}
    unknown = found - set(corners)
    if unknown:
        raise FlowReportError(f"paths were timed at corners {sorted(unknown)}, not {corners}")


# =============================================================================
# Routing violations
# =============================================================================

def count_drc_markers(report_text):
    return sum(1 for line in report_text.splitlines() if line.startswith("violation type:"))


def net_antenna_violations(route_log):
    """Return the count of the last antenna check in the routing log."""
    counts = _NET_ANTENNAS.findall(route_log)
    if not counts:
        raise FlowReportError("the routing log holds no antenna check")
    return int(counts[-1])


# =============================================================================
# Figures of one run
# =============================================================================

def _read_text(path):
    try:
        return Path(path).read_text(errors="replace")
    except FileNotFoundError:
        raise FlowReportError(f"{path} is missing") from None


def flow_figures(work, platform, design, variant="base", corners=("slow", "fast")):
    work = Path(work)
    logs = work / "logs" / platform / design / variant
    reports = work / "reports" / platform / design / variant

    # timing after extraction
    final = load_metrics(logs / "6_report.json")
    setup_slack_ns = read_metric(final, "finish__timing__setup__ws")
    hold_slack_ns = read_metric(final, "finish__timing__hold__ws")
    final_report = _read_text(reports / "6_finish.rpt")
    setup_paths = section_paths(final_report, "max")
    hold_paths = section_paths(final_report, "min")
    check_corners(setup_paths + hold_paths, corners)

    # violations after detailed routing
    route = load_metrics(logs / "5_2_route.json")
    drc_markers = count_drc_markers(_read_text(reports / "5_route_drc.rpt"))
    drc_violations = max(drc_markers, read_count(route, "detailedroute__route__drc_errors"))
    _read_text(reports / "drt_antennas.log")
    antenna_violations = max(
        net_antenna_violations(_read_text(logs / "5_2_route.log")),
        read_count(route, "detailedroute__antenna__violating__nets"),
    )

    return FlowFigures(
        setup_slack_ns=setup_slack_ns,
        hold_slack_ns=hold_slack_ns,
        drc_violations=drc_violations,
        antenna_violations=antenna_violations,
        setup_path=worst_path(setup_paths, setup_slack_ns, "setup"),
        hold_path=worst_path(hold_paths, hold_slack_ns, "hold"),
    )
