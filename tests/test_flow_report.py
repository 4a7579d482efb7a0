"""Flow figures from hand-made router and timing reports"""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "flow"
sys.path.insert(0, str(ROOT / "flow"))
import flow_report  # noqa: E402
from flow_report import ReportError  # noqa: E402

CLEAN_CHECKS = {f"{kind}_{corner}": 0 for corner in flow_report.CORNERS
                for kind in ("slew_violations", "capacitance_violations", "fanout_violations",
                             "unconstrained_endpoints")}

# timing_limits_slow.log: the routed logic at the slow corner with a max transition of 0.3 ns, a max
# capacitance of 35 fF, a max fanout of 6 and no output delay on five outputs
LIMITS_COUNTS = {"slew_violations": 4, "capacitance_violations": 2, "fanout_violations": 11,
                 "unconstrained_endpoints": 5}


def text(name):
    return (CASES / name).read_text()


def replaced(body, old, new):
    assert old in body
    return body.replace(old, new)


def timing(markers=0):
    return {corner: text(f"timing_{corner}.log").replace("route markers 0", f"route markers {markers}")
            for corner in flow_report.CORNERS}


def limits_at(corner):
    return text("timing_limits_slow.log").replace("corner slow", f"corner {corner}")


def run(capsys, drc, slow="timing_slow.log", fast="timing_fast.log"):
    argv = ["--drc", str(CASES / drc), "--slow", str(CASES / slow), "--fast", str(CASES / fast)]
    status = flow_report.main(argv)
    return status, capsys.readouterr()


# route violations
def test_clean_report_has_no_violation():
    assert flow_report.count_route_violations(text("drc_clean.rpt")) == 0


def test_violations_are_counted():
    assert flow_report.count_route_violations(text("drc_three.rpt")) == 3


def test_violations_reach_the_figures():
    values = flow_report.figures(text("drc_three.rpt"), timing(markers=3))
    assert values["route_violations"] == 3


def test_database_and_report_must_agree():
    with pytest.raises(ReportError, match="route markers"):
        flow_report.figures(text("drc_three.rpt"), timing(markers=0))


def test_garbled_drc_report_fails():
    with pytest.raises(ReportError, match="unexpected line"):
        flow_report.count_route_violations(text("drc_garbled.rpt"))


# slacks and clean checks
def test_slacks_of_both_signs():
    values = flow_report.figures(text("drc_clean.rpt"), timing())
    assert values == {
        "route_violations": 0,
        "setup_slack_slow_ns": pytest.approx(78.396),
        "hold_slack_slow_ns": pytest.approx(0.3458),
        "setup_slack_fast_ns": pytest.approx(79.0491),
        "hold_slack_fast_ns": pytest.approx(-0.0412),
        **CLEAN_CHECKS,
    }


def test_printed_figures(capsys):
    status, output = run(capsys, "drc_clean.rpt")
    assert status == 0
    assert output.out.splitlines() == [
        "route_violations = 0",
        "setup_slack_slow_ns = 78.3960",
        "hold_slack_slow_ns = 0.3458",
        "setup_slack_fast_ns = 79.0491",
        "hold_slack_fast_ns = -0.0412",
        "slew_violations_slow = 0",
        "capacitance_violations_slow = 0",
        "fanout_violations_slow = 0",
        "unconstrained_endpoints_slow = 0",
        "slew_violations_fast = 0",
        "capacitance_violations_fast = 0",
        "fanout_violations_fast = 0",
        "unconstrained_endpoints_fast = 0",
    ]


# checks with violations, at either corner
@pytest.mark.parametrize("corner", flow_report.CORNERS)
def test_check_counts_at_their_corner(corner):
    texts = timing()
    texts[corner] = limits_at(corner)
    values = flow_report.figures(text("drc_clean.rpt"), texts)
    other = [name for name in flow_report.CORNERS if name != corner][0]
    for kind, count in LIMITS_COUNTS.items():
        assert values[f"{kind}_{corner}"] == count
        assert values[f"{kind}_{other}"] == 0


def test_printed_check_counts(capsys):
    status, output = run(capsys, "drc_clean.rpt", slow="timing_limits_slow.log")
    assert status == 0
    lines = output.out.splitlines()
    assert "slew_violations_slow = 4" in lines
    assert "capacitance_violations_slow = 2" in lines
    assert "fanout_violations_slow = 11" in lines
    assert "unconstrained_endpoints_slow = 5" in lines


def test_one_unconstrained_endpoint():
    texts = timing()
    texts["slow"] = replaced(limits_at("slow"), "There are 5 unconstrained endpoints.\n  code[0]\n  code[3]\n"
                             "  code[4]\n  code[5]\n", "There is 1 unconstrained endpoint.\n")
    values = flow_report.figures(text("drc_clean.rpt"), texts)
    assert values["unconstrained_endpoints_slow"] == 1


