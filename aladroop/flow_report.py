"""Slack and routing figures of the encoder's OpenROAD flow, read from the flow's own reports."""

import json
import re
import sys
from pathlib import Path

DESIGN = "ihp-sg13g2/aladroop_encoder/base"
CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")
SLACK = re.compile(r"^\s*(-?\d+(?:\.\d+)?)\s+slack \((?:MET|VIOLATED)\)\s*$")
AGREE_NS = 1e-3


class ReportError(Exception):
    pass


def corner_slacks(text):
    """Worst slack of each corner and check in the report that flow/corner_slack.tcl writes."""
    found = {}
    section = None
    for line in text.splitlines():
        if line.startswith("corner "):
            words = line.split()
            if len(words) != 3 or words[1] not in CORNERS or words[2] not in CHECKS:
                raise ReportError(f"unreadable section line: {line!r}")
            section = (words[1], words[2])
            if section in found:
                raise ReportError(f"section {line!r} appears twice")
            found[section] = []
        elif "slack" in line:
            match = SLACK.match(line)
            if match is None:
                raise ReportError(f"unreadable slack line: {line!r}")
            if section is None:
                raise ReportError("a slack comes before any corner")
            found[section].append(float(match.group(1)))

    worst = {}
    for corner in CORNERS:
        for check in CHECKS:
            values = found.get((corner, check))
            if not values:
                raise ReportError(f"no {check} slack at the {corner} corner")
            worst[corner, check] = min(values)
    return worst


def metric(path, key):
    try:
        metrics = json.loads(Path(path).read_text())
    except (OSError, ValueError) as error:
        raise ReportError(f"cannot read {path}: {error}")
    value = metrics.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ReportError(f"{path} has no number under {key}")
    return value


def figures(work):
    reports = Path(work) / "reports" / DESIGN
    logs = Path(work) / "logs" / DESIGN
    try:
        text = (reports / "6_corner_slack.rpt").read_text()
    except OSError as error:
        raise ReportError(f"cannot read the corner slack report: {error}")
    worst = corner_slacks(text)

    # the flow's own worst slack over both corners must be one of ours
    final = logs / "6_report.json"
    for check in CHECKS:
        overall = metric(final, f"finish__timing__{check}__ws")
        ours = min(worst[corner, check] for corner in CORNERS)
        if abs(overall - ours) > AGREE_NS:
            raise ReportError(f"{check} slack {ours} ns over the corners, but the flow reports {overall} ns")

    violations = metric(logs / "5_2_route.json", "detailedroute__route__drc_errors")
    if violations != int(violations) or violations < 0:
        raise ReportError(f"route violations {violations} is not a count")

    result = {}
    for corner in CORNERS:
        for check in CHECKS:
            result[f"{check}_slack_{corner}_ns"] = worst[corner, check]
    result["route_violations"] = int(violations)
    return result


def main():
    if len(sys.argv) != 2:
        sys.exit("usage: python3 -m aladroop.flow_report FLOW_WORK_FOLDER")
    try:
        result = figures(sys.argv[1])
    except ReportError as error:
        sys.exit(f"flow_report: {error}")
    for name, value in result.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    main()
