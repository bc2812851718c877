import json

import pytest

from flow import report

SLACKS = {("slow", "max"): 1499.859464856944, ("slow", "min"): 0.29129746661531514,
          ("fast", "max"): 1499.9573492269906, ("fast", "min"): 0.12274233365999797}


def route_json(tmp_path, metrics):
    path = tmp_path / "5_2_route.json"
    path.write_text(json.dumps(metrics))
    return str(path)


def slack_log(tmp_path, slacks=SLACKS, extra=()):
    """The log of 'make run' with flow/slack.tcl: make's and openroad's own lines around the slack lines."""
    lines = ["make: Entering directory '/opt/orfs/flow'", "OpenROAD 26Q2", "[INFO ODB-0227] LEF file: sg13g2_tech.lef"]
    lines += [f"SLACK {corner} {check} {value}" for (corner, check), value in slacks.items()]
    lines += list(extra) + ["make: Leaving directory '/opt/orfs/flow'"]
    path = tmp_path / "slack.log"
    path.write_text("\n".join(lines) + "\n")
    return str(path)


ROUTE = {"detailedroute__route__drc_errors__iter:0": 16, "detailedroute__route__drc_errors__iter:3": 0,
         "detailedroute__route__drc_errors": 0, "detailedroute__flow__errors__count": 0}


def test_known_reports_give_known_figures(tmp_path, capsys):
    assert report.main([route_json(tmp_path, ROUTE), slack_log(tmp_path)]) == 0
    assert capsys.readouterr().out.splitlines() == ["route_violations = 0", "slack_slow_ns = 0.291297",
                                                    "slack_fast_ns = 0.122742"]


def test_each_corner_takes_the_worse_of_setup_and_hold(tmp_path):
    slacks = {("slow", "max"): -0.5, ("slow", "min"): 0.2, ("fast", "max"): 3.0, ("fast", "min"): -0.01}
    assert report.corner_slacks(slack_log(tmp_path, slacks)) == {"slow": -0.5, "fast": -0.01}
    assert report.route_violations(route_json(tmp_path, dict(ROUTE, detailedroute__route__drc_errors=7))) == 7


def test_missing_reports_fail(tmp_path, capsys):
    assert report.main([str(tmp_path / "5_2_route.json"), slack_log(tmp_path)]) != 0
    assert report.main([route_json(tmp_path, ROUTE), str(tmp_path / "none.log")]) != 0
    assert capsys.readouterr().out == ""


@pytest.mark.parametrize("value", [None, "0", 1.5, -1, True])
def test_garbled_route_count_fails(tmp_path, value):
    with pytest.raises(report.ReportError):
        report.route_violations(route_json(tmp_path, dict(ROUTE, detailedroute__route__drc_errors=value)))


def test_garbled_route_report_fails(tmp_path):
    other = {key: value for key, value in ROUTE.items() if key != "detailedroute__route__drc_errors"}
    with pytest.raises(report.ReportError):
        report.route_violations(route_json(tmp_path, other))
    path = tmp_path / "5_2_route.json"
    path.write_text('{"detailedroute__route__drc_errors": 0')
    with pytest.raises(report.ReportError):
        report.route_violations(str(path))


@pytest.mark.parametrize("slacks, extra", [
    ({key: value for key, value in SLACKS.items() if key != ("fast", "min")}, []),
    (SLACKS, ["SLACK slow min 0.5"]),
    (SLACKS, ["SLACK typ min 0.5"]),
    (SLACKS, ["SLACK fast max"]),
    (SLACKS, ["SLACK fast max 0.5 ns"]),
])
def test_missing_repeated_or_unknown_slack_lines_fail(tmp_path, slacks, extra):
    with pytest.raises(report.ReportError):
        report.corner_slacks(slack_log(tmp_path, slacks, extra))


@pytest.mark.parametrize("text", ["1e+30", "-1e+30", "INF", "nan", "met"])
def test_slack_without_a_path_or_a_number_fails(tmp_path, text):
    with pytest.raises(report.ReportError):
        report.corner_slacks(slack_log(tmp_path, {**SLACKS, ("slow", "min"): text}))
