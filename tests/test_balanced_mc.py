# ------------------------------------------------------------------------------
# test_balanced_mc.py : readings of the balanced-method bench
# ------------------------------------------------------------------------------

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))

import balanced_mc  # noqa: E402

# ------------------------------------------------------------------------------
# Bisection reading
# ------------------------------------------------------------------------------

LOW, HIGH = -16.0625e-3, 15.9375e-3


def emitted(trip, low, high, steps=8, vdd=1.2, end=60e-9):
    """Echoed trials of an ideal comparator whose SB falls above trip."""
    lines = []
    for step in range(steps):
        middle = (low + high) / 2
        sb, rb = (0.0, vdd) if middle > trip else (vdd, 0.0)
        lines.append(f"trial = {step} {middle:.9g} {sb:g} {rb:g} {end:g}")
        if middle > trip:
            high = middle
        else:
            low = middle
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("trip", [5.3e-3, -3.3e-3, 0.4e-3])
def test_bisection_finds_known_trip(trip):
    found, side = balanced_mc.read_bisection(emitted(trip, -16e-3, 16e-3), -16e-3, 16e-3, 8, 1.2)
    assert side == 0
    assert found == pytest.approx(trip, abs=0.07e-3)


def test_bisection_of_a_recorded_run():
    text = (CASES / "balanced_bisection_good.log").read_text()
    found, side = balanced_mc.read_bisection(text, LOW, HIGH, 8, 1.2)
    assert side == 0
    assert found == pytest.approx(3.75e-3, abs=1e-9)


def test_bisection_reports_the_side_of_a_trip_outside():
    _, side = balanced_mc.read_bisection(emitted(30e-3, -16e-3, 16e-3), -16e-3, 16e-3, 8, 1.2)
    assert side == 1
    _, side = balanced_mc.read_bisection(emitted(-30e-3, -16e-3, 16e-3), -16e-3, 16e-3, 8, 1.2)
    assert side == -1


@pytest.mark.parametrize("case", ["stopped", "garbled", "undecided"])
def test_bad_recorded_runs_fail(case):
    text = (CASES / f"balanced_bisection_{case}.log").read_text()
    with pytest.raises(balanced_mc.SimulationError):
        balanced_mc.read_bisection(text, LOW, HIGH, 8, 1.2)


def test_missing_decisions_fail():
    text = emitted(1e-3, -16e-3, 16e-3).splitlines()
    with pytest.raises(balanced_mc.SimulationError):
        balanced_mc.read_bisection("\n".join(text[:5]), -16e-3, 16e-3, 8, 1.2)
    with pytest.raises(balanced_mc.SimulationError):
        balanced_mc.read_bisection("", -16e-3, 16e-3, 8, 1.2)


def test_trial_off_the_bisection_fails():
    # the window given does not match the one the deck ran
    with pytest.raises(balanced_mc.SimulationError):
        balanced_mc.read_bisection(emitted(1e-3, -16e-3, 16e-3), -8e-3, 8e-3, 8, 1.2)


# ------------------------------------------------------------------------------
# Sigma and worst error
# ------------------------------------------------------------------------------

def test_sigma_about_the_nominal_trip():
    nominal = 0.5e-3
    trips = nominal + np.array([2e-3, -2e-3, 2e-3, -2e-3])
    assert balanced_mc.pair_sigma(trips, nominal) == pytest.approx(2e-3)
    # a shift common to every sample counts, because the nominal is known
    assert balanced_mc.pair_sigma(nominal + np.full(5, 1e-3), nominal) == pytest.approx(1e-3)


def test_sigma_rejects_bad_samples():
    with pytest.raises(ValueError):
        balanced_mc.pair_sigma([1e-3], 0.0)
    with pytest.raises(ValueError):
        balanced_mc.pair_sigma([1e-3, math.nan], 0.0)
    with pytest.raises(ValueError):
        balanced_mc.pair_sigma([1e-3, 2e-3], math.nan)


