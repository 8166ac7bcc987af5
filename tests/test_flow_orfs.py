# =============================================================================
# test_flow_orfs.py            ORFS report parsing tests
# =============================================================================

import json

import pytest

from rx.orfs import (
    FlowReportError,
    count_drc_markers,
    flow_figures,
    net_antenna_violations,
    read_metric,
    section_paths,
)

RULE = "=" * 74
DASHES = "-" * 74


def path_text(start, end, group, corner, slack):
    verdict = "MET" if slack >= 0 else "VIOLATED"
    return f"""Startpoint: {start} (input port clocked by wclk)
Endpoint: {end} (rising edge-triggered flip-flop clocked by wclk)
Path Group: {group}
Path Type: max
Corner: {corner}

Fanout     Cap    Slew   Delay    Time   Description
-----------------------------------------------------------------------------
                          0.00    0.00   clock wclk (rise edge)
                                  1.23   data arrival time
-----------------------------------------------------------------------------
                                  4.56   data required time
                                 -1.23   data arrival time
-----------------------------------------------------------------------------
{slack:37.2f}   slack ({verdict})

"""


def final_report(setup_paths, hold_paths):
    sections = [
        ("report_worst_slack", "worst slack max 9.99\n"),
        ("report_checks -path_delay min", "".join(path_text(*path) for path in hold_paths)),
        ("report_checks -path_delay max", "".join(path_text(*path) for path in setup_paths)),
        ("report_checks -unconstrained", path_text("a", "b", "wclk", "slow", 7.5)),
    ]
    return "".join(f"\n{RULE}\nfinish {title}\n{DASHES}\n{body}" for title, body in sections)


SETUP_PATHS = [("rst_n", "word[2]", "asynchronous", "slow", 1.81),
               ("slip[1]", "word[7]", "wclk", "slow", -0.42)]
HOLD_PATHS = [("slip[3]", "fill[4]", "wclk", "fast", 0.06),
              ("rst_n", "word[2]", "asynchronous", "fast", 0.22)]

ROUTE_LOG = """[INFO DRT-0199]   Number of violations = 14.
[INFO ANT-0002] Found 3 net violations.
[INFO ANT-0001] Found 3 pin violations.
[INFO DRT-0199]   Number of violations = 0.
[INFO ANT-0002] Found 1 net violations.
[INFO ANT-0001] Found 1 pin violations.
"""

DRC_REPORT = """violation type: Short
\tsrcs: net12 net40
\tbbox = ( 10.2, 4.4 ) - ( 10.6, 4.8 ) on Layer Metal2
violation type: Metal2.b
\tsrcs: net7
\tbbox = ( 22.0, 8.1 ) - ( 22.3, 8.3 ) on Layer Metal2
"""


def write_run(folder, setup=-0.4213, hold=0.0586, drc=2, antenna=1,
              setup_paths=SETUP_PATHS, hold_paths=HOLD_PATHS,
              drc_report=DRC_REPORT, route_log=ROUTE_LOG):
    logs = folder / "logs" / "ihp-sg13g2" / "rx_top" / "base"
    reports = folder / "reports" / "ihp-sg13g2" / "rx_top" / "base"
    logs.mkdir(parents=True)
    reports.mkdir(parents=True)
    (logs / "6_report.json").write_text(json.dumps({
        "finish__timing__setup__ws": setup,
        "finish__timing__hold__ws": hold,
    }))
    (logs / "5_2_route.json").write_text(json.dumps({
        "detailedroute__route__drc_errors": drc,
        "detailedroute__antenna__violating__nets": antenna,
    }))
    (logs / "5_2_route.log").write_text(route_log)
    (reports / "6_finish.rpt").write_text(final_report(setup_paths, hold_paths))
    (reports / "5_route_drc.rpt").write_text(drc_report)
    (reports / "drt_antennas.log").write_text("")
    return logs, reports


# =============================================================================
# Known answers
# =============================================================================

def test_figures_of_a_run(tmp_path):
    write_run(tmp_path)
    figures = flow_figures(tmp_path, "ihp-sg13g2", "rx_top")

    assert figures.setup_slack_ns == pytest.approx(-0.4213)
    assert figures.hold_slack_ns == pytest.approx(0.0586)
    assert (figures.drc_violations, figures.antenna_violations) == (2, 1)
    assert figures.violations == 3
    assert figures.setup_path.endpoint == "word[7]"
    assert figures.setup_path.corner == "slow"
    assert figures.hold_path.endpoint == "fill[4]"
    assert figures.hold_path.corner == "fast"


