# ---------------------------------------------------------------------------
# report.py   Slack and route figures from the flow's reports
# ---------------------------------------------------------------------------

import json
import re
import sys
from pathlib import Path

CORNERS = ("slow", "fast")
DELAYS = ("max", "min")
STAGE = Path("sky130hd/hacor_test/base")

SECTION = re.compile(r"corner (\S+) (max|min)")
GROUP_ROW = re.compile(r"(\S+)\s+(-?\d+(?:\.\d+)?)(?:\s+\((?:MET|VIOLATED)\))?")
VIOLATIONS = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.?")
ROUTED = "[INFO DRT-0198] Complete detail routing."


class ReportError(Exception):
    pass


def read_text(path):
    if not path.is_file():
        raise ReportError(f"{path} is missing")
    return path.read_text()


def corner_slacks(path):
    """Worst slack over every path group, setup and hold, for each corner."""
    groups = {}
    section = None
    for number, line in enumerate(read_text(path).splitlines(), 1):
        text = line.strip()
        if not text or text.startswith("Group") or set(text) == {"-"}:
            continue
        match = SECTION.fullmatch(text)
        if match:
            section = (match.group(1), match.group(2))
            if section in groups:
                raise ReportError(f"{path}:{number}: corner {section[0]} {section[1]} is listed twice")
            groups[section] = []
            continue
        match = GROUP_ROW.fullmatch(text)
        if match and section is not None:
            groups[section].append(float(match.group(2)))
            continue
        raise ReportError(f"{path}:{number}: cannot read '{text}'")

    worst = {}
    for corner in CORNERS:
        for delay in DELAYS:
            if not groups.get((corner, delay)):
                raise ReportError(f"{path} has no {delay} paths at the {corner} corner")
        worst[corner] = min(groups[(corner, "max")] + groups[(corner, "min")])
    return worst


def route_violations(log_path, metrics_path):
    """Violations left by the detailed router's last iteration."""
    log = read_text(log_path)
    matches = list(VIOLATIONS.finditer(log))
    if not matches:
        raise ReportError(f"{log_path} has no violation count")
    if ROUTED not in log[matches[-1].end():]:
        raise ReportError(f"{log_path} does not complete detailed routing after its last count")
    count = int(matches[-1].group(1))
    try:
        metrics = json.loads(read_text(metrics_path))
        metric = int(metrics["detailedroute__route__drc_errors"])
    except (ValueError, KeyError, TypeError):
        raise ReportError(f"{metrics_path} has no readable detailedroute__route__drc_errors")

    # The log and the metrics are written apart, so both must agree.
    if metric != count:
        raise ReportError(f"{log_path} ends with {count} violations, {metrics_path} holds {metric}")
    return metric


def main(arguments):
    if len(arguments) != 1:
        raise ReportError("usage: python3 flow/report.py WORK_HOME")
    work = Path(arguments[0])
    reports = work / "reports" / STAGE
    logs = work / "logs" / STAGE

    worst = corner_slacks(reports / "6_corners.rpt")
    read_text(reports / "5_route_drc.rpt")
    violations = route_violations(logs / "5_2_route.log", logs / "5_2_route.json")

    print(f"slack_slow_ns = {worst['slow']:.3f}")
    print(f"slack_fast_ns = {worst['fast']:.3f}")
    print(f"route_violations = {violations}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except ReportError as error:
        print(f"report.py: {error}", file=sys.stderr)
        sys.exit(1)