MEASURED = {"M1/M4": 2.5, "M2/M3": 3.0, "M5/M6": 2.0, "M7/M8": 1.0, "M10/M11": 5.0}
PREDICTED = {"M1/M4": 2.0, "M2/M3": 3.0, "M5/M6": 40.0, "M7/M8": 9.0, "M10/M11": 1.0}


def test_worst_error_over_the_three_largest_monte_carlo_pairs():
    worst, pair, errors = balanced_mc.compare(PREDICTED, MEASURED)
    # M5/M6 and M7/M8 are not among the three largest, so their errors do not count
    assert set(errors) == {"M10/M11", "M2/M3", "M1/M4"}
    assert errors["M1/M4"] == pytest.approx(20.0)
    assert errors["M2/M3"] == pytest.approx(0.0)
    assert (worst, pair) == (pytest.approx(80.0), "M10/M11")


def test_worst_error_in_both_orders():
    backward = dict(reversed(list(MEASURED.items())))
    assert balanced_mc.compare(dict(reversed(list(PREDICTED.items()))), backward)[:2] == \
        balanced_mc.compare(PREDICTED, MEASURED)[:2]
    first = {"a": 1.0, "b": 2.0, "c": 3.0}
    assert balanced_mc.compare({"a": 1.5, "b": 2.0, "c": 3.0}, first)[:2] == (pytest.approx(50.0), "a")
    assert balanced_mc.compare({"a": 1.0, "b": 2.0, "c": 4.5}, first)[:2] == (pytest.approx(50.0), "c")


def test_compare_rejects_bad_figures():
    with pytest.raises(ValueError):
        balanced_mc.compare({"a": 1.0, "b": 1.0}, {"a": 1.0, "b": 1.0, "c": 1.0})
    with pytest.raises(ValueError):
        balanced_mc.compare({"a": 1.0, "b": 1.0, "c": 1.0}, {"a": 1.0, "b": 0.0, "c": 1.0})
    with pytest.raises(ValueError):
        balanced_mc.compare({"a": math.nan, "b": 1.0, "c": 1.0}, {"a": 1.0, "b": 1.0, "c": 1.0})


# ------------------------------------------------------------------------------
# Netlist: roles by terminal nets
# ------------------------------------------------------------------------------

# Fingers renamed and shuffled as extraction leaves them, drains and sources
# swapped on some, one dummy, and a latch device that must be held too.
EXTRACTED = """\
.subckt horvik_comparator CLKI CINP CINN REFP REFN SB RB VDD VSS
X0 RB SB VDD VDD sg13_lv_pmos w=8u l=1u
X1 SB RB VDD VDD sg13_lv_pmos w=8u l=1u
X2 VDD RB SB VDD sg13_lv_pmos w=8u l=1u
X3 VDD SB RB VDD sg13_lv_pmos w=8u l=1u
X4 dr SB xr VSS sg13_lv_nmos w=4u l=0.5u
X5 xr SB dr VSS sg13_lv_nmos w=4u l=0.5u
X6 ds RB xs VSS sg13_lv_nmos w=4u l=0.5u
X7 xs RB ds VSS sg13_lv_nmos w=4u l=0.5u
X8 SB CLKI ds VSS sg13_lv_nmos w=16u l=0.5u
X9 ds CLKI SB VSS sg13_lv_nmos w=16u l=0.5u
X10 RB CLKI dr VSS sg13_lv_nmos w=32u l=0.5u
X11 VSS CINN xr VSS sg13_lv_nmos w=4u l=2u
X12 xs CINP VSS VSS sg13_lv_nmos w=4u l=2u
X13 xs REFN VSS VSS sg13_lv_nmos w=4u l=2u
X14 VSS REFP xr VSS sg13_lv_nmos w=4u l=2u
X15 SB CLKI VDD VDD sg13_lv_pmos w=2u l=0.5u
X16 VDD CLKI RB VDD sg13_lv_pmos w=2u l=0.5u
X17 VSS VSS VSS VSS sg13_lv_nmos w=4u l=0.5u
Cw0 SB RB 1f
.ends horvik_comparator
.subckt horvik_sr_latch SB RB DOUT VDD VSS
XMNS1 SBX SB VSS VSS sg13_lv_nmos w=2u l=0.5u ng=1
.ends horvik_sr_latch
"""