def test_worst_path_in_either_order(tmp_path):
    write_run(tmp_path / "a")
    write_run(tmp_path / "b", setup_paths=SETUP_PATHS[::-1], hold_paths=HOLD_PATHS[::-1])
    for folder in ("a", "b"):
        figures = flow_figures(tmp_path / folder, "ihp-sg13g2", "rx_top")
        assert figures.setup_path.startpoint == "slip[1]"
        assert figures.hold_path.startpoint == "slip[3]"


def test_section_paths_keep_sign_and_section():
    text = final_report(SETUP_PATHS, HOLD_PATHS)

    assert [path.slack_ns for path in section_paths(text, "max")] == [1.81, -0.42]
    assert [path.slack_ns for path in section_paths(text, "min")] == [0.06, 0.22]


def test_violation_counts():
    assert count_drc_markers(DRC_REPORT) == 2
    assert count_drc_markers("") == 0
    assert net_antenna_violations(ROUTE_LOG) == 1


def test_worse_of_report_and_metric_counts(tmp_path):
    write_run(tmp_path / "a", drc=0, antenna=4)
    write_run(tmp_path / "b", drc=5, antenna=0)

    figures = flow_figures(tmp_path / "a", "ihp-sg13g2", "rx_top")
    assert (figures.drc_violations, figures.antenna_violations) == (2, 4)
    figures = flow_figures(tmp_path / "b", "ihp-sg13g2", "rx_top")
    assert (figures.drc_violations, figures.antenna_violations) == (5, 1)


# =============================================================================
# Missing or garbled input
# =============================================================================

@pytest.mark.parametrize("name", [
    "logs/ihp-sg13g2/rx_top/base/6_report.json",
    "logs/ihp-sg13g2/rx_top/base/5_2_route.json",
    "logs/ihp-sg13g2/rx_top/base/5_2_route.log",
    "reports/ihp-sg13g2/rx_top/base/6_finish.rpt",
    "reports/ihp-sg13g2/rx_top/base/5_route_drc.rpt",
    "reports/ihp-sg13g2/rx_top/base/drt_antennas.log",
])
def test_missing_report_fails(tmp_path, name):
    write_run(tmp_path)
    (tmp_path / name).unlink()

    with pytest.raises(FlowReportError):
        flow_figures(tmp_path, "ihp-sg13g2", "rx_top")


@pytest.mark.parametrize("value", [None, "n/a", 1e30, float("nan"), True])
def test_unreadable_metric_fails(value):
    with pytest.raises(FlowReportError):
        read_metric({"finish__timing__setup__ws": value}, "finish__timing__setup__ws")


def test_missing_metric_fails():
    with pytest.raises(FlowReportError):
        read_metric({}, "finish__timing__hold__ws")


def test_garbled_metrics_file_fails(tmp_path):
    logs, _ = write_run(tmp_path)
    (logs / "6_report.json").write_text('{"finish__timing__setup__ws": -0.42')

    with pytest.raises(FlowReportError):
        flow_figures(tmp_path, "ihp-sg13g2", "rx_top")


def test_metric_against_report_mismatch_fails(tmp_path):
    write_run(tmp_path, hold=0.12)

    with pytest.raises(FlowReportError, match="hold"):
        flow_figures(tmp_path, "ihp-sg13g2", "rx_top")


def test_section_without_paths_fails():
    with pytest.raises(FlowReportError):
        section_paths(final_report(SETUP_PATHS, []), "min")


def test_missing_section_fails():
    text = final_report(SETUP_PATHS, HOLD_PATHS).replace("path_delay max", "path_delay maximum")

    with pytest.raises(FlowReportError):
        section_paths(text, "max")


def test_truncated_path_fails():
    text = final_report(SETUP_PATHS, HOLD_PATHS)
    cut = text.index("slack (VIOLATED)")

    with pytest.raises(FlowReportError):
        section_paths(text[:cut - 10], "max")


def test_typical_corner_fails(tmp_path):
    paths = [("slip[3]", "fill[4]", "wclk", "typ", 0.06)]
    write_run(tmp_path, hold_paths=paths)

    with pytest.raises(FlowReportError, match="corner"):
        flow_figures(tmp_path, "ihp-sg13g2", "rx_top")


def test_route_log_without_antenna_check_fails():
    with pytest.raises(FlowReportError):
        net_antenna_violations("[INFO DRT-0199]   Number of violations = 0.\n")
