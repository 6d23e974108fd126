import json

import pytest

from aladroop.flow_report import DESIGN, ReportError, corner_slacks, figures

KNOWN = {
    ("slow", "setup"): [0.7799, -0.1234],
    ("slow", "hold"): [0.0512, 0.4549],
    ("fast", "setup"): [1.5119, 1.2507],
    ("fast", "hold"): [0.2665, 0.2395],
}


def path(corner, slack):
    """One path of OpenSTA's report_checks, cut to the lines around its slack."""
    state = "MET" if slack >= 0 else "VIOLATED"
    return [
        "Startpoint: sampled[11]$_DFF_PN0_",
        "Endpoint: code[0]$_DFF_PN0_ (rising edge-triggered flip-flop clocked by clk)",
        "Path Group: clk",
        f"Corner: {corner}",
        "-------------------------------------------------------------",
        "             2.6434   data required time",
        "            -2.1339   data arrival time",
        "-------------------------------------------------------------",
        f"             {slack:.4f}   slack ({state})",
        "",
    ]


def report(sections):
    lines = []
    for (corner, check), slacks in sections.items():
        lines.append(f"corner {corner} {check}")
        for slack in slacks:
            lines += path(corner, slack)
    return "\n".join(lines)


def work_folder(tmp_path, text, setup_ws=-0.1234, hold_ws=0.0512, violations=0):
    reports = tmp_path / "reports" / DESIGN
    logs = tmp_path / "logs" / DESIGN
    reports.mkdir(parents=True)
    logs.mkdir(parents=True)
    (reports / "6_corner_slack.rpt").write_text(text)
    (logs / "6_report.json").write_text(json.dumps(
        {"finish__timing__setup__ws": setup_ws, "finish__timing__hold__ws": hold_ws}))
    (logs / "5_2_route.json").write_text(json.dumps({"detailedroute__route__drc_errors": violations}))
    return tmp_path


def test_known_slacks(tmp_path):
    result = figures(work_folder(tmp_path, report(KNOWN), violations=3))
    assert result == {
        "setup_slack_slow_ns": -0.1234,
        "hold_slack_slow_ns": 0.0512,
        "setup_slack_fast_ns": 1.2507,
        "hold_slack_fast_ns": 0.2395,
        "route_violations": 3,
    }


@pytest.mark.parametrize("slacks", [[0.3, -0.2], [-0.2, 0.3]])
def test_worst_in_either_order(slacks):
    sections = dict(KNOWN)
    sections["fast", "hold"] = slacks
    assert corner_slacks(report(sections))["fast", "hold"] == -0.2


def test_corners_are_not_mixed():
    sections = dict(KNOWN)
    sections["slow", "setup"] = [2.0]
    sections["fast", "setup"] = [0.5]
    worst = corner_slacks(report(sections))
    assert worst["slow", "setup"] == 2.0
    assert worst["fast", "setup"] == 0.5


def test_missing_section_fails():
    sections = dict(KNOWN)
    del sections["fast", "hold"]
    with pytest.raises(ReportError, match="no hold slack at the fast corner"):
        corner_slacks(report(sections))


def test_no_paths_fails():
    sections = dict(KNOWN)
    sections["slow", "setup"] = []
    with pytest.raises(ReportError):
        corner_slacks(report(sections) + "\nNo paths found.\n")


def test_garbled_slack_fails():
    text = report(KNOWN).replace("1.2507   slack", "1.25O7   slack")
    with pytest.raises(ReportError, match="unreadable slack line"):
        corner_slacks(text)


def test_unknown_corner_fails():
    text = report(KNOWN).replace("corner fast hold", "corner typical hold")
    with pytest.raises(ReportError):
        corner_slacks(text)


def test_missing_report_fails(tmp_path):
    folder = work_folder(tmp_path, report(KNOWN))
    (folder / "reports" / DESIGN / "6_corner_slack.rpt").unlink()
    with pytest.raises(ReportError, match="cannot read"):
        figures(folder)


def test_missing_route_figure_fails(tmp_path):
    folder = work_folder(tmp_path, report(KNOWN))
    (folder / "logs" / DESIGN / "5_2_route.json").write_text("{}")
    with pytest.raises(ReportError, match="detailedroute__route__drc_errors"):
        figures(folder)


def test_disagreement_with_the_flow_fails(tmp_path):
    folder = work_folder(tmp_path, report(KNOWN), setup_ws=0.5)
    with pytest.raises(ReportError, match="setup slack"):
        figures(folder)