# missing or garbled sections
SLEW_VIOLATORS = ("_196_/Y                                 0.300    0.336   -0.036 (VIOLATED)\n"
                  "_200_/A                                 0.300    0.336   -0.036 (VIOLATED)\n"
                  "_202_/B1                                0.300    0.336   -0.036 (VIOLATED)\n"
                  "_205_/A                                 0.300    0.336   -0.036 (VIOLATED)\n")

FANOUT_WORST = ("max fanout\n\nPin                                   Limit Fanout  Slack\n"
                "---------------------------------------------------------\n"
                "_126_/X                                   8      8      0 (MET)\n")


@pytest.mark.parametrize("old, new, message", [
    ("section limits\n", "", "sections at slow"),
    ("section violators\n", "", "sections at slow"),
    ("section unconstrained\n", "", "sections at slow"),
    ("section end\n", "", "sections at slow"),
    ("section violators\nsection unconstrained\n", "section unconstrained\nsection violators\n", "sections"),
    ("section end\n", "section end\nsection end\n", "sections at slow"),
    (FANOUT_WORST, "", "no max fanout limit is set"),
    ("2.172 (MET)", "2.172 (PASSED)", "unparsed line under max slew"),
    ("0.258 (MET)", "0.258", "unparsed line under max capacitance"),
    ("Pin                                   Limit Fanout  Slack\n", "", "no table heading"),
    ("section violators\n", "section violators\n[WARNING STA-0000] report cut short\n", "unexpected line"),
    ("section unconstrained\n", "section unconstrained\nThere are 2 unconstrained endpoints.\n", "unparsed line"),
])
def test_garbled_clean_log_fails(old, new, message):
    texts = timing()
    texts["slow"] = replaced(texts["slow"], old, new)
    with pytest.raises(ReportError, match=message):
        flow_report.figures(text("drc_clean.rpt"), texts)


@pytest.mark.parametrize("old, new, message", [
    (SLEW_VIOLATORS, "", "max slew has no rows"),
    ("max slew\n\nPin                                     Limit     Slew    Slack\n"
     "---------------------------------------------------------------\n" + SLEW_VIOLATORS, "",
     "the worst pin is VIOLATED, and 0 pins"),
    ("_205_/A                                 0.300    0.336   -0.036 (VIOLATED)",
     "_205_/A                                 0.300    0.336    0.036 (MET)", "meets its limit"),
    ("There are 5 unconstrained", "There are 6 unconstrained", "6 announced, 5 lines"),
    ("There are 5 unconstrained", "There are five unconstrained", "unparsed line"),
])
def test_garbled_violations_fail(old, new, message):
    texts = timing()
    texts["slow"] = replaced(limits_at("slow"), old, new)
    with pytest.raises(ReportError, match=message):
        flow_report.figures(text("drc_clean.rpt"), texts)


def test_violators_without_a_worst_violation_fail():
    texts = timing()
    clean_worst = text("timing_slow.log").split("section violators\n")[0]
    texts["slow"] = clean_worst + "section violators\n" + limits_at("slow").split("section violators\n")[1]
    with pytest.raises(ReportError, match="the worst pin is MET"):
        flow_report.figures(text("drc_clean.rpt"), texts)


@pytest.mark.parametrize("old, new", [
    ("worst slack min -0.0412\n", ""),
    ("worst slack max 79.0491", "worst slack max INF"),
    ("corner fast", "corner slow"),
    (" time 1ns", " time 1ps"),
    ("route markers 0\n", ""),
    ("worst slack min -0.0412\n", "worst slack min -0.0412\nworst slack min 0.5\n"),
])
def test_missing_or_garbled_timing_fails(old, new):
    texts = timing()
    texts["fast"] = replaced(texts["fast"], old, new)
    with pytest.raises(ReportError):
        flow_report.figures(text("drc_clean.rpt"), texts)


def test_log_before_the_sections_fails(capsys, tmp_path):
    # a timing log of the report without section lines
    old = text("timing_fast.log")
    (tmp_path / "fast.log").write_text(old[:old.index("section limits")] + old[old.index("section end\n") + 12:])
    status, output = run(capsys, "drc_clean.rpt", fast=str(tmp_path / "fast.log"))
    assert status == 1
    assert "sections at fast: found none" in output.err
    assert output.out == ""


def test_missing_report_fails(capsys):
    status, output = run(capsys, "drc_absent.rpt")
    assert status == 1
    assert "cannot read" in output.err
    assert output.out == ""
    status, _ = run(capsys, "drc_clean.rpt", slow="timing_absent.log")
    assert status == 1
