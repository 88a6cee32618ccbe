#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# hold_range.py : residual of a held trim over supply and VCM
# ------------------------------------------------------------------------------

import math
import os
import sys
from pathlib import Path

import drift
from trim_ends import worst

LOW_SUPPLY = 1.08
CAL_SUPPLY = 1.2
HIGH_SUPPLY = 1.32
CAL_VCM = 0.6
VCMS = (0.5, 0.55, 0.6, 0.65, 0.7, 0.75)
LIMIT = 2.5e-3


class RangeError(Exception):
    pass


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def band(trips, center, limit=LIMIT):
    """Largest interval around center in which the trip stays under limit in magnitude.

    trips maps a supply or VCM to a trip point, and the trip is taken as linear between
    neighbouring points. The result is (low, high, low_open, high_open), where an open end
    is the last point, reached without the limit being crossed. A center that is already at
    or above the limit gives an empty band at center.
    """
    if center not in trips:
        raise RangeError(f"no trip point at the calibration point {center:g}")
    if len(trips) < 2:
        raise RangeError("a band needs trip points on both sides of the calibration point")
    for at, trip in trips.items():
        if not (math.isfinite(at) and math.isfinite(trip)):
            raise RangeError(f"the trip point at {at:g} is not a number")
    points = sorted(trips.items())
    index = [at for at, _ in points].index(center)
    if index in (0, len(points) - 1):
        raise RangeError(f"the calibration point {center:g} lies at an end of the points")
    if abs(trips[center]) >= limit:
        return center, center, False, False

    def edge(outwards):
        near_at, near_trip = outwards[0]
        for at, trip in outwards[1:]:
            if abs(trip) >= limit:
                bound = math.copysign(limit, trip)
                return near_at + (bound - near_trip) * (at - near_at) / (trip - near_trip), False
            near_at, near_trip = at, trip
        return near_at, True

    low, low_open = edge(points[index::-1])
    high, high_open = edge(points[index:])
    return low, high, low_open, high_open


def measure(bench, temp):
    """Trims at both supply ends bisected at the other, and one trim at the calibration
    point bisected over the supply and VCM ranges."""
    trips = {}
    codes = {}
    codes["low"] = drift.trim(bench, temp, supply=LOW_SUPPLY, vcm=CAL_VCM)
    trips["low_to_high"] = drift.operating_trip(bench, temp, codes["low"], supply=HIGH_SUPPLY, vcm=CAL_VCM)
    codes["high"] = drift.trim(bench, temp, supply=HIGH_SUPPLY, vcm=CAL_VCM)
    trips["high_to_low"] = drift.operating_trip(bench, temp, codes["high"], supply=LOW_SUPPLY, vcm=CAL_VCM)

    codes["cal"] = drift.trim(bench, temp, supply=CAL_SUPPLY, vcm=CAL_VCM)
    supply = {level: drift.operating_trip(bench, temp, codes["cal"], supply=level, vcm=CAL_VCM)
              for level in (LOW_SUPPLY, CAL_SUPPLY, HIGH_SUPPLY)}
    vcm = {level: supply[CAL_SUPPLY] if level == CAL_VCM else
           drift.operating_trip(bench, temp, codes["cal"], supply=CAL_SUPPLY, vcm=level)
           for level in VCMS}
    return trips, codes, supply, vcm


def figures(trips, codes, supply, vcm):
    """Printed figures in mV and V, trims as codes from mid scale."""
    found = {"hold_low_to_high_mv": trips["low_to_high"] * 1e3,
             "hold_high_to_low_mv": trips["high_to_low"] * 1e3,
             "hold_supply_worst_mv": abs(worst(trips.values())) * 1e3}
    for level, trip in sorted(supply.items()):
        found[f"hold_vdd_{round(level * 1e3)}_mv"] = trip * 1e3
    for level, trip in sorted(vcm.items()):
        found[f"hold_vcm_{round(level * 1e3)}_mv"] = trip * 1e3
    found["hold_vcm_worst_mv"] = abs(worst(vcm.values())) * 1e3
    for name, trips_at, center in (("supply", supply, CAL_SUPPLY), ("vcm", vcm, CAL_VCM)):
        low, high, low_open, high_open = band(trips_at, center)
        found[f"hold_{name}_band_low_v"] = low
        found[f"hold_{name}_band_high_v"] = high
        found[f"hold_{name}_band_low_open"] = int(low_open)
        found[f"hold_{name}_band_high_open"] = int(high_open)
    for name, code in codes.items():
        found[f"trim_{name}"] = code - drift.MID_CODE
    return found


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        temp = float(os.environ["SIGNOFF_TEMP"])
        bench = drift.Bench(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                            Path.cwd() / "spice" / "horvik_analog.spice", folder,
                            float(os.environ["SIGNOFF_VDD"]))
        found = figures(*measure(bench, temp))
    except (KeyError, ValueError) as error:
        print(f"hold_range: missing or unreadable setting {error}", file=sys.stderr)
        print("hold_low_to_high_mv = failed")
        return 1
    except (OSError, RangeError, drift.SimulationError) as error:
        print(f"hold_range: {error}", file=sys.stderr)
        print("hold_low_to_high_mv = failed")
        return 1
    for name, value in found.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.4f}")
    print(f"decisions = {bench.decisions}")
    print(f"repeats = {bench.repeats}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
