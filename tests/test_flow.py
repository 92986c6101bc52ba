import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure import MeasureError  # noqa: E402
from measure.flow import corner_slacks, read_text, route_violations, worst_slacks  # noqa: E402

CASES = ROOT / "tests" / "cases"


def case(name):
    return read_text(CASES / name, name)


# route violations

def test_clean_route():
    assert route_violations(case("flow_route_clean.log"), case("flow_drc_clean.rpt")) == 0


def test_violations_left():
    assert route_violations(case("flow_route_left.log"), case("flow_drc_three.rpt")) == 3


def test_report_and_log_disagree():
    with pytest.raises(MeasureError, match="lists 3 violations, the router log counts 0"):
        route_violations(case("flow_route_clean.log"), case("flow_drc_three.rpt"))


def test_unfinished_route():
    with pytest.raises(MeasureError, match="did not complete"):
        route_violations(case("flow_route_unfinished.log"), case("flow_drc_three.rpt"))


@pytest.mark.parametrize("report", ["flow_drc_truncated.rpt", "flow_drc_garbled.rpt"])
def test_unreadable_drc_report(report):
    with pytest.raises(MeasureError, match="DRC report"):
        route_violations(case("flow_route_left.log"), case(report))


def test_missing_report():
    with pytest.raises(MeasureError, match="no file"):
        read_text(CASES / "flow_drc_absent.rpt", "DRC report")


# slacks

def test_corner_slacks():
    assert corner_slacks(case("flow_sta_slow.log")) == ("slow", 0.6475, 0.2487)
    assert corner_slacks(case("flow_sta_violated.log")) == ("slow", -0.4210, 0.0873)


@pytest.mark.parametrize("order", [("flow_sta_slow.log", "flow_sta_fast.log"),
                                   ("flow_sta_fast.log", "flow_sta_slow.log")])
def test_worst_over_corners(order):
    # setup is worst at slow and hold at fast, so each figure comes from another corner
    setup, hold, per_corner = worst_slacks([case(name) for name in order])
    assert (setup, hold) == (0.6475, 0.1346)
    assert per_corner == {"slow": (0.6475, 0.2487), "fast": (1.3184, 0.1346)}


@pytest.mark.parametrize("order", [("flow_sta_violated.log", "flow_sta_fast.log"),
                                   ("flow_sta_fast.log", "flow_sta_violated.log")])
def test_negative_slack_wins(order):
    setup, hold, _ = worst_slacks([case(name) for name in order])
    assert (setup, hold) == (-0.4210, 0.0873)


@pytest.mark.parametrize("report, message", [("flow_sta_unconstrained.log", "no constrained path"),
                                             ("flow_sta_no_hold.log", "no worst slack min")])
def test_unreadable_timing_report(report, message):
    with pytest.raises(MeasureError, match=message):
        worst_slacks([case("flow_sta_slow.log"), case(report)])


def test_corner_given_twice():
    with pytest.raises(MeasureError, match="corner slow twice"):
        worst_slacks([case("flow_sta_slow.log"), case("flow_sta_slow.log")])


def test_no_reports():
    with pytest.raises(MeasureError, match="none given"):
        worst_slacks([])


# the bench's printout

def figures(*arguments):
    return subprocess.run([sys.executable, str(ROOT / "flow" / "figures.py"), *map(str, arguments)],
                          capture_output=True, text=True)


def test_figures_printed():
    run = figures("--route-log", CASES / "flow_route_left.log", "--drc", CASES / "flow_drc_three.rpt",
                  CASES / "flow_sta_fast.log", CASES / "flow_sta_slow.log")
    assert run.returncode == 0, run.stderr
    lines = run.stdout.splitlines()
    assert "route_violations = 3" in lines
    assert "setup_slack_ns = 0.6475" in lines
    assert "hold_slack_ns = 0.1346" in lines


def test_figures_need_both_corners():
    run = figures("--route-log", CASES / "flow_route_clean.log", "--drc", CASES / "flow_drc_clean.rpt",
                  CASES / "flow_sta_slow.log")
    assert run.returncode != 0
    assert "expected ['slow', 'fast']" in run.stderr
    assert "slack_ns" not in run.stdout


def test_figures_missing_report():
    run = figures("--route-log", CASES / "flow_route_clean.log", "--drc", CASES / "flow_drc_absent.rpt",
                  CASES / "flow_sta_slow.log", CASES / "flow_sta_fast.log")
    assert run.returncode != 0
    assert "no file" in run.stderr
    assert "route_violations" not in run.stdout
