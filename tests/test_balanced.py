# ------------------------------------------------------------------------------
# test_balanced.py : balanced-method solver and pair offsets
# ------------------------------------------------------------------------------

import json
import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "sizing"))
import balanced  # noqa: E402

# ------------------------------------------------------------------------------
# Hand-solved case
# ------------------------------------------------------------------------------

# Square law with n = 1, kp = 100 uA/V2, all lengths 1 um, VDD 1.2 V and
# inputs and references at 0.6 V. The widths are chosen so that the balanced
# state is SB = 0.6 V, M5 drain = 0.55 V, M5 source = 25 mV at 9 uA:
#   M10  9 uA = K/2 (1.2 - 0.6 - 0.3)^2             K = 200 uA/V2
#   M7   9 uA = K/2 ((1 - 0.55)^2 - (1 - 0.6)^2)     K = 423.53 uA/V2
#   M5   9 uA = K/2 (0.6 - 0.2 - 0.025)^2            K = 128 uA/V2
#   M1   4.5 uA = K/2 (0.4^2 - 0.375^2)              K = 464.52 uA/V2
# Input gm of M1 = K (0.4 - 0.375) = 11.613 uS.
WIDTHS = {"M1": 4.6451613, "M2": 4.6451613, "M3": 4.6451613, "M4": 4.6451613,
          "M5": 1.28, "M6": 1.28, "M7": 4.2352941, "M8": 4.2352941,
          "M9": 1.0, "M12": 1.0, "M10": 2.0, "M11": 2.0}


def hand_fit(avt=4.0, abeta=0.0, bbeta=0.0):
    kind = {"avt": avt, "abeta": abeta, "bbeta": bbeta}
    return {"nmos": {"lengths": {"1": {"vt0": 0.2, "n": 1.0, "kp": 1e-4}}, **kind},
            "pmos": {"lengths": {"1": {"vt0": 0.3, "n": 1.0, "kp": 1e-4}}, **kind}}


def hand_design():
    return {name: {"w": width, "l": 1.0} for name, width in WIDTHS.items()}


def test_balanced_state_matches_hand_solution():
    devices = balanced.build(hand_fit(), hand_design())
    state = balanced.balanced_state(devices, 1.2, 0.6, 0.6)
    assert state["vout"] == pytest.approx(0.600, abs=1e-4)
    assert state["vd"] == pytest.approx(0.550, abs=1e-4)
    assert state["vs"] == pytest.approx(0.025, abs=1e-5)
    assert state["current"] == pytest.approx(9e-6, rel=1e-3)


def test_pair_offsets_match_hand_values():
    result = balanced.evaluate(hand_fit(), hand_design(), vdd=1.2, vin=0.6, vref=0.6)
    pairs = result["pairs"]
    # M1/M4: unity gain, sqrt(2) 4 mV / sqrt(4.645) = 2.625 mV
    assert pairs["M1/M4"]["sigma"] == pytest.approx(2.6247e-3, rel=1e-3)
    # M5/M6: 48 uS x sqrt(2) 4 mV / sqrt(1.28) / 11.613 uS = 20.667 mV
    assert pairs["M5/M6"]["sigma"] == pytest.approx(20.667e-3, rel=1e-3)
    assert result["worst"] == "M5/M6"


def test_pair_with_zero_threshold_term():
    # M5/M6 with beta alone: 9 uA x sqrt(2) 1 % / sqrt(1.28) / 11.613 uS = 9.6875 mV
    result = balanced.evaluate(hand_fit(avt=0.0, abeta=1.0), hand_design(), vdd=1.2, vin=0.6, vref=0.6)
    pair = result["pairs"]["M5/M6"]
    assert pair["threshold"] == 0.0
    assert pair["beta"] == pytest.approx(9.6875e-3, rel=1e-3)
    assert pair["sigma"] == pytest.approx(pair["beta"])


def test_pair_with_zero_beta_term():
    result = balanced.evaluate(hand_fit(avt=4.0), hand_design(), vdd=1.2, vin=0.6, vref=0.6)
    for pair in result["pairs"].values():
        assert pair["beta"] == 0.0
        assert pair["sigma"] == pytest.approx(pair["threshold"])


def test_threshold_and_beta_parts_add_in_quadrature():
    both = balanced.evaluate(hand_fit(avt=4.0, abeta=1.0), hand_design(), vdd=1.2, vin=0.6, vref=0.6)
    pair = both["pairs"]["M5/M6"]
    assert pair["sigma"] == pytest.approx(math.hypot(20.667e-3, 9.6875e-3), rel=1e-3)


