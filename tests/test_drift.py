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
# Threshold change
# ------------------------------------------------------------------------------

def test_threshold_change_known_answer_and_sign():
    table = trips(0.0, 0.0, mid_shift=0.7e-3)
    # THR +31 reads 36.0 mV above mid code at 0 C and 36.5 mV at 70 C
    thresholds = {0: table[(0, 32)] + 36.0e-3, 70: table[(70, 32)] + 36.5e-3}
    assert drift.threshold_change(table, thresholds) == pytest.approx(0.5e-3)
    thresholds = {0: table[(0, 32)] + 36.5e-3, 70: table[(70, 32)] + 36.0e-3}
    assert drift.threshold_change(table, thresholds) == pytest.approx(-0.5e-3)


def test_threshold_change_ignores_a_common_shift():
    table = trips(0.0, 0.0, mid_shift=5e-3)
    thresholds = {0: table[(0, 32)] + 36e-3, 70: table[(70, 32)] + 36e-3}
    assert drift.threshold_change(table, thresholds) == pytest.approx(0.0, abs=1e-12)


class IdealBench:
    """Trip = offset + G (REFP - REFN), with REFP - REFN a step a trim or
    threshold code and G and the step moving from 0 C to 70 C."""

    STEP = {0: 1.22e-3, 70: 1.24e-3}
    GAIN = {0: 0.91, 70: 0.93}

    def __init__(self, threshold_step=None):
        self.threshold_step = threshold_step or self.STEP
        self.decisions = 0
        self.calls = []

    def dv(self, temp, code, thr):
        return self.STEP[temp] * (code - 32) + self.threshold_step[temp] * thr

    def trip(self, temp, code, thr):
        return 1.5e-3 + self.GAIN[temp] * self.dv(temp, code, thr)

    def references(self, temp):
        return {(code, thr): self.dv(temp, code, thr) for _, code, thr in drift.REFERENCE_POINTS}

    def decide(self, temp, code, vin, cal=0, half=0, supply=None, vcm=None, thr=0):
        self.decisions += 1
        self.calls.append((temp, code, thr))
        return vin > self.trip(temp, code, thr)


def run_threshold(bench):
    found, gain, cold, hot = drift.measure_span(bench)
    before = bench.decisions
    thresholds = drift.measure_threshold(bench, found, gain, {0: cold, 70: hot})
    return found, thresholds, bench.decisions - before


def test_threshold_trips_with_three_decisions_each():
    bench = IdealBench()
    found, thresholds, decisions = run_threshold(bench)
    assert decisions == 6
    assert all(call[1:] == (32, 31) for call in bench.calls[-6:])
    for temp in (0, 70):
        assert thresholds[temp] == pytest.approx(bench.trip(temp, 32, 31), abs=0.03e-3)
    # the threshold step follows the trim step: only G and the step move
    expected = (bench.GAIN[70] * bench.STEP[70] - bench.GAIN[0] * bench.STEP[0]) * 31
    assert drift.threshold_change(found, thresholds) == pytest.approx(expected, abs=0.1e-3)


def test_threshold_step_apart_from_the_trim_step_is_seen():
    # a threshold array whose step grows 3 % more than the trim's from 0 C to 70 C
    bench = IdealBench({0: 1.22e-3, 70: 1.24e-3 * 1.03})
    found, thresholds, _ = run_threshold(bench)
    change = drift.threshold_change(found, thresholds)
    expected = (bench.GAIN[70] * 1.24e-3 * 1.03 - bench.GAIN[0] * 1.22e-3) * 31
    assert change == pytest.approx(expected, abs=0.1e-3)
    assert change > 1.2e-3


# ------------------------------------------------------------------------------
# Circuit and deck
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("thr, bits", [(0, "000000"), (31, "011111"), (-32, "100000"),
                                       (-1, "111111"), (5, "000101")])
def test_threshold_bits_are_twos_complement(thr, bits):
    found = drift.threshold_bits(thr)
    assert "".join(str(found[f"t{bit}"]) for bit in reversed(range(6))) == bits


@pytest.mark.parametrize("thr", [32, -33])
def test_threshold_outside_the_range_fails(thr):
    with pytest.raises(ValueError):
        drift.threshold_bits(thr)


def test_circuit_drives_the_threshold_pins():
    text = drift.circuit(32, 0.0, thr=-32)
    assert "VTHR5   THR5  0 {vdd*1}" in text and "VTHR0   THR0  0 {vdd*0}" in text
    xdut = [line for line in text.splitlines() if line.startswith("XDUT")]
    assert xdut == ["XDUT INP INN VCM CLK CAL HALF CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 "
                    "THR5 THR4 THR3 THR2 THR1 THR0 DOUT VDD 0 horvik_analog"]


def test_deck_includes_the_dac_ahead_of_the_top(tmp_path):
    bench = drift.Bench("corner.lib", "cells.spice", "/x/spice/horvik_analog.spice", tmp_path, 1.2)
    deck = bench._deck("decision 1", 0, drift.circuit(32, 0.0), ".op")
    includes = [line.split()[1] for line in deck.splitlines() if line.startswith(".include")]
    assert includes == ["corner.lib", "cells.spice", "/x/spice/horvik_dac.spice",
                        "/x/spice/horvik_analog.spice"]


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
    with pytest.raises(drift.SimulationError):
        drift.read_references("dv_low = -0.04\ndv_mid = 0.0\ndv_high = 0.04\n")


def test_references_keyed_by_code_and_threshold():
    found = drift.read_references("dv_low = -0.04\ndv_mid = 0.001\ndv_high = 0.04\ndv_thr = 0.0395\n")
    assert found == {(0, 0): -0.04, (32, 0): 0.001, (63, 0): 0.04, (32, 31): 0.0395}


def test_references_deck_sets_the_threshold(tmp_path):
    text = "dv_low = -0.04\ndv_mid = 0.001\ndv_high = 0.04\ndv_thr = 0.0395\n"
    bench = drift.Bench("h", "c", "t", tmp_path, 1.2, ngspice=fake_ngspice(tmp_path, [(text, 0)]))
    assert bench.references(0)[(32, 31)] == pytest.approx(0.0395)
    deck = (tmp_path / "references_0.sp").read_text()
    point = deck[deck.index("let dv_high"):deck.index("let dv_thr")]
    assert "alter vcode5 dc = 1.2000" in point and "alter vcode4 dc = 0.0000" in point
    assert "alter vthr5 dc = 0.0000" in point and "alter vthr0 dc = 1.2000" in point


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
