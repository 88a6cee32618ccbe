# ------------------------------------------------------------------------------
# test_trim_ends.py : offset source and figure of the trim-ends bench
# ------------------------------------------------------------------------------

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import trim_ends  # noqa: E402

NETLIST = """\
.subckt horvik_input_switch INP INN VCM CAL CINP CINN VDD VSS
XMN3 INP CALN CINP VSS sg13_lv_nmos w=1u l=0.5u ng=1
.ends horvik_input_switch
.subckt horvik_comparator CLKI CINP CINN REFP REFN SB RB VDD VSS
X30 xs CINP VSS VSS sg13_lv_nmos ad=1.36p w=4u l=2u pre_layout=0
X31 xs CINP VSS VSS sg13_lv_nmos ad=1.36p w=2e-06 l=2u pre_layout=0
X17 VSS CINN xr VSS sg13_lv_nmos ad=1.36p w=4u l=2u pre_layout=0
.ends horvik_comparator
"""


def widths(text, name):
    line = next(line for line in text.splitlines() if line.startswith(name + " "))
    return float(trim_ends.WIDTH.search(line).group(2))


def test_every_finger_on_the_gate_is_widened():
    text = trim_ends.widen_input(NETLIST, "CINP", 0.1)
    assert widths(text, "X30") == pytest.approx(4.4e-6)
    assert widths(text, "X31") == pytest.approx(2.2e-6)
    assert "w=4u" in next(line for line in text.splitlines() if line.startswith("X17"))


def test_other_gate_and_other_cells_stay():
    text = trim_ends.widen_input(NETLIST, "CINN", 0.1)
    assert widths(text, "X17") == pytest.approx(4.4e-6)
    assert "w=4u" in next(line for line in text.splitlines() if line.startswith("X30"))
    # the switch has CINP on a source, not a gate, and is another cell
    assert "XMN3 INP CALN CINP VSS sg13_lv_nmos w=1u" in text


def test_no_comparator_device_on_the_gate_fails():
    with pytest.raises(trim_ends.NetlistError):
        trim_ends.widen_input(NETLIST, "REFQ", 0.1)


def test_missing_comparator_fails():
    text = NETLIST.replace("horvik_comparator", "horvik_other")
    with pytest.raises(trim_ends.NetlistError):
        trim_ends.widen_input(text, "CINP", 0.1)


def test_device_without_width_fails():
    text = NETLIST.replace("w=4u l=2u pre_layout=0\nX31", "l=2u pre_layout=0\nX31")
    with pytest.raises(trim_ends.NetlistError):
        trim_ends.widen_input(text, "CINP", 0.1)


@pytest.mark.parametrize("residuals", [(-0.6e-3, 1.1e-3), (1.1e-3, -0.6e-3)])
def test_worst_keeps_the_larger_magnitude(residuals):
    assert trim_ends.worst(residuals) == pytest.approx(1.1e-3)


@pytest.mark.parametrize("residuals", [(-1.3e-3, 0.4e-3), (0.4e-3, -1.3e-3)])
def test_worst_keeps_the_sign(residuals):
    assert trim_ends.worst(residuals) == pytest.approx(-1.3e-3)


def test_width_in_an_unknown_unit_fails():
    text = NETLIST.replace("w=4u l=2u pre_layout=0\nX31", "w=4mil l=2u pre_layout=0\nX31")
    with pytest.raises(trim_ends.NetlistError):
        trim_ends.widen_input(text, "CINP", 0.1)


def test_width_in_nanometres_is_scaled():
    text = trim_ends.widen_input(NETLIST.replace("w=2e-06", "w=2000n"), "CINP", 0.1)
    assert widths(text, "X31") == pytest.approx(2.2e-6)