# ------------------------------------------------------------------------------
# Total and worst pair
# ------------------------------------------------------------------------------


def test_total_and_worst_do_not_depend_on_order():
    forward = {"M1/M4": 2e-3, "M5/M6": 5e-3, "M7/M8": 4e-3}
    backward = dict(reversed(list(forward.items())))
    assert balanced.total_offset(forward) == balanced.total_offset(backward)
    total, worst = balanced.total_offset(forward)
    assert total == pytest.approx(math.sqrt(4 + 25 + 16) * 1e-3)
    assert worst == "M5/M6"


def test_worst_found_in_either_position():
    assert balanced.total_offset({"a": 3.0, "b": 4.0}) == (5.0, "b")
    assert balanced.total_offset({"b": 4.0, "a": 3.0}) == (5.0, "b")
    assert balanced.total_offset({"a": 4.0, "b": 3.0}) == (5.0, "a")


def test_total_rejects_bad_contributions():
    with pytest.raises(ValueError):
        balanced.total_offset({})
    with pytest.raises(ValueError):
        balanced.total_offset({"a": float("nan")})
    with pytest.raises(ValueError):
        balanced.total_offset({"a": -1.0})


# ------------------------------------------------------------------------------
# Missing or garbled inputs
# ------------------------------------------------------------------------------


def test_missing_device_fails():
    design = hand_design()
    del design["M7"]
    with pytest.raises(KeyError):
        balanced.evaluate(hand_fit(), design)


def test_missing_fit_key_fails(tmp_path):
    fit = hand_fit()
    del fit["pmos"]["avt"]
    path = tmp_path / "fit.json"
    path.write_text(json.dumps(fit))
    with pytest.raises(KeyError):
        balanced.load_fit(path)


def test_missing_fit_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        balanced.load_fit(tmp_path / "absent.json")


def test_length_outside_fit_fails():
    design = hand_design()
    design["M5"]["l"] = 3.0
    with pytest.raises(ValueError):
        balanced.build(hand_fit(), design)


def test_netlist_without_a_device_fails(tmp_path):
    netlist = tmp_path / "comparator.spice"
    lines = [f"X{name} a b c d sg13_lv_nmos w={width}u l=1u ng=1" for name, width in WIDTHS.items() if name != "M3"]
    netlist.write_text("\n".join(lines) + "\n")
    with pytest.raises(KeyError):
        balanced.read_netlist(netlist)


def test_netlist_sizes_are_read(tmp_path):
    netlist = tmp_path / "comparator.spice"
    lines = [f"X{name} a b c d sg13_lv_nmos w={width}u l=1u ng=1   $ reason" for name, width in WIDTHS.items()]
    netlist.write_text("\n".join(lines) + "\n")
    design = balanced.read_netlist(netlist)
    assert design["M5"] == {"w": 1.28, "l": 1.0}


# ------------------------------------------------------------------------------
# Constant-area sizing
# ------------------------------------------------------------------------------


def test_optimise_keeps_area_and_lowers_total():
    fit = hand_fit(avt=4.0, abeta=1.0)
    design = hand_design()
    bias = {"vdd": 1.2, "vin": 0.6, "vref": 0.6}
    start = balanced.evaluate(fit, design, **bias)
    sized, best = balanced.optimise(fit, design, tau_max=1.0, rounds=40, **bias)
    area = sum(balanced.group_area(design, group) for group in balanced.GROUPS)
    assert sum(balanced.group_area(sized, group) for group in balanced.GROUPS) == pytest.approx(area, rel=1e-9)
    assert best["total"] < start["total"]
    for name in balanced.DEVICES:
        assert sized[name]["l"] == design[name]["l"]


# ------------------------------------------------------------------------------
# Offset along the balanced trajectory
# ------------------------------------------------------------------------------

def held_trajectory(points=200, step=10e-12, **changes):
    """The hand-solved balanced state held for points samples, CLKI at VDD."""
    levels = {"clki": 1.2, "sb": 0.6, "rb": 0.6, "xs": 0.025, "xr": 0.025, "ds": 0.55, "dr": 0.55,
              "cinp": 0.6, "cinn": 0.6, "refp": 0.6, "refn": 0.6}
    levels.update(changes)
    trajectory = {name: np.full(points, value) for name, value in levels.items()}
    trajectory["time"] = np.arange(points) * step
    return trajectory


