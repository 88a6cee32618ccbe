# ------------------------------------------------------------------------------
# test_make_skew.py : skewed comparator benches follow the product netlists
# ------------------------------------------------------------------------------

import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "skew"))

import make_skew  # noqa: E402


def widths(text, subckt):
    body = make_skew.subckt(text, subckt)
    return {name: width for name, width in re.findall(r"^(XM\d+)\s.*?\bw=(\S+)", body, re.M)}


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

def test_only_the_named_device_is_widened():
    product = widths((ROOT / "spice/horvik_comparator.spice").read_text(), "horvik_comparator")
    for side, (device, width) in make_skew.SKEWS.items():
        skewed = widths(make_skew.deck(side), f"horvik_comparator_{side}")
        assert skewed[device] == width
        assert {name: value for name, value in skewed.items() if name != device} == \
               {name: value for name, value in product.items() if name != device}


def test_sides_widen_opposite_inputs():
    assert make_skew.SKEWS["pos"][0] == "XM1"
    assert make_skew.SKEWS["neg"][0] == "XM4"


def test_deck_places_the_skewed_top():
    text = make_skew.deck("pos")
    assert ".include ../spice/horvik_analog.spice" not in text
    assert re.search(r"^XDUT .* horvik_analog_pos$", text, re.M)
    assert re.search(r"^XCMP .* horvik_comparator_pos$", text, re.M)
    assert not re.search(r"\bhorvik_comparator\b", text)


def test_includes_reach_the_product_files():
    for side in make_skew.SKEWS:
        names = re.findall(r"^\.include (\S+)", make_skew.deck(side), re.M)
        assert "../../spice/horvik_dac.spice" in names
        for name in names:
            assert (ROOT / "benches" / "skew" / name).is_file(), name


def test_committed_decks_are_current():
    for side in make_skew.SKEWS:
        assert (ROOT / f"benches/skew/slicer_{side}.sp").read_text() == make_skew.deck(side)


# ------------------------------------------------------------------------------
# Inputs that must fail
# ------------------------------------------------------------------------------

def test_missing_device_fails():
    text = (ROOT / "spice/horvik_comparator.spice").read_text()
    comparator = make_skew.subckt(text, "horvik_comparator")
    with pytest.raises(make_skew.SkewError):
        make_skew.widen(comparator.replace("XM1 ", "XQ1 "), "XM1", "4.4u")


def test_missing_subcircuit_fails():
    with pytest.raises(make_skew.SkewError):
        make_skew.subckt("* nothing here\n", "horvik_comparator")
