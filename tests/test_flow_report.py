"""Flow report tests"""

import os
import subprocess
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "flow"))
import report  # noqa: E402

CASES = os.path.join(HERE, "cases", "flow")


def case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


def test_slack_of_the_routed_sequencer():
    slack = report.parse_slack(case("slack_good.log"))
    assert slack == {"setup_slack_slow_ns": 373.7641, "hold_slack_slow_ns": 0.5935,
                     "setup_slack_fast_ns": 378.5902, "hold_slack_fast_ns": 0.1435}


def test_slack_keeps_corner_and_check_in_any_order():
    slack = report.parse_slack(case("slack_reordered.log"))
    assert slack["setup_slack_slow_ns"] == 12.5
    assert slack["hold_slack_slow_ns"] == -0.03
    assert slack["setup_slack_fast_ns"] == 380.0
    assert slack["hold_slack_fast_ns"] == 0.25


@pytest.mark.parametrize("name", ["slack_missing_fast.log", "slack_garbled.log",
                                  "slack_unended.log", "slack_extra_line.log",
                                  "slack_error.log"])
def test_bad_slack_log_fails(name):
    with pytest.raises(report.ReportError):
        report.parse_slack(case(name))


def test_empty_slack_log_fails():
    with pytest.raises(report.ReportError):
        report.parse_slack("")


def test_clean_route():
    assert report.parse_route(case("route_clean.json"), case("drc_clean.rpt")) == 0


def test_route_violations_counted():
    assert report.parse_route(case("route_two.json"), case("drc_two.rpt")) == 2


@pytest.mark.parametrize("metrics, drc", [("route_clean.json", "drc_two.rpt"),
                                          ("route_two.json", "drc_clean.rpt"),
                                          ("route_no_count.json", "drc_clean.rpt"),
                                          ("route_truncated.json", "drc_clean.rpt")])
def test_bad_route_report_fails(metrics, drc):
    with pytest.raises(report.ReportError):
        report.parse_route(case(metrics), case(drc))


def run_report(drc, route, slack):
    return subprocess.run([sys.executable, os.path.join(HERE, "..", "flow", "report.py"),
                           "--drc", drc, "--route", route, "--slack", slack],
                          capture_output=True, text=True)


def test_command_prints_every_figure():
    result = run_report(os.path.join(CASES, "drc_clean.rpt"), os.path.join(CASES, "route_clean.json"),
                        os.path.join(CASES, "slack_good.log"))
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == [
        "route_violations = 0", "setup_slack_slow_ns = 373.7641", "hold_slack_slow_ns = 0.5935",
        "setup_slack_fast_ns = 378.5902", "hold_slack_fast_ns = 0.1435"]


def test_command_fails_on_missing_report(tmp_path):
    result = run_report(str(tmp_path / "none.rpt"), os.path.join(CASES, "route_clean.json"),
                        os.path.join(CASES, "slack_good.log"))
    assert result.returncode != 0
    assert result.stdout == ""