def test_trajectory_known_gains():
    result = balanced.trajectory_offsets(hand_fit(avt=4.0, abeta=1.0), hand_design(), held_trajectory(), 1.2)
    pairs = result["pairs"]
    # the input pair is the input itself
    assert pairs["M1/M4"]["gain_vt"] == pytest.approx(1.0, rel=1e-6)
    assert pairs["M1/M4"]["threshold"] == pytest.approx(2.6247e-3, rel=1e-3)
    # a current-factor shift injects I where a threshold shift injects gm:
    # M1 4.5 uA / 11.613 uS = 0.3875 V, M5 9 uA / 48 uS = 0.1875 V
    assert pairs["M1/M4"]["gain_beta"] == pytest.approx(0.3875, rel=1e-3)
    assert pairs["M5/M6"]["gain_beta"] / pairs["M5/M6"]["gain_vt"] == pytest.approx(0.1875, rel=1e-3)
    # reference pair at equal gate voltage and drain, gm equal to the input's
    assert pairs["M2/M3"]["gain_vt"] == pytest.approx(1.0, rel=1e-6)


def test_trajectory_pair_with_zero_threshold_term():
    result = balanced.trajectory_offsets(hand_fit(avt=0.0, abeta=1.0), hand_design(), held_trajectory(), 1.2)
    for pair in result["pairs"].values():
        assert pair["threshold"] == 0.0
        assert pair["sigma"] == pytest.approx(pair["beta"])
    assert result["pairs"]["M1/M4"]["beta"] == pytest.approx(0.3875 * math.sqrt(2) * 0.01 / math.sqrt(4.6451613),
                                                             rel=1e-3)


def test_regeneration_weights_grow_backwards_in_time():
    # diagonal system, output node regenerating at 1/ns through 2 F
    jacobians = [np.diag([-1.0, -1.0, 1e9])] * 501
    weights = balanced.regeneration_weights(jacobians, np.array([1.0, 1.0, 2.0]), 2e-12)
    assert weights[-1][2] == pytest.approx(0.5)
    assert weights[0][2] == pytest.approx(math.exp(0.5) / 2, rel=1e-6)
    assert weights[0][0] == 0.0 and weights[0][1] == 0.0


def test_window_from_clock_to_split():
    trajectory = held_trajectory()
    trajectory["clki"][:50] = 0.0
    trajectory["sb"][150:] = 0.5
    begin, end = balanced.window(trajectory, 1.2)
    assert begin == pytest.approx(50 * 10e-12)
    assert end == pytest.approx(150 * 10e-12)


def test_trajectory_missing_or_bad_input_fails(tmp_path):
    trajectory = held_trajectory()
    del trajectory["xs"]
    with pytest.raises(KeyError):
        balanced.trajectory_offsets(hand_fit(), hand_design(), trajectory, 1.2)
    with pytest.raises(ValueError):
        balanced.trajectory_offsets(hand_fit(), hand_design(), held_trajectory(clki=0.6), 1.2)
    broken = held_trajectory()
    broken["ds"][20] = float("nan")
    with pytest.raises(ValueError):
        balanced.trajectory_offsets(hand_fit(), hand_design(), broken, 1.2)
    garbled = tmp_path / "trajectory.txt"
    garbled.write_text("1e-9 0.5 1e-9\n" * 20)
    with pytest.raises(ValueError):
        balanced.read_trajectory(garbled)
    with pytest.raises(OSError):
        balanced.read_trajectory(tmp_path / "absent.txt")


def test_trajectory_file_is_read_in_column_order(tmp_path):
    trajectory = held_trajectory(points=12)
    columns = []
    for name in balanced.TRAJECTORY_COLUMNS:
        columns += [trajectory["time"], trajectory[name]]
    path = tmp_path / "trajectory.txt"
    np.savetxt(path, np.column_stack(columns))
    read = balanced.read_trajectory(path)
    assert read["ds"][0] == pytest.approx(0.55) and read["xs"][0] == pytest.approx(0.025)


def test_optimise_keeps_every_group_within_trust():
    fit = hand_fit(avt=4.0, abeta=1.0)
    design = hand_design()
    bias = {"vdd": 1.2, "vin": 0.6, "vref": 0.6}
    sized, _ = balanced.optimise(fit, design, tau_max=1.0, rounds=40, trust=1.5, **bias)
    for group in balanced.GROUPS:
        ratio = balanced.group_area(sized, group) / balanced.group_area(design, group)
        assert 1 / 1.5 - 1e-9 <= ratio <= 1.5 + 1e-9


