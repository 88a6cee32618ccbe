# ------------------------------------------------------------------------------
# test_layout_rules.py : known answers for the LU.b and wide-line script
# ------------------------------------------------------------------------------

import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
PYTHON = os.environ.get("PYTHON_EXE", sys.executable)


def run(*names):
    paths = [str(CASES / ("layout_%s.gds" % name)) for name in names]
    return subprocess.run([PYTHON, str(ROOT / "layout" / "rules.py"), *paths],
                          capture_output=True, text=True)


def figures(*names):
    result = run(*names)
    assert result.returncode == 0, result.stderr
    values = {}
    for line in result.stdout.splitlines():
        if "=" in line and not line.startswith("#"):
            key, value = line.split("=")
            values[key.strip()] = float(value)
    return values


# ------------------------------------------------------------------------------
# Wide-line spacing
# ------------------------------------------------------------------------------

def test_metal2_space_beside_wide_line_is_reported():
    values = figures("m2_space_020")
    assert values["m2_wide_space_um"] == pytest.approx(0.20, abs=0.001)
    assert values["wide_space_violations"] == 1


def test_metal2_space_of_025_passes():
    values = figures("m2_space_025")
    assert values["m2_wide_space_um"] == pytest.approx(0.25, abs=0.001)
    assert values["wide_space_violations"] == 0


def test_narrow_line_and_short_run_are_not_wide_cases():
    for name in ("m2_narrow", "m2_short_run"):
        values = figures(name)
        assert "m2_wide_space_um" not in values
        assert values["wide_space_violations"] == 0


@pytest.mark.parametrize("name", ["m2_two_020_below", "m2_two_020_above"])
def test_smallest_of_two_spaces_in_either_order(name):
    values = figures(name)
    assert values["m2_wide_space_um"] == pytest.approx(0.20, abs=0.001)
    assert values["wide_space_violations"] == 2


def test_metal1_threshold_is_022():
    assert figures("m1_space_020")["wide_space_violations"] == 1
    values = figures("m1_space_023")
    assert values["m1_wide_space_um"] == pytest.approx(0.23, abs=0.001)
    assert values["wide_space_violations"] == 0


def test_ten_micron_rule_on_metal3():
    values = figures("m3_wide10")
    assert values["m3_10_wide_space_um"] == pytest.approx(0.5, abs=0.001)
    assert values["wide_space_violations"] == 1


def test_topmetal2_needs_5_um():
    values = figures("tm2_space_4")
    assert values["tm2_wide_space_um"] == pytest.approx(4.0, abs=0.001)
    assert values["wide_space_violations"] == 1


# ------------------------------------------------------------------------------
# LU.b
# ------------------------------------------------------------------------------

def test_nplus_25_um_from_tie_fails():
    values = figures("lub_25")
    assert values["lu_b_max_um"] == pytest.approx(25.0, abs=0.1)
    assert values["lu_b_violations"] == 1


def test_nplus_15_um_from_tie_passes():
    values = figures("lub_15")
    assert values["lu_b_max_um"] == pytest.approx(15.0, abs=0.1)
    assert values["lu_b_violations"] == 0


@pytest.mark.parametrize("name", ["lub_two_25_left", "lub_two_25_right"])
def test_farthest_of_two_areas_in_either_order(name):
    values = figures(name)
    assert values["lu_b_max_um"] == pytest.approx(25.0, abs=0.1)
    assert values["lu_b_violations"] == 1


def test_nplus_inside_nwell_is_ignored():
    values = figures("lub_in_nwell")
    assert values["lu_b_violations"] == 0


def test_no_tie_is_a_violation():
    assert figures("lub_no_tie")["lu_b_violations"] == 1


def test_worst_over_several_files():
    values = figures("lub_15", "lub_25", "m2_space_020")
    assert values["lu_b_max_um"] == pytest.approx(25.0, abs=0.1)
    assert values["lu_b_violations"] == 1
    assert values["wide_space_violations"] == 1


# ------------------------------------------------------------------------------
# Inputs that must fail
# ------------------------------------------------------------------------------

def test_missing_gds_fails():
    assert run("missing").returncode != 0


def test_garbled_gds_fails():
    assert run("garbled").returncode != 0


def test_gds_must_be_a_cell_of_the_netlist(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt case A B\n.ends case\n")
    gds = str(CASES / "layout_lub_15.gds")
    script = str(ROOT / "layout" / "rules.py")
    good = subprocess.run([PYTHON, script, "--netlist", str(netlist), gds], capture_output=True)
    assert good.returncode == 0
    netlist.write_text(".subckt other A B\n.ends other\n")
    bad = subprocess.run([PYTHON, script, "--netlist", str(netlist), gds], capture_output=True)
    assert bad.returncode != 0
