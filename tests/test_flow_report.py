"""Flow figures from hand-made router and timing reports"""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "flow"
sys.path.insert(0, str(ROOT / "flow"))
import flow_report  # noqa: E402
from flow_report import ReportError  # noqa: E402


def text(name):
    return (CASES / name).read_text()


def timing(markers=0):
    return {corner: text(f"timing_{corner}.log").replace("route markers 0", f"route markers {markers}")
            for corner in flow_report.CORNERS}


def run(capsys, drc, slow="timing_slow.log", fast="timing_fast.log"):
    argv = ["--drc", str(CASES / drc), "--slow", str(CASES / slow), "--fast", str(CASES / fast)]
    status = flow_report.main(argv)
    return status, capsys.readouterr()


def test_clean_report_has_no_violation():
    assert flow_report.count_route_violations(text("drc_clean.rpt")) == 0


def test_violations_are_counted():
    assert flow_report.count_route_violations(text("drc_three.rpt")) == 3


def test_slacks_of_both_signs():
    values = flow_report.figures(text("drc_clean.rpt"), timing())
    assert values == {
        "route_violations": 0,
        "setup_slack_slow_ns": pytest.approx(78.011),
        "hold_slack_slow_ns": pytest.approx(0.3458),
        "setup_slack_fast_ns": pytest.approx(78.8591),
        "hold_slack_fast_ns": pytest.approx(-0.0412),
    }


def test_printed_figures(capsys):
    status, output = run(capsys, "drc_clean.rpt")
    assert status == 0
    assert output.out.splitlines() == [
        "route_violations = 0",
        "setup_slack_slow_ns = 78.0110",
        "hold_slack_slow_ns = 0.3458",
        "setup_slack_fast_ns = 78.8591",
        "hold_slack_fast_ns = -0.0412",
    ]


def test_violations_reach_the_figures():
    values = flow_report.figures(text("drc_three.rpt"), timing(markers=3))
    assert values["route_violations"] == 3


def test_database_and_report_must_agree():
    with pytest.raises(ReportError, match="route markers"):
        flow_report.figures(text("drc_three.rpt"), timing(markers=0))


def test_garbled_drc_report_fails():
    with pytest.raises(ReportError, match="unexpected line"):
        flow_report.count_route_violations(text("drc_garbled.rpt"))


@pytest.mark.parametrize("old, new", [
    ("worst slack min -0.0412\n", ""),
    ("worst slack max 78.8591", "worst slack max INF"),
    ("corner fast", "corner slow"),
    (" time 1ns", " time 1ps"),
    ("route markers 0\n", ""),
    ("worst slack min -0.0412\n", "worst slack min -0.0412\nworst slack min 0.5\n"),
])
def test_missing_or_garbled_timing_fails(old, new):
    texts = timing()
    texts["fast"] = texts["fast"].replace(old, new)
    with pytest.raises(ReportError):
        flow_report.figures(text("drc_clean.rpt"), texts)


def test_missing_report_fails(capsys):
    status, output = run(capsys, "drc_absent.rpt")
    assert status == 1
    assert "cannot read" in output.err
    assert output.out == ""
    status, _ = run(capsys, "drc_clean.rpt", slow="timing_absent.log")
    assert status == 1
