# ------------------------------------------------------------------------------
# test_netlist_spice.py : gate-level Verilog to SPICE, known answers
# ------------------------------------------------------------------------------

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "flow"))

import netlist_spice as ns  # noqa: E402

CELLS = CASES / "netlist_cells.spice"


def convert(case):
    module, ports, instances = ns.read_netlist(CASES / case)
    return ns.to_spice(module, ports, instances, ns.read_cells(CELLS))


def lines_of(text, prefix):
    return [line for line in text.splitlines() if line.startswith(prefix)]


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

def test_ports_expand_msb_first_with_supplies_last():
    text = convert("netlist_counter.v")
    assert lines_of(text, ".subckt counter") == [".subckt counter clk rst_n count_1 count_0 VDD VSS"]


def test_pins_follow_the_cells_spice_order():
    instances = lines_of(convert("netlist_counter.v"), "X")
    assert instances == [
        "X_1_ _0_ count_0 VDD VSS sg13g2_inv_1",
        "Xcount__DFF__0 count_0 clk _0_ rst_n VDD VSS sg13g2_dfrbpq_1",
        "X_2_ carry_1 count_0 count_1 VDD VSS sg13g2_nand2_1",
        "Xcount__DFF__1 count_1 clk carry_1 rst_n VDD VSS sg13g2_dfrbpq_1",
    ]


def test_nand_inputs_are_not_swapped():
    # the case lists B before A, and A drives the first input pin
    line = lines_of(convert("netlist_counter.v"), "X_2_")[0]
    assert line.split()[2:4] == ["count_0", "count_1"]


def test_only_used_cells_are_copied():
    text = convert("netlist_counter.v")
    copied = [line.split()[1] for line in lines_of(text, ".subckt sg13g2")]
    assert copied == ["sg13g2_dfrbpq_1", "sg13g2_inv_1", "sg13g2_nand2_1"]


def test_cell_pins_are_read_in_order():
    cells = ns.read_cells(CELLS)
    assert cells["sg13g2_dfrbpq_1"][0] == ["Q", "CLK", "D", "RESET_B", "VDD", "VSS"]


def test_command_writes_the_file(tmp_path):
    output = tmp_path / "counter.spice"
    done = subprocess.run([sys.executable, str(ROOT / "flow" / "netlist_spice.py"), "--top", "counter",
                           str(CASES / "netlist_counter.v"), str(CELLS), str(output)],
                          capture_output=True, text=True)
    assert done.returncode == 0
    assert ".ends counter" in output.read_text()


# ------------------------------------------------------------------------------
# Inputs that must fail
# ------------------------------------------------------------------------------

def test_wrong_pin_fails():
    with pytest.raises(ns.NetlistError, match="has no pin Z"):
        convert("netlist_wrong_pin.v")


def test_missing_cell_fails():
    with pytest.raises(ns.NetlistError, match="sg13g2_nand3_1 is not in the library"):
        convert("netlist_missing_cell.v")


def test_garbled_line_fails():
    with pytest.raises(ns.NetlistError, match="line 23"):
        convert("netlist_garbled.v")


def test_open_pin_fails():
    with pytest.raises(ns.NetlistError, match="leaves pin D open"):
        convert("netlist_open_pin.v")


def test_open_output_of_a_clock_load_gets_its_own_node():
    text = convert("netlist_clock_load.v")
    assert lines_of(text, "Xclkload0") == ["Xclkload0 clkload0_Y clknet VDD VSS sg13g2_inv_1"]
    assert lines_of(text, "Xclkbuf") == ["Xclkbuf clknet clk VDD VSS sg13g2_inv_1"]


def test_input_left_out_of_an_instance_fails():
    with pytest.raises(ns.NetlistError, match="pin A of sg13g2_inv_1 is not connected"):
        convert("netlist_open_input.v")


def test_assign_fails(tmp_path):
    path = tmp_path / "assign.v"
    path.write_text("module top(a, y);\n  input a;\n  output y;\n  assign y = a;\nendmodule\n")
    with pytest.raises(ns.NetlistError, match="assign"):
        ns.read_netlist(path)


def test_other_top_fails():
    with pytest.raises(ns.NetlistError, match="not horvik_ctrl"):
        ns.read_netlist(CASES / "netlist_counter.v", top="horvik_ctrl")


def test_command_fails_without_cells(tmp_path):
    output = tmp_path / "counter.spice"
    done = subprocess.run([sys.executable, str(ROOT / "flow" / "netlist_spice.py"),
                           str(CASES / "netlist_counter.v"), str(tmp_path / "absent.spice"), str(output)],
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert "missing" in done.stderr
    assert not output.exists()


def test_wire_estimate_loads_every_net_once():
    module, ports, instances = ns.read_netlist(CASES / "netlist_counter.v")
    text = ns.to_spice(module, ports, instances, ns.read_cells(CELLS), wire_load="1f")
    loads = lines_of(text, "XW_")
    assert sorted(line.split()[1] for line in loads) == ["_0_", "carry_1", "clk", "count_0", "count_1", "rst_n"]
    assert all(line.endswith("VSS cparasitic c=1f") for line in loads)


def test_wire_load_without_unit_fails(tmp_path):
    done = subprocess.run([sys.executable, str(ROOT / "flow" / "netlist_spice.py"), "--wire-load", "1",
                           str(CASES / "netlist_counter.v"), str(CELLS), str(tmp_path / "out.spice")],
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert "not a capacitance" in done.stderr