def test_resized_netlist_takes_new_widths():
    text = "XM5  DS RB XS VSS sg13_lv_nmos w=8u   l=0.5u ng=2   $ reason\nXM7 SB CLKI DS VSS sg13_lv_nmos w=32u l=0.5u"
    design = {"M5": {"w": 10.0, "l": 0.5}, "M7": {"w": 20.5, "l": 0.5}}
    written = balanced.resized(text, design)
    assert "w=10.00u   l=0.5u ng=2   $ reason" in written
    assert "w=20.50u l=0.5u" in written


# ------------------------------------------------------------------------------
# Offset from the kit's device data along the trajectory
# ------------------------------------------------------------------------------

VOLTS = {"x": 0.1, "d": 0.5, "o": 0.6, "other": 0.6, "clki": 1.2, "cinp": 0.6, "refn": 0.6,
         "ground": 0.0, "vdd": 1.2}


def kit_values(**given):
    """Device data at one instant, zero except the given role_quantity values."""
    values = {name: 0.0 for name in balanced.KIT_COLUMNS}
    values.update(given)
    return values


def test_kit_injections_follow_the_physical_frame():
    g = 2e-4
    _, _, forward = balanced.kit_linearise(kit_values(m5_gm=g, m5_ids=10e-6), VOLTS, {}, np.zeros((3, 3)))
    # threshold up: less current from DS into XS
    assert forward["M5"][0] == pytest.approx([-g, g, 0.0])
    assert forward["M5"][2] == pytest.approx([10e-6, -10e-6, 0.0])
    # XS above DS: the kit reports the other end as source, and the signs turn
    _, _, reverse = balanced.kit_linearise(kit_values(m5_gm=g, m5_ids=10e-6), {**VOLTS, "x": 0.7}, {},
                                           np.zeros((3, 3)))
    assert reverse["M5"][0] == pytest.approx([g, -g, 0.0])
    assert reverse["M5"][2] == pytest.approx([-10e-6, 10e-6, 0.0])


def test_kit_input_and_pmos_signs():
    g = 1e-4
    _, _, injected = balanced.kit_linearise(kit_values(m1_gm=g, m10_gm=3 * g, m10_ids=5e-6), VOLTS, {},
                                            np.zeros((3, 3)))
    # the input pulls XS down, a larger PMOS threshold feeds SB less
    assert injected["input"][0] == pytest.approx([-g, 0.0, 0.0])
    assert injected["M10"][0] == pytest.approx([0.0, 0.0, -3 * g])
    assert injected["M10"][2] == pytest.approx([0.0, 0.0, 5e-6])


def test_kit_jacobian_and_capacitance_of_the_cross_coupled_gate():
    jacobian, capacitance, _ = balanced.kit_linearise(
        kit_values(m5_gm=2e-4, m5_gds=1e-5, m5_gmb=3e-5, m5_cgs=20e-15, m5_csg=12e-15, m5_cgg=23e-15),
        VOLTS, {}, np.zeros((3, 3)))
    # M5 from DS (drain) to XS (source), gate on the other output
    assert jacobian[0] == pytest.approx([-2.4e-4, 1e-5, -2e-4])
    assert jacobian[1] == pytest.approx([2.4e-4, -1e-5, 2e-4])
    assert capacitance[2, 2] == pytest.approx(23e-15)
    assert capacitance[0, 2] == pytest.approx(12e-15)
    assert capacitance[2, 0] == pytest.approx(20e-15)


def test_wire_caps_across_the_pair_count_twice():
    c = 1e-15
    assert balanced.wire_matrix([("sb", "vss", c), ("rb", "vss", c)])[2, 2] == pytest.approx(c)
    assert balanced.wire_matrix([("sb", "rb", c)])[2, 2] == pytest.approx(2 * c)
    same = balanced.wire_matrix([("xs", "sb", c), ("xr", "rb", c)])
    crossed = balanced.wire_matrix([("xs", "rb", c), ("xr", "sb", c)])
    assert same[0, 2] == pytest.approx(-c) and crossed[0, 2] == pytest.approx(c)
    text = ".subckt horvik_comparator A\nCw1 SB RB 2e-15\nXM1 a b c d m\n.ends horvik_comparator\nC9 SB 0 1p\n"
    assert balanced.wire_caps(text) == [("sb", "rb", 2e-15)]


