# ------------------------------------------------------------------------------
# test_run_flow.py : known answers for the flow's report reading
# ------------------------------------------------------------------------------

import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "flow"))

import run_flow as rf  # noqa: E402


def work_home(tmp_path, finish="flow_finish.rpt", report="flow_report.json", route="flow_route.json"):
    """A WORK_HOME laid out as the stock flow leaves it, filled from the cases."""
    reports = tmp_path / "reports" / rf.PLATFORM / rf.DESIGN / "base"
    logs = tmp_path / "logs" / rf.PLATFORM / rf.DESIGN / "base"
    reports.mkdir(parents=True)
    logs.mkdir(parents=True)
    for case, target in ((finish, reports / "6_finish.rpt"), (report, logs / "6_report.json"),
                         (route, logs / "5_2_route.json")):
        if case is not None:
            shutil.copy(CASES / case, target)
    return tmp_path


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

def test_hold_is_the_worst_at_both_corners():
    slacks = rf.read_slacks(CASES / "flow_finish.rpt")
    assert slacks == {"slow": pytest.approx(0.3633), "fast": pytest.approx(0.0891)}


def test_setup_is_taken_where_it_is_worse():
    slacks = rf.read_slacks(CASES / "flow_finish_setup_worse.rpt")
    assert slacks["slow"] == pytest.approx(-0.75)
    assert slacks["fast"] == pytest.approx(1.25)


def test_corners_are_not_swapped():
    slacks = rf.read_slacks(CASES / "flow_finish.rpt")
    assert slacks["slow"] > slacks["fast"]
    reversed_order = rf.read_slacks(CASES / "flow_finish_setup_worse.rpt")
    assert reversed_order["slow"] < reversed_order["fast"]


def test_violations_add_up(tmp_path):
    result = rf.figures(work_home(tmp_path))
    assert result["violations"] == 3 + 1 + 4 + 0 + 2
    assert result["slack_slow_ns"] == pytest.approx(0.3633)
    assert result["slack_fast_ns"] == pytest.approx(0.0891)


def test_command_prints_the_figures(tmp_path):
    done = subprocess.run([sys.executable, str(ROOT / "flow" / "run_flow.py"), "--reports-only",
                           "--work", str(work_home(tmp_path))], capture_output=True, text=True)
    assert done.returncode == 0
    assert done.stdout.split("\n")[:3] == ["violations = 10", "slack_slow_ns = 0.3633", "slack_fast_ns = 0.0891"]


# ------------------------------------------------------------------------------
# Inputs that must fail
# ------------------------------------------------------------------------------

def test_missing_corner_fails():
    with pytest.raises(rf.FlowError, match="corner fast"):
        rf.read_slacks(CASES / "flow_finish_one_corner.rpt")


def test_garbled_slack_fails():
    with pytest.raises(rf.FlowError, match="not a number"):
        rf.read_slacks(CASES / "flow_finish_garbled.rpt")


def test_garbled_count_fails():
    with pytest.raises(rf.FlowError, match="not a count"):
        rf.read_counts(CASES / "flow_report_garbled.json", rf.FINISH_COUNTS)


def test_missing_count_fails():
    with pytest.raises(rf.FlowError, match="has no detailedroute__route__drc_errors"):
        rf.read_counts(CASES / "flow_report.json", rf.ROUTE_COUNTS)


def test_stock_report_alone_fails(tmp_path):
    path = tmp_path / "6_finish.rpt"
    path.write_text("finish report_worst_slack\n-----\nworst slack max 2498.65\nworst slack min 0.09\n")
    with pytest.raises(rf.FlowError, match="corner slow"):
        rf.read_slacks(path)


@pytest.mark.parametrize("absent", ["finish", "report", "route"])
def test_command_fails_without_a_report(tmp_path, absent):
    work = work_home(tmp_path, **{absent: None})
    done = subprocess.run([sys.executable, str(ROOT / "flow" / "run_flow.py"), "--reports-only",
                           "--work", str(work)], capture_output=True, text=True)
    assert done.returncode != 0
    assert "missing" in done.stderr
    assert "violations" not in done.stdout and "slack" not in done.stdout
