# ------------------------------------------------------------------------------
# test_hold_range.py : known answers for the hold range figures
# ------------------------------------------------------------------------------

import math
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import hold_range  # noqa: E402

STEP = 1.2e-3


class IdealBench:
    """A comparator whose trip moves linearly with supply and VCM.

    trip = offset + supply_slope (supply - 1.2) + vcm_slope (vcm - 0.6) + STEP (code - 32),
    lowered by STEP / 2 while HALF is on its calibration side. The moves apply only to the
    part of the offset that the trim cancels, as an M5/M6 mismatch does.
    """

    def __init__(self, offset, supply_slope, vcm_slope):
        self.offset = offset
        self.supply_slope = supply_slope
        self.vcm_slope = vcm_slope
        self.decisions = 0
        self.repeats = 0
        self.calls = []

    def decide(self, temp, code, vin, cal=0, half=0, supply=None, vcm=None):
        self.decisions += 1
        self.calls.append((cal, supply, vcm))
        trip = (self.offset + self.supply_slope * (supply - 1.2) + self.vcm_slope * (vcm - 0.6)
                + STEP * (code - 32) - (STEP / 2 if half else 0.0))
        return (0.0 if cal else vin) > trip


# ------------------------------------------------------------------------------
# Band
# ------------------------------------------------------------------------------

def test_band_crosses_the_limit_between_points():
    trips = {1.08: 3.5e-3, 1.2: 0.5e-3, 1.32: -1.5e-3}
    low, high, low_open, high_open = hold_range.band(trips, 1.2)
    # 0.5 mV rises to 2.5 mV two thirds of the way to 1.08 V
    assert low == pytest.approx(1.2 - 0.08)
    assert high == pytest.approx(1.32)
    assert (low_open, high_open) == (False, True)


def test_band_keeps_the_sign_of_the_crossing():
    trips = {0.5: -4.5e-3, 0.55: -2.0e-3, 0.6: 0.5e-3, 0.65: 2.0e-3, 0.7: 3.0e-3, 0.75: 9e-3}
    low, high, low_open, high_open = hold_range.band(trips, 0.6)
    assert low == pytest.approx(0.55 - 0.05 * 0.5 / 2.5)
    assert high == pytest.approx(0.65 + 0.05 * 0.5 / 1.0)
    assert not low_open and not high_open


def test_band_stops_at_the_first_crossing():
    # the residual returns under the limit at 0.75 V, which the band does not reach
    trips = {0.5: 0.0, 0.55: 0.0, 0.6: 0.0, 0.65: 0.0, 0.7: 5e-3, 0.75: 0.0}
    assert hold_range.band(trips, 0.6)[1] == pytest.approx(0.675)


def test_band_is_empty_at_a_failing_calibration_point():
    assert hold_range.band({1.08: 0.0, 1.2: -2.6e-3, 1.32: 0.0}, 1.2) == (1.2, 1.2, False, False)


def test_band_is_open_within_the_limit():
    assert hold_range.band({1.08: 2.4e-3, 1.2: 0.0, 1.32: -2.4e-3}, 1.2) == (1.08, 1.32, True, True)


def test_band_without_its_calibration_point_fails():
    with pytest.raises(hold_range.RangeError, match="no trip point at the calibration point"):
        hold_range.band({1.08: 0.0, 1.32: 0.0}, 1.2)


def test_band_with_a_missing_trip_fails():
    with pytest.raises(hold_range.RangeError, match="not a number"):
        hold_range.band({1.08: math.nan, 1.2: 0.0, 1.32: 0.0}, 1.2)
    with pytest.raises(hold_range.RangeError, match="at an end"):
        hold_range.band({1.2: 0.0, 1.32: 0.0}, 1.2)
    with pytest.raises(hold_range.RangeError, match="both sides"):
        hold_range.band({1.2: 0.0}, 1.2)


# ------------------------------------------------------------------------------
# Sequence and worst picking
# ------------------------------------------------------------------------------

def run(offset=7.3e-3, supply_slope=-14e-3, vcm_slope=20e-3):
    bench = IdealBench(offset, supply_slope, vcm_slope)
    return bench, hold_range.figures(*hold_range.measure(bench, 27.0))