def kit_trajectory(points=200, step=10e-12):
    """A held state whose clock rises after 50 samples, with its device data."""
    trajectory = held_trajectory(points, step, xs=0.1, xr=0.1, ds=0.5, dr=0.5)
    trajectory["clki"][:50] = 0.0
    devices = {name: np.zeros(points) for name in balanced.KIT_COLUMNS}
    devices["time"] = trajectory["time"].copy()
    return trajectory, devices


def test_kit_switch_charge_known_gain():
    # No conductance but the input's, so the weights hold still and a charge
    # ramp on SB counts as rate / g against the input, scaled by the coupling.
    # XS-SB coupling b and XS junction a: w_X / w_O = b / (a + b).
    a = b = 100e-15
    g, rate = 1e-4, 20e-6
    trajectory, devices = kit_trajectory()
    devices["m1_gm"][:] = g
    devices["m1_cjd"][:] = a
    devices["m7_cjs"][:] = 50e-15
    devices["m7_cjd"][:] = 100e-15
    devices["m7_cdg"][:] = rate * np.clip(devices["time"] - 0.5e-9, 0.0, None)
    caps = [("xs", "sb", b), ("xr", "rb", b)]
    design = hand_design()
    result = balanced.kit_offsets(hand_fit(avt=4.0), design, trajectory, devices, 1.2, caps=caps,
                                  wire=0.0, latch_gate_um2=0.0)
    assert result["pairs"]["M7/M8"]["gain_vt"] == pytest.approx((a + b) / b * rate / g, rel=1e-3)
    assert result["pairs"]["M1/M4"]["gain_vt"] == pytest.approx(1.0, rel=1e-9)
    assert result["pairs"]["M5/M6"]["gain_vt"] == 0.0


def test_kit_offsets_scale_with_width():
    trajectory, devices = kit_trajectory()
    devices["m1_gm"][:] = 1e-4
    devices["m2_gm"][:] = 1e-4
    devices["m1_cjd"][:] = 100e-15
    devices["m7_cjd"][:] = 100e-15
    devices["m7_cjs"][:] = 100e-15
    caps = [("xs", "sb", 100e-15), ("xr", "rb", 100e-15)]
    reference = hand_design()
    wider = {name: dict(size) for name, size in reference.items()}
    wider["M2"]["w"] *= 2
    result = balanced.kit_offsets(hand_fit(), wider, trajectory, devices, 1.2, reference=reference, caps=caps)
    assert result["pairs"]["M2/M3"]["gain_vt"] == pytest.approx(2.0, rel=1e-6)


def test_kit_data_missing_or_bad_fails(tmp_path):
    trajectory, devices = kit_trajectory()
    del devices["m5_gm"]
    with pytest.raises(KeyError):
        balanced.kit_offsets(hand_fit(), hand_design(), trajectory, devices, 1.2)
    trajectory, devices = kit_trajectory()
    devices["m7_cgg"][30] = float("nan")
    with pytest.raises(ValueError):
        balanced.kit_offsets(hand_fit(), hand_design(), trajectory, devices, 1.2)
    trajectory, devices = kit_trajectory()
    devices["m1_gm"][:] = 1e-4
    with pytest.raises(ValueError):
        balanced.kit_offsets(hand_fit(), hand_design(), trajectory, devices, 1.2, start=2.0)
    garbled = tmp_path / "devices.txt"
    garbled.write_text("1e-9 0.5 1e-9\n" * 20)
    with pytest.raises(ValueError):
        balanced.read_devices(garbled)
    with pytest.raises(OSError):
        balanced.read_devices(tmp_path / "absent.txt")


def test_device_file_is_read_in_column_order(tmp_path):
    time = np.arange(12) * 1e-12
    columns = []
    for index, name in enumerate(balanced.KIT_COLUMNS):
        columns += [time, np.full(12, float(index))]
    path = tmp_path / "devices.txt"
    np.savetxt(path, np.column_stack(columns))
    read = balanced.read_devices(path)
    assert read["m1_ids"][0] == 0.0
    assert read["m5_gm"][3] == float(balanced.KIT_COLUMNS.index("m5_gm"))
    assert read["m10_cjd"][0] == float(len(balanced.KIT_COLUMNS) - 1)
