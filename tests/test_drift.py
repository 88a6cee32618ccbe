# ------------------------------------------------------------------------------
# test_drift.py : known answers for the drift searches and figures
# ------------------------------------------------------------------------------

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))

import drift  # noqa: E402


def comparator(trip):
    """Ideal decision: DOUT high when the input is above the trip point."""
    return lambda vin: vin > trip


# ------------------------------------------------------------------------------
# Searches
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("trip", [1.234e-3, -2.468e-3])
def test_bisect_known_trip(trip):
    found, decisions, side = drift.bisect(comparator(trip), -8e-3, 8e-3)
    assert side == 0
    assert abs(found - trip) < 0.03e-3
    assert decisions == 9


def test_find_trip_moves_the_window():
    found, _ = drift.find_trip(comparator(9.5e-3), 0.0, 2e-3)
    assert abs(found - 9.5e-3) < 0.03e-3
    found, _ = drift.find_trip(comparator(-9.5e-3), 0.0, 2e-3)
    assert abs(found + 9.5e-3) < 0.03e-3


def test_find_trip_without_crossing_fails():
    with pytest.raises(drift.SimulationError):
        drift.find_trip(lambda vin: True, 0.0, 2e-3)


@pytest.mark.parametrize("offset, code", [(-10e-3, 40), (10e-3, 23), (-50e-3, 63), (50e-3, 0)])
def test_sar_follows_the_controller(offset, code):
    # trip(code) = offset + 1.18 mV (code - 32); a high keeps the bit while the trip is below zero
    step = 1.18e-3
    found = drift.sar(lambda trial: 0.0 > offset + step * (trial - 32))
    assert found == code


# ------------------------------------------------------------------------------
# Span change
# ------------------------------------------------------------------------------

def trips(low_change, high_change, mid_shift=0.7e-3):
    cold = {0: -38e-3, 32: 1e-3, 63: 37e-3}
    table = {(0, code): trip for code, trip in cold.items()}
    table[(70, 32)] = cold[32] + mid_shift
    table[(70, 0)] = cold[0] + mid_shift + low_change
    table[(70, 63)] = cold[63] + mid_shift + high_change
    return table


def test_span_change_picks_the_larger_in_both_orders():
    worst, changes = drift.span_change(trips(-0.3e-3, 0.8e-3))
    assert worst == pytest.approx(0.8e-3)
    assert changes == pytest.approx([-0.3e-3, 0.8e-3])
    worst, changes = drift.span_change(trips(-0.8e-3, 0.3e-3))
    assert worst == pytest.approx(0.8e-3)
    assert changes == pytest.approx([-0.8e-3, 0.3e-3])


def test_span_change_ignores_a_common_shift():
    worst, _ = drift.span_change(trips(0.0, 0.0, mid_shift=5e-3))
    assert worst == pytest.approx(0.0, abs=1e-12)


# ------------------------------------------------------------------------------
# ngspice output
# ------------------------------------------------------------------------------

def test_decision_high_and_low():
    text = (CASES / "drift_decision_high.log").read_text()
    assert drift.read_decision(text, 400e-9) is True
    low = text.replace("dout = 1.319987e+00", "dout = 3.1e-09")
    assert drift.read_decision(low, 400e-9) is False


@pytest.mark.parametrize("case", ["drift_decision_stopped.log", "drift_decision_garbled.log"])
def test_decision_from_a_failed_run_fails(case):
    with pytest.raises(drift.SimulationError):
        drift.read_decision((CASES / case).read_text(), 400e-9)


def test_decision_missing_or_undecided_fails():
    text = (CASES / "drift_decision_high.log").read_text()
    with pytest.raises(drift.SimulationError):
        drift.read_decision(text.replace("dout =", "dout_x ="), 400e-9)
    with pytest.raises(drift.SimulationError):
        drift.read_decision(text.replace("dout = 1.319987e+00", "dout = 0.66"), 400e-9)
    with pytest.raises(drift.SimulationError):
        drift.read_decision(text.replace("dout = 1.319987e+00", "dout = nan"), 400e-9)
    with pytest.raises(drift.SimulationError):
        drift.read_decision(text + "dout = 1.3\n", 400e-9)


def test_references_missing_fails():
    with pytest.raises(drift.SimulationError):
        drift.read_references("dv_low = -0.04\ndv_mid = 0.0\n")


def test_simulator_exit_fails(tmp_path):
    bench = drift.Bench("header.spice", "cells.spice", "top.spice", tmp_path, 1.2, ngspice="false")
    with pytest.raises(drift.SimulationError):
        bench.decide(0, 32, 0.0)


def fake_ngspice(tmp_path, outputs):
    """A stand-in for ngspice that prints the given outputs in turn."""
    script = tmp_path / "fake_ngspice"
    state = tmp_path / "calls"
    state.write_text("0")
    lines = ["#!/usr/bin/env python3", "import sys", f"state = {str(state)!r}",
             "calls = int(open(state).read())", "open(state, 'w').write(str(calls + 1))",
             f"outputs = {outputs!r}", "text, code = outputs[min(calls, len(outputs) - 1)]",
             "print(text, file=sys.stderr if code else sys.stdout)", "sys.exit(code)"]
    script.write_text("\n".join(lines) + "\n")
    script.chmod(0o755)
    return str(script)


def test_a_stopped_decision_is_repeated_once(tmp_path):
    high = (CASES / "drift_decision_high.log").read_text().replace("4.000000e-07", "2.5e-07")
    stopped = (CASES / "drift_decision_stopped.log").read_text()
    ngspice = fake_ngspice(tmp_path, [(stopped, 1), (high, 0)])
    bench = drift.Bench("h", "c", "t", tmp_path, 1.32, ngspice=ngspice)
    assert bench.decide(70, 32, 1e-3) is True
    assert bench.repeats == 1


def test_a_decision_that_stops_twice_fails(tmp_path):
    stopped = (CASES / "drift_decision_stopped.log").read_text()
    ngspice = fake_ngspice(tmp_path, [(stopped, 1)])
    bench = drift.Bench("h", "c", "t", tmp_path, 1.08, ngspice=ngspice)
    with pytest.raises(drift.SimulationError):
        bench.decide(0, 32, 1e-3)
