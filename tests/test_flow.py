import json
import os
import shutil
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
sys.path.insert(0, os.path.join(ROOT, "flow"))

import reports  # noqa: E402


def case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


def section(kind, group, rows):
    """A report_checks -format end section with (endpoint, required, actual, slack) rows."""
    lines = [f"{kind} group {group}", "", "                                     Required   Actual",
             "Endpoint                                Delay    Delay    Slack", "-" * 63]
    for endpoint, required, actual, slack in rows:
        verdict = "VIOLATED" if slack < 0 else "MET"
        lines.append(f"{endpoint}  {required:8.3f} {actual:8.3f} {slack:8.3f} ({verdict})")
    return "\n".join(lines) + "\n\n"


def write_run(folder, slacks, violations=0):
    """A flow's report and log folders holding the four timing reports and the route results."""
    reports_dir, logs_dir = folder / "reports", folder / "logs"
    reports_dir.mkdir()
    logs_dir.mkdir()
    for (corner, check), slack in slacks.items():
        kind = reports.CHECKS[check]
        # the required time is fixed, so the actual time follows from the slack and the check
        required = 250.0 if check == "setup" else 0.5
        actual = required - slack if check == "setup" else required + slack
        text = section(kind, "clk", [("q_reg/D (sky130_fd_sc_hd__dfrtp_1)", required, actual, slack)])
        (reports_dir / f"flow_{corner}_{check}.rpt").write_text(text)
    (logs_dir / "5_2_route.json").write_text(json.dumps({"detailedroute__route__drc_errors": violations}))
    marker = "violation type: Short\n\tsrcs: net:a net:b \n\tbbox = ( 1, 2 ) - ( 3, 4 ) on Layer met1\n"
    (reports_dir / "5_route_drc.rpt").write_text(marker * violations)
    return reports_dir, logs_dir


DISTINCT = {("slow", "setup"): 100.445, ("slow", "hold"): 0.304,
            ("fast", "setup"): 116.989, ("fast", "hold"): -0.091}


def test_known_setup_report():
    # the clk group's first row is the worst; the asynchronous group is far above it
    assert reports.worst_slack(case("flow_setup.rpt"), "setup") == pytest.approx(100.445)


def test_known_hold_report():
    assert reports.worst_slack(case("flow_hold.rpt"), "hold") == pytest.approx(0.091)


def test_negative_hold_stays_negative():
    assert reports.worst_slack(case("flow_hold_violated.rpt"), "hold") == pytest.approx(-0.043)


def test_setup_and_hold_not_swapped():
    with pytest.raises(reports.ReportError, match="section"):
        reports.worst_slack(case("flow_setup.rpt"), "hold")
    with pytest.raises(reports.ReportError, match="section"):
        reports.worst_slack(case("flow_hold.rpt"), "setup")


@pytest.mark.parametrize("check", ["setup", "hold"])
def test_worst_of_several_paths_in_both_orders(check):
    required = 250.0 if check == "setup" else 0.5
    rows = []
    for name, slack in (("a_reg/D", 3.25), ("b_reg/D", -1.5), ("c_reg/D", 0.75)):
        actual = required - slack if check == "setup" else required + slack
        rows.append((name, required, actual, slack))
    kind = reports.CHECKS[check]
    assert reports.worst_slack(section(kind, "clk", rows), check) == pytest.approx(-1.5)
    assert reports.worst_slack(section(kind, "clk", rows[::-1]), check) == pytest.approx(-1.5)


@pytest.mark.parametrize("check", ["setup", "hold"])
def test_worst_across_groups_in_both_orders(check):
    kind = reports.CHECKS[check]
    required = 250.0 if check == "setup" else 0.5
    low = section(kind, "clk", [("a_reg/D", required, required - 2.0 if check == "setup" else required + 2.0, 2.0)])
    high = section(kind, "asynchronous",
                   [("b_reg/RESET_B", required, required - 9.0 if check == "setup" else required + 9.0, 9.0)])
    assert reports.worst_slack(low + high, check) == pytest.approx(2.0)
    assert reports.worst_slack(high + low, check) == pytest.approx(2.0)


def test_corners_and_checks_map_to_their_figures(tmp_path):
    reports_dir, logs_dir = write_run(tmp_path, DISTINCT, violations=0)
    values = reports.figures(str(reports_dir), str(logs_dir))
    for (corner, check), slack in DISTINCT.items():
        assert values[f"{check}_slack_{corner}_ns"] == pytest.approx(slack)
    assert values["route_violations"] == 0


def test_main_prints_every_figure(tmp_path, capsys):
    reports_dir, logs_dir = write_run(tmp_path, DISTINCT, violations=2)
    assert reports.main([str(reports_dir), str(logs_dir)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert printed == {"route_violations": "2", "setup_slack_slow_ns": "100.445", "hold_slack_slow_ns": "0.304",
                       "setup_slack_fast_ns": "116.989", "hold_slack_fast_ns": "-0.091"}


def test_route_violations_from_real_excerpts():
    assert reports.route_violations(case("flow_route.json"), case("flow_route_drc.rpt")) == 3


@pytest.mark.parametrize("missing", ["flow_fast_hold.rpt", "flow_slow_setup.rpt", "5_route_drc.rpt", "5_2_route.json"])
def test_missing_report_fails_and_prints_nothing(tmp_path, capsys, missing):
    reports_dir, logs_dir = write_run(tmp_path, DISTINCT)
    for folder in (reports_dir, logs_dir):
        if (folder / missing).exists():
            (folder / missing).unlink()
    assert reports.main([str(reports_dir), str(logs_dir)]) != 0
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "missing" in captured.err


@pytest.mark.parametrize("text", [
    "",
    "No paths found.\n",
    # the clock's section with no endpoint
    "max_delay/setup group clk\n\nEndpoint  Delay Delay Slack\n-----\n",
    # a row cut short
    case("flow_setup.rpt").replace("149.676  100.445 (MET)", "149.676  (MET)"),
    # a slack that is not required minus actual
    case("flow_setup.rpt").replace("100.445 (MET)", "110.445 (MET)"),
    # a verdict that disagrees with the slack's sign
    case("flow_setup.rpt").replace("100.445 (MET)", "100.445 (VIOLATED)"),
    # only the asynchronous group: the clock is not constrained
    case("flow_setup.rpt").split("max_delay/setup group clk")[0],
])
def test_garbled_timing_report_fails(text):
    with pytest.raises(reports.ReportError):
        reports.worst_slack(text, "setup")


@pytest.mark.parametrize("metrics, markers", [
    ("{not json", ""),
    ("{}", ""),
    ('{"detailedroute__route__drc_errors": "0"}', ""),
    ('{"detailedroute__route__drc_errors": -1}', ""),
    # the metric and the marker file disagree
    ('{"detailedroute__route__drc_errors": 0}', "violation type: Short\n"),
    ('{"detailedroute__route__drc_errors": 2}', "violation type: Short\n"),
])
def test_garbled_route_results_fail(metrics, markers):
    with pytest.raises(reports.ReportError):
        reports.route_violations(metrics, markers)


def test_script_exits_non_zero_on_garbled_report(tmp_path):
    reports_dir, logs_dir = write_run(tmp_path, DISTINCT)
    shutil.copy(os.path.join(CASES, "flow_setup.rpt"), reports_dir / "flow_fast_hold.rpt")
    with pytest.raises(reports.ReportError):
        reports.figures(str(reports_dir), str(logs_dir))
    assert reports.main([str(reports_dir), str(logs_dir)]) == 1