SCHEMATIC = {"M1": (4, 2), "M2": (4, 2), "M3": (4, 2), "M4": (4, 2), "M5": (8, 0.5), "M6": (8, 0.5),
             "M7": (32, 0.5), "M8": (32, 0.5), "M9": (2, 0.5), "M12": (2, 0.5), "M10": (16, 1), "M11": (16, 1)}


def test_roles_follow_terminal_nets():
    roles, devices = balanced_mc.classify(EXTRACTED)
    assert roles["X12"] == "M1" and roles["X13"] == "M2" and roles["X14"] == "M3" and roles["X11"] == "M4"
    assert {name for name, role in roles.items() if role == "M5"} == {"X6", "X7"}
    assert {name for name, role in roles.items() if role == "M6"} == {"X4", "X5"}
    assert {roles["X8"], roles["X9"], roles["X10"]} == {"M7", "M8"} and roles["X10"] == "M8"
    assert roles["X1"] == roles["X2"] == "M10" and roles["X0"] == roles["X3"] == "M11"
    assert roles["X15"] == "M9" and roles["X16"] == "M12" and roles["X17"] == "dummy"
    sizes = balanced_mc.finger_sizes(devices, roles)
    design = {name: {"w": float(w), "l": float(l)} for name, (w, l) in SCHEMATIC.items()}
    balanced_mc.check_sizes(sizes, design)
    design["M5"]["w"] = 16.0
    with pytest.raises(balanced_mc.NetlistError):
        balanced_mc.check_sizes(sizes, design)


def test_device_on_a_wrong_net_fails():
    with pytest.raises(balanced_mc.NetlistError):
        balanced_mc.classify(EXTRACTED.replace("X6 ds RB xs", "X6 ds RB xr"))
    with pytest.raises(balanced_mc.NetlistError):
        balanced_mc.classify(EXTRACTED.replace("X7 xs RB ds", "X7 xs CLKI ds"))


def test_missing_device_or_cell_fails():
    with pytest.raises(balanced_mc.NetlistError):
        balanced_mc.classify(EXTRACTED.replace("X16 VDD CLKI RB VDD sg13_lv_pmos w=2u l=0.5u\n", ""))
    with pytest.raises(balanced_mc.NetlistError):
        balanced_mc.classify(EXTRACTED.replace("horvik_comparator", "horvik_other"))


def test_only_the_drawn_pair_keeps_its_mismatch():
    text = balanced_mc.hold_others(EXTRACTED, {"X6", "X7", "X4", "X5"})
    held = [line.split()[0] for line in text.splitlines() if line.endswith("mm_ok=0")]
    assert "X6" not in held and "X4" not in held
    assert {"X12", "X8", "X0", "X17", "XMNS1"} <= set(held)
    assert "Cw0 SB RB 1f" in text


def test_header_takes_the_mismatch_section_and_the_seed():
    header = (".lib /pdk/cornerMOSlv.lib mos_tt\n.lib /pdk/cornerMOShv.lib mos_tt\n"
              ".option seed=1 method=gear\n")
    text = balanced_mc.mismatch_header(header, "tt", 7)
    assert "cornerMOSlv.lib mos_tt_mismatch\n" in text
    assert "cornerMOShv.lib mos_tt\n" in text
    assert ".option seed=7 method=gear" in text
    with pytest.raises(balanced_mc.NetlistError):
        balanced_mc.mismatch_header(header, "ss", 7)
    with pytest.raises(balanced_mc.NetlistError):
        balanced_mc.mismatch_header(header.replace("seed=1 ", ""), "tt", 7)


