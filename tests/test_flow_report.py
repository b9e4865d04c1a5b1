# ---------------------------------------------------------------------------
# test_flow_report.py   Figures and failures of the flow's report reader
# ---------------------------------------------------------------------------

import json
import subprocess
import sys

from conftest import FIGURE_LINE, ROOT

STAGE = ("sky130hd", "hacor_test", "base")

CORNERS_REPORT = """\
corner slow max
Group                                   Slack
---------------------------------------------
asynchronous                           39.665
tck                                    27.382

corner slow min
Group                                   Slack
---------------------------------------------
tck                                     0.773

corner fast max
Group                                   Slack
---------------------------------------------
asynchronous                           39.685
tck                                    29.007

corner fast min
Group                                   Slack
---------------------------------------------
tck                                     0.104

"""

ROUTE_LOG = """\
[INFO DRT-0195] Start 0th optimization iteration.
    Completing 100% with 2 violations.
[INFO DRT-0199]   Number of violations = 2.
[INFO DRT-0195] Start 1st optimization iteration.
    Completing 100% with {count} violations.
[INFO DRT-0199]   Number of violations = {count}.
[INFO DRT-0198] Complete detail routing.
Total wire length = 779 um.
"""


def write_flow(work, corners=CORNERS_REPORT, count=0, metric=None):
    """A work folder laid out as the flow leaves it, with the three inputs."""
    reports = work.joinpath("reports", *STAGE)
    logs = work.joinpath("logs", *STAGE)
    reports.mkdir(parents=True)
    logs.mkdir(parents=True)
    if corners is not None:
        (reports / "6_corners.rpt").write_text(corners)
    (reports / "5_route_drc.rpt").write_text("")
    (logs / "5_2_route.log").write_text(ROUTE_LOG.format(count=count))
    metrics = {"detailedroute__route__drc_errors": count if metric is None else metric}
    (logs / "5_2_route.json").write_text(json.dumps(metrics))
    return work


def run(work):
    process = subprocess.run(
        [sys.executable, "flow/report.py", str(work)],
        cwd=ROOT, capture_output=True, text=True, timeout=60)
    figures = {}
    for line in process.stdout.splitlines():
        match = FIGURE_LINE.match(line)
        assert match, f"stray output line {line!r}"
        figures[match.group(1)] = float(match.group(2))
    return process, figures


def assert_failed(process, fragment):
    assert process.returncode != 0
    assert process.stdout == ""
    assert fragment in process.stderr


# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------

def test_worst_of_setup_and_hold_at_each_corner(tmp_path):
    process, figures = run(write_flow(tmp_path))
    assert process.returncode == 0
    assert figures == {"slack_slow_ns": 0.773, "slack_fast_ns": 0.104, "route_violations": 0}


def test_negative_slack_is_printed(tmp_path):
    corners = CORNERS_REPORT.replace(
        "tck                                    27.382",
        "tck                                    -1.250 (VIOLATED)")
    process, figures = run(write_flow(tmp_path, corners=corners))
    assert process.returncode == 0
    assert figures["slack_slow_ns"] == -1.25


def test_last_iteration_gives_the_violations(tmp_path):
    process, figures = run(write_flow(tmp_path, count=3))
    assert process.returncode == 0
    assert figures["route_violations"] == 3


# ---------------------------------------------------------------------------
# Failures
# ---------------------------------------------------------------------------

def test_missing_corner_report_fails(tmp_path):
    process, _ = run(write_flow(tmp_path, corners=None))
    assert_failed(process, "6_corners.rpt is missing")


def test_missing_hold_section_fails(tmp_path):
    corners = CORNERS_REPORT.split("corner fast min")[0]
    process, _ = run(write_flow(tmp_path, corners=corners))
    assert_failed(process, "no min paths at the fast corner")


def test_empty_section_fails(tmp_path):
    corners = CORNERS_REPORT.replace(
        "tck                                     0.773\n", "")
    process, _ = run(write_flow(tmp_path, corners=corners))
    assert_failed(process, "no min paths at the slow corner")


def test_unread_line_fails(tmp_path):
    corners = CORNERS_REPORT.replace(
        "tck                                     0.104",
        "tck                                     inf")
    process, _ = run(write_flow(tmp_path, corners=corners))
    assert_failed(process, "cannot read 'tck")


def test_unfinished_route_fails(tmp_path):
    work = write_flow(tmp_path)
    log = work.joinpath("logs", *STAGE, "5_2_route.log")
    log.write_text(log.read_text().replace("[INFO DRT-0198] Complete detail routing.\n", ""))
    process, _ = run(work)
    assert_failed(process, "does not complete detailed routing")


def test_route_metric_must_agree(tmp_path):
    process, _ = run(write_flow(tmp_path, count=0, metric=4))
    assert_failed(process, "ends with 0 violations")
