#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# make_skew.py : slicer benches with a skewed comparator input pair
# ------------------------------------------------------------------------------

import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
HERE = Path(__file__).resolve().parent

# Widening one input device gives a repeatable offset that a mismatch seed
# cannot, so the search is driven near each end of the trim range.
SKEWS = {
    "pos": ("XM1", "4.4u"),
    "neg": ("XM4", "4.4u"),
}


class SkewError(Exception):
    pass


def subckt(text, name):
    match = re.search(rf"^\.subckt {name}\b.*?^\.ends {name}\b.*?$", text, re.M | re.S)
    if not match:
        raise SkewError(f"no subcircuit {name}")
    return match.group(0)


def widen(comparator, device, width):
    pattern = re.compile(rf"^({device}\s.*?\bw=)(\S+)", re.M)
    if len(pattern.findall(comparator)) != 1:
        raise SkewError(f"{device} is not one line with w= in the comparator")
    return pattern.sub(lambda match: match.group(1) + width, comparator)


def skewed_netlist(side):
    device, width = SKEWS[side]
    comparator = subckt((ROOT / "spice/horvik_comparator.spice").read_text(), "horvik_comparator")
    analog = subckt((ROOT / "spice/horvik_analog.spice").read_text(), "horvik_analog")
    comparator = widen(comparator, device, width).replace("horvik_comparator", f"horvik_comparator_{side}")
    if len(re.findall(r"\bhorvik_comparator\b", analog)) != 1:
        raise SkewError("the analog top does not hold exactly one comparator")
    analog = re.sub(r"\bhorvik_comparator\b", f"horvik_comparator_{side}", analog)
    analog = analog.replace("horvik_analog", f"horvik_analog_{side}")
    return comparator, analog


def deck(side):
    bench = (ROOT / "benches/slicer.sp").read_text()
    device, width = SKEWS[side]
    comparator, analog = skewed_netlist(side)
    include = ".include ../spice/horvik_analog.spice\n"
    if include not in bench or bench.count(" horvik_analog\n") != 1:
        raise SkewError("the slicer bench no longer includes and places horvik_analog once")
    _, body = bench.split("\n", 1)
    title = f"Horvik slicer, whole circuit with {device} widened to {width}"
    banner = (
        "* " + "-" * 78 + "\n"
        f"* slicer_{side}.sp : slicer bench, {device} widened to {width}\n"
        "* " + "-" * 78 + "\n"
        "* Written by make_skew.py from the slicer bench and the product netlists.\n"
    )
    body = re.sub(r"^\* -+\n\* slicer\.sp : .*\n\* -+\n", "", body, count=1, flags=re.M)
    body = body.replace(include, f"{comparator}\n\n{analog}\n")
    # the other includes are kept, one folder further up
    body = re.sub(r"^\.include \.\./", ".include ../../", body, flags=re.M)
    body = body.replace(" horvik_analog\n", f" horvik_analog_{side}\n")
    return f"{title}\n{banner}{body}"


def main():
    try:
        for side in SKEWS:
            (HERE / f"slicer_{side}.sp").write_text(deck(side))
    except (SkewError, OSError) as error:
        print(f"make_skew: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
