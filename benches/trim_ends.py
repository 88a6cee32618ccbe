#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# trim_ends.py : residual of parts trimmed near both ends of the range
# ------------------------------------------------------------------------------

import os
import re
import sys
from pathlib import Path

import drift

# An input device widened by 11 % gives about 25 to 35 mV of offset, which the
# search trims 20 to 31 codes from mid scale. A part that ends nearer than
# FAR_CODES to mid scale does not test an end, and fails the bench.
WIDENING = 0.11
FAR_CODES = 16
COMPARATOR = "horvik_comparator"


class NetlistError(Exception):
    pass


# ------------------------------------------------------------------------------
# Offset source
# ------------------------------------------------------------------------------

WIDTH = re.compile(r"(\bw\s*=\s*)([0-9.eE+-]+)([a-zA-Z]*)", re.IGNORECASE)
SCALES = {"": 1.0, "u": 1e-6, "n": 1e-9}


def widen_input(text, gate, share):
    """The netlist with every comparator device on gate widened by share.

    Fingers of an extracted device are separate instances, so each of them is
    widened. The comparator must hold at least one such device.
    """
    lines = text.splitlines()
    inside = False
    found = False
    result = []
    for line in lines:
        fields = line.split()
        if fields and fields[0].lower() == ".subckt":
            inside = len(fields) > 1 and fields[1] == COMPARATOR
        elif fields and fields[0].lower() == ".ends":
            inside = False
        elif inside and fields and fields[0][0] in "xXmM" and len(fields) > 3 \
                and fields[2] == gate:
            match = WIDTH.search(line)
            if match is None:
                raise NetlistError(f"no width on {fields[0]}")
            if match.group(3).lower() not in SCALES:
                raise NetlistError(f"unknown unit of width on {fields[0]}: {match.group(0)}")
            width = float(match.group(2)) * SCALES[match.group(3).lower()] * (1 + share)
            line = line[:match.start()] + f"{match.group(1)}{width:.6e}" + line[match.end():]
            found = True
        result.append(line)
    if not found:
        raise NetlistError(f"no {COMPARATOR} device has its gate on {gate}")
    return "\n".join(result) + "\n"


def worst(residuals):
    """The residual of largest magnitude, signed."""
    return max(residuals, key=abs)


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    temp = float(os.environ["SIGNOFF_TEMP"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    top = Path.cwd() / "spice" / "horvik_analog.spice"
    try:
        text = netlist.read_text()
        residuals = {}
        codes = {}
        for end, gate in (("inp", "CINP"), ("inn", "CINN")):
            copy = folder / f"netlist_{end}.spice"
            copy.write_text(widen_input(text, gate, WIDENING))
            run_folder = folder / end
            run_folder.mkdir(exist_ok=True)
            bench = drift.Bench(os.environ["SIGNOFF_HEADER"], copy, top, run_folder, vdd)
            codes[end], residuals[end] = drift.measure_residual(bench, temp, temp)
            if abs(codes[end] - drift.MID_CODE) < FAR_CODES:
                raise NetlistError(f"the {end} part trimmed to code {codes[end]}, "
                                   "too near mid scale to test the end")
    except (OSError, NetlistError, drift.SimulationError) as error:
        print(f"trim_ends: {error}", file=sys.stderr)
        print("residual_mv = failed")
        return 1
    for end in ("inp", "inn"):
        print(f"trim_{end} = {codes[end] - drift.MID_CODE}")
        print(f"residual_{end}_mv = {residuals[end] * 1e3:.4f}")
    print(f"residual_mv = {abs(worst(residuals.values())) * 1e3:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