def test_comparator_is_replaced_alone():
    replaced = balanced_mc.with_comparator(EXTRACTED, ".subckt horvik_comparator A\nXM1 a b c d sg13_lv_nmos w=1u l=1u\n"
                                                     ".ends horvik_comparator")
    assert "X12 xs CINP" not in replaced
    assert "XM1 a b c d" in replaced and "XMNS1 SBX SB" in replaced


# ------------------------------------------------------------------------------
# Threshold and current-factor steps
# ------------------------------------------------------------------------------

def test_central_gain_known_answer():
    # trip points of +5.2 mV and -5.2 mV for a 5 mV step both ways: gain 1.04
    assert balanced_mc.central_gain(5.2e-3, -5.2e-3, 5e-3) == pytest.approx(1.04)
    assert balanced_mc.central_gain(-1.9e-3, 2.0e-3, 5e-3) == pytest.approx(-0.39)


def test_central_gain_rejects_bad_input():
    with pytest.raises(ValueError):
        balanced_mc.central_gain(math.nan, 1e-3, 5e-3)
    with pytest.raises(ValueError):
        balanced_mc.central_gain(1e-3, -1e-3, 0.0)


def bench_on(tmp_path, text=EXTRACTED):
    header = tmp_path / "header.spice"
    header.write_text(".lib /pdk/cornerMOSlv.lib mos_tt\n.option seed=1\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(text)
    return balanced_mc.Bench(tmp_path, header, netlist, "tt", 1.2)


def test_steps_reach_every_finger_of_the_role(tmp_path):
    bench = bench_on(tmp_path)
    lines = bench.shifted("M5", "delvto", 0.005)
    assert lines == ["alter n.xcore.x6.nsg13_lv_nmos delvto = 0.005", "alter n.xcore.x7.nsg13_lv_nmos delvto = 0.005"]
    lines = bench.shifted("M10", "factuo", 1.02)
    assert lines == ["alter n.xcore.x1.nsg13_lv_pmos factuo = 1.02", "alter n.xcore.x2.nsg13_lv_pmos factuo = 1.02"]
    with pytest.raises(balanced_mc.NetlistError):
        bench.shifted("M13", "delvto", 0.005)


def test_device_data_summed_over_fingers(tmp_path):
    saved, sums = bench_on(tmp_path).device_vectors()
    assert "let m5_gm = @n.xcore.x6.nsg13_lv_nmos[gm] + @n.xcore.x7.nsg13_lv_nmos[gm]" in sums
    assert "let m1_cdg = @n.xcore.x12.nsg13_lv_nmos[cdg]" in sums
    assert "@n.xcore.x15.nsg13_lv_pmos[cjd]" in saved
    assert len(sums) == len(balanced_mc.method.KIT_COLUMNS)
    no_precharge = EXTRACTED.replace("X15 SB CLKI VDD VDD sg13_lv_pmos w=2u l=0.5u\n", "")
    with pytest.raises(balanced_mc.NetlistError):
        bench_on(tmp_path, no_precharge).device_vectors()


# ------------------------------------------------------------------------------
# Sizing at both supply ends
# ------------------------------------------------------------------------------

TT_HEADER = """\
* tt
.lib /pdk/models/cornerMOSlv.lib mos_tt
.lib /pdk/models/cornerMOShv.lib mos_tt
.lib /pdk/models/cornerRES.lib res_typ
.lib /pdk/models/cornerCAP.lib cap_typ
.lib /pdk/models/cornerHBT.lib hbt_typ
.lib /pdk/models/cornerDIO.lib dio_tt
.option seed=1 method=gear
.temp 27
.param vdd=1.2
"""


def test_header_at_another_supply():
    text = balanced_mc.at_supply(TT_HEADER, 1.08)
    assert ".param vdd=1.08\n" in text and "vdd=1.2" not in text
    with pytest.raises(balanced_mc.NetlistError):
        balanced_mc.at_supply(TT_HEADER.replace(".param vdd=1.2\n", ""), 1.08)
    with pytest.raises(balanced_mc.NetlistError):
        balanced_mc.at_supply(TT_HEADER + ".param vdd=1.2\n", 1.08)


def test_header_at_another_corner():
    text = balanced_mc.corner_header(TT_HEADER, "ff", "bcs", 70, 1.32)
    for line in ("cornerMOSlv.lib mos_ff", "cornerMOShv.lib mos_ff", "cornerDIO.lib dio_ff", "cornerRES.lib res_bcs",
                 "cornerCAP.lib cap_bcs", "cornerHBT.lib hbt_bcs", ".temp 70", ".param vdd=1.32"):
        assert line + "\n" in text
    assert "_tt" not in text and "typ" not in text
    with pytest.raises(balanced_mc.NetlistError):
        balanced_mc.corner_header(TT_HEADER.replace(".temp 27\n", ""), "ff", "bcs", 70, 1.32)
    with pytest.raises(balanced_mc.NetlistError):
        balanced_mc.corner_header(TT_HEADER.replace("cornerCAP.lib cap_typ", "cornerCAP.lib"), "ss", "wcs", 0, 1.08)


def test_figures_of_a_recorded_supply_current_run():
    text = (CASES / "balanced_leakage_good.log").read_text()
    figures = balanced_mc.read_figures(text, ("comparator_na", "clock_na"))
    assert figures["comparator_na"] == pytest.approx(502.767)
    assert figures["clock_na"] == pytest.approx(160.733)


@pytest.mark.parametrize("text", ["comparator_na = failed\nclock_na = 159.8\n", "clock_na = 159.8\n",
                                  "comparator_na = 509.8\ncomparator_na = 509.8\nclock_na = 159.8\n",
                                  "comparator_na = nan\nclock_na = 159.8\n", ""])
def test_bad_figures_fail(text):
    with pytest.raises(balanced_mc.SimulationError):
        balanced_mc.read_figures(text, ("comparator_na", "clock_na"))


def hand_fit(avt=4.0):
    kind = {"avt": avt, "abeta": 0.0, "bbeta": 0.0}
    return {"nmos": {"lengths": {"1": {"vt0": 0.2, "n": 1.0, "kp": 1e-4}}, **kind},
            "pmos": {"lengths": {"1": {"vt0": 0.3, "n": 1.0, "kp": 1e-4}}, **kind}}


def unit_design():
    return {f"M{k}": {"w": 1.0, "l": 1.0} for k in range(1, 13)}


def gains(**values):
    return {"pairs": {pair: {"gain_vt": values.get(pair.split("/")[0], 1.0)} for pair in balanced_mc.PAIRS}}


def test_supply_drift_known_answer():
    # 1 um2 devices and AVT = 4 mV um: a one-sigma pair difference is 5.657 mV
    low, high = gains(M5=1.64, M10=0.70), gains(M5=0.64, M10=0.40)
    drift = balanced_mc.supply_drift(hand_fit(), unit_design(), low, high)
    assert drift["pairs"]["M5/M6"] == pytest.approx(5.657e-3, rel=1e-3)
    assert drift["pairs"]["M10/M11"] == pytest.approx(0.3 * 5.657e-3, rel=1e-3)
    assert drift["pairs"]["M1/M4"] == 0.0
    assert drift["total"] == pytest.approx(math.hypot(1.0, 0.3) * 5.657e-3, rel=1e-3)
    # the sigma falls with the square root of the area
    wide = unit_design()
    wide["M5"]["w"] = wide["M6"]["w"] = 4.0
    assert balanced_mc.supply_drift(hand_fit(), wide, low, high)["pairs"]["M5/M6"] == pytest.approx(2.828e-3, rel=1e-3)


def test_supply_drift_in_both_orders():
    low, high = gains(M5=1.64, M7=0.2), gains(M5=0.64, M7=0.5)
    forward = balanced_mc.supply_drift(hand_fit(), unit_design(), low, high)
    backward = balanced_mc.supply_drift(hand_fit(), unit_design(), high, low)
    assert forward == backward
    assert forward["pairs"]["M7/M8"] == pytest.approx(0.3 * 5.657e-3, rel=1e-3)


def test_supply_drift_missing_or_bad_gain_fails():
    low = gains()
    del low["pairs"]["M7/M8"]
    with pytest.raises(ValueError):
        balanced_mc.supply_drift(hand_fit(), unit_design(), low, gains())
    with pytest.raises(ValueError):
        balanced_mc.supply_drift(hand_fit(), unit_design(), gains(M5=math.nan), gains())


def test_violation_known_answer():
    limits = {"leakage_na": 400.0, "delay_ns": 15.0}
    assert balanced_mc.violation({"leakage_na": 500.0, "delay_ns": 12.0}, limits) == pytest.approx(0.25)
    assert balanced_mc.violation({"leakage_na": 500.0, "delay_ns": 30.0}, limits) == pytest.approx(1.25)
    assert balanced_mc.violation({"leakage_na": 399.0, "delay_ns": 14.9}, limits) == 0.0


def test_violation_missing_figure_or_bad_limit_fails():
    with pytest.raises(ValueError):
        balanced_mc.violation({"leakage_na": 300.0}, {"leakage_na": 400.0, "delay_ns": 15.0})
    with pytest.raises(ValueError):
        balanced_mc.violation({"leakage_na": math.nan}, {"leakage_na": 400.0})
    with pytest.raises(ValueError):
        balanced_mc.violation({"leakage_na": 300.0}, {"leakage_na": 0.0})


def test_candidates_ranked_by_violation_then_objective_in_both_orders():
    feasible = {"name": "a", "violation": 0.0, "objective": 5e-3}
    better = {"name": "b", "violation": 0.0, "objective": 4e-3}
    infeasible = {"name": "c", "violation": 0.1, "objective": 3e-3}
    for order in ([feasible, better, infeasible], [infeasible, better, feasible]):
        assert [candidate["name"] for candidate in balanced_mc.ranked(order)] == ["b", "a", "c"]
    with pytest.raises(ValueError):
        balanced_mc.ranked([feasible, {"name": "d", "violation": math.nan, "objective": 1e-3}])


def test_finger_count_in_groups_of_four():
    assert balanced_mc.finger_count(32.0) == 8
    assert balanced_mc.finger_count(16.0) == 4
    assert balanced_mc.finger_count(16.04) == 8
    assert balanced_mc.finger_count(2.0) == 4
    for width in (0.0, -1.0, math.nan):
        with pytest.raises(ValueError):
            balanced_mc.finger_count(width)


# schematics at the sizes of the first sign-off, fixed for these tests
COMPARATOR = (CASES / "balanced_comparator.spice").read_text()
CLOCK = (CASES / "balanced_clock_buffer.spice").read_text()


def test_clock_load_known_answer():
    design = {name: {"w": float(w), "l": float(l)} for name, (w, l) in SCHEMATIC.items()}
    # 32 um at 0.5 um twice, 2 um at 0.5 um twice and the wire
    assert balanced_mc.clock_load(design) == pytest.approx(16 + 16 + 1 + 1 + 0.5)
    design["M7"] = {"w": 8.0, "l": 1.0}
    assert balanced_mc.clock_load(design) == pytest.approx(16 + 16 + 1 + 1 + 0.5 - 8)
    del design["M12"]
    with pytest.raises(KeyError):
        balanced_mc.clock_load(design)


def test_sized_comparator_sets_width_length_and_fingers():
    design = {name: {"w": float(w), "l": float(l)} for name, (w, l) in SCHEMATIC.items()}
    design["M7"] = design["M8"] = {"w": 10.0, "l": 0.5}
    design["M5"] = design["M6"] = {"w": 6.0, "l": 0.75}
    text = balanced_mc.sized_comparator(COMPARATOR, design)
    lines = {line.split()[0]: line.split("$")[0].split() for line in text.splitlines() if line.startswith("XM")}
    assert lines["XM7"][6:9] == ["w=10.00u", "l=0.50u", "ng=4"]
    assert lines["XM6"][6:9] == ["w=6.00u", "l=0.75u", "ng=4"]
    assert "XM1  XS   CINP VSS VSS sg13_lv_nmos w=4u   l=2u   ng=1" in text
    with pytest.raises(balanced_mc.NetlistError):
        balanced_mc.sized_comparator(COMPARATOR.replace("l=0.5u ng=8   $ mirror of XM7", "l=0.5u"), design)


def test_sized_clock_scales_the_last_stage_alone():
    text = balanced_mc.sized_clock(CLOCK, 0.5)
    lines = {line.split()[0]: line.split("$")[0].split() for line in text.splitlines() if line.startswith("XM")}
    assert lines["XMN4"][6:9] == ["w=6.00u", "l=0.13u", "ng=4"]
    assert lines["XMP4"][6:9] == ["w=13.50u", "l=0.13u", "ng=9"]
    assert "XMP3 N3   N2  VDD VDD sg13_lv_pmos w=9.0u  l=0.13u ng=6" in text
    with pytest.raises(ValueError):
        balanced_mc.sized_clock(CLOCK, 0.0)
    with pytest.raises(balanced_mc.NetlistError):
        balanced_mc.sized_clock(CLOCK.replace("XMP4", "XMP5"), 0.5)


def test_moves_stay_in_the_fitted_lengths_and_the_trust():
    design = {name: {"w": float(w), "l": float(l)} for name, (w, l) in SCHEMATIC.items()}
    found = dict(balanced_mc.moves(design, design, 2.0, 4.0))
    # M5 and M7 sit at the shortest fitted length, so only their lengths rise
    assert "M5/M6 l down" not in found and "M7/M8 l down" not in found
    assert found["M5/M6 l up"]["M6"]["l"] == pytest.approx(1.0)
    assert found["M10/M11 l down"]["M11"]["l"] == pytest.approx(0.5)
    assert found["M7/M8 w down"]["M8"]["w"] == pytest.approx(16.0)
    assert found["M10/M11 w up"]["M10"]["w"] == pytest.approx(32.0)
    assert all(candidate["M1"] == design["M1"] for candidate in found.values())
    assert len(found) == 10
    narrow = {name: dict(size) for name, size in design.items()}
    narrow["M7"]["w"] = narrow["M8"]["w"] = 8.0
    assert "M7/M8 w down" not in dict(balanced_mc.moves(narrow, design, 2.0, 4.0))


def test_delay_deck_keeps_the_title_first():
    text = balanced_mc.delay_deck("h.spice", "c.spice", (ROOT / "benches" / "delay.sp").read_text())
    lines = text.splitlines()
    assert lines[0].startswith("* Horvik delay bench")
    assert lines[1:3] == [".include h.spice", ".include c.spice"]
    with pytest.raises(balanced_mc.NetlistError):
        balanced_mc.delay_deck("h.spice", "c.spice", "* title only\n")


def test_edge_steps_through_every_edge():
    points = balanced_mc.edge_steps((1e-6, 2e-6), 3e-6).split()
    times = [float(word[:-1]) * 1e-9 for word in points[::2]]
    assert set(points[1::2]) == {"0"}
    assert times[0] == 0.0 and times[-1] == pytest.approx(3e-6)
    assert np.all(np.diff(times) > 0)
    assert len(times) == 2 + 2 * 101
    assert times[1] == pytest.approx(1e-6) and times[41] == pytest.approx(1.01e-6)
    assert times[101] == pytest.approx(1.04e-6) and times[102] == pytest.approx(2e-6)
    for edges, stop in (((2e-6, 1e-6), 3e-6), ((1e-6, 1.02e-6), 3e-6), ((1e-6,), 1.01e-6), ((), 1e-6)):
        with pytest.raises(ValueError):
            balanced_mc.edge_steps(edges, stop)