def test_trim_at_one_end_reads_the_change_at_the_other():
    bench, found = run()
    # a trim leaves the trip within half a step of zero, and 0.24 V moves it by 3.36 mV
    assert found["hold_low_to_high_mv"] == pytest.approx(-3.36, abs=0.65)
    assert found["hold_high_to_low_mv"] == pytest.approx(3.36, abs=0.65)
    assert found["hold_low_to_high_mv"] < 0 < found["hold_high_to_low_mv"]
    assert found["hold_supply_worst_mv"] == pytest.approx(
        max(abs(found["hold_low_to_high_mv"]), abs(found["hold_high_to_low_mv"])))
    assert all(call[0] == 0 or call[2] == 0.6 for call in bench.calls)


def test_swapped_supply_slope_swaps_the_signs():
    _, found = run(supply_slope=14e-3)
    assert found["hold_low_to_high_mv"] > 0 > found["hold_high_to_low_mv"]


def test_vcm_trips_follow_the_slope():
    _, found = run(offset=0.0, supply_slope=0.0, vcm_slope=20e-3)
    trip = found["hold_vcm_600_mv"]
    assert abs(trip) <= 0.6 + 1e-9
    assert found["hold_vcm_500_mv"] == pytest.approx(trip - 2.0, abs=0.05)
    assert found["hold_vcm_750_mv"] == pytest.approx(trip + 3.0, abs=0.05)
    assert found["hold_vdd_1200_mv"] == found["hold_vcm_600_mv"]
    assert found["hold_vcm_worst_mv"] == pytest.approx(abs(found["hold_vcm_750_mv"]))
    # 2.5 mV is reached 0.125 V above the calibration point, less its residual; each trip
    # carries up to 0.025 mV of bisection error, 2.5 mV of VCM on this slope
    assert found["hold_vcm_band_high_v"] == pytest.approx(0.6 + (2.5 - trip) / 20, abs=3e-3)
    assert found["hold_vcm_band_low_open"] == 1 and found["hold_vcm_band_high_open"] == 0


def measured(low_to_high, high_to_low, vcm_low, vcm_high):
    trips = {"low_to_high": low_to_high, "high_to_low": high_to_low}
    supply = {1.08: 1e-3, 1.2: 0.2e-3, 1.32: -1e-3}
    vcm = {0.5: vcm_low, 0.55: 0.5e-3, 0.6: 0.2e-3, 0.65: 0.1e-3, 0.7: -0.5e-3, 0.75: vcm_high}
    return hold_range.figures(trips, {"low": 30, "high": 33, "cal": 32}, supply, vcm)


def test_worst_is_picked_in_both_orders():
    found = measured(-3.1e-3, 2.2e-3, 1.4e-3, -0.9e-3)
    assert found["hold_supply_worst_mv"] == pytest.approx(3.1)
    assert found["hold_vcm_worst_mv"] == pytest.approx(1.4)
    found = measured(2.2e-3, -3.1e-3, -0.9e-3, 1.4e-3)
    assert found["hold_supply_worst_mv"] == pytest.approx(3.1)
    assert found["hold_vcm_worst_mv"] == pytest.approx(1.4)
    assert found["hold_low_to_high_mv"] == pytest.approx(2.2)
    assert found["hold_high_to_low_mv"] == pytest.approx(-3.1)
    assert (found["trim_low"], found["trim_high"], found["trim_cal"]) == (-2, 1, 0)


def test_trims_are_codes_from_mid_scale():
    _, found = run(offset=7.3e-3, supply_slope=0.0, vcm_slope=0.0)
    # the offset takes six steps of 1.2 mV to cancel
    assert found["trim_low"] == found["trim_high"] == found["trim_cal"] == -6


# ------------------------------------------------------------------------------
# Inputs that must fail
# ------------------------------------------------------------------------------

def test_command_fails_without_its_settings(tmp_path):
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "hold_range.py")], cwd=ROOT,
                          env={"SIGNOFF_DIR": str(tmp_path), "PATH": "/usr/bin:/bin"},
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert "hold_low_to_high_mv = failed" in done.stdout
    assert "hold_range:" in done.stderr


def test_trip_outside_every_window_fails():
    # an offset beyond the trim range leaves no trip point that a window can find
    with pytest.raises(hold_range.drift.SimulationError):
        run(offset=2.0)
