# ------------------------------------------------------------------------------
# test_noise_check.py : S-curve fit and readings of the transient noise check
# ------------------------------------------------------------------------------

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "sizing"))
sys.path.insert(0, str(ROOT / "benches"))

import balanced_mc  # noqa: E402
import noise_check  # noqa: E402

# ------------------------------------------------------------------------------
# S-curve fit
# ------------------------------------------------------------------------------

LEVELS = np.array([-2.0, -1.0, -0.5, 0.0, 0.5, 1.0, 2.0])


def drawn(sigma, trip, trials=200, seed=7):
    """High decisions of an ideal comparator with Gaussian noise, fixed seed."""
    generator = np.random.default_rng(seed)
    inputs = trip + sigma * LEVELS
    share = 0.5 * np.array([math.erfc(-(value - trip) / (math.sqrt(2) * sigma)) for value in inputs])
    return inputs, np.full(len(inputs), trials), generator.binomial(trials, share)


@pytest.mark.parametrize("sigma, trip", [(0.47e-3, -0.06e-3), (1.0e-3, 0.5e-3), (0.2e-3, 0.0)])
def test_fit_finds_a_known_sigma(sigma, trip):
    inputs, trials, highs = drawn(sigma, trip)
    fitted = noise_check.fit_s_curve(inputs, trials, highs)
    assert fitted["low"] < sigma < fitted["high"]
    assert fitted["sigma"] == pytest.approx(sigma, rel=0.15)
    assert fitted["trip"] == pytest.approx(trip, abs=0.15 * sigma)
    assert fitted["high"] / fitted["low"] < 1.6


def test_fit_does_not_depend_on_the_order_of_levels():
    inputs, trials, highs = drawn(0.5e-3, 0.1e-3)
    forward = noise_check.fit_s_curve(inputs, trials, highs)
    backward = noise_check.fit_s_curve(inputs[::-1], trials[::-1], highs[::-1])
    assert forward["sigma"] == pytest.approx(backward["sigma"], rel=1e-9)
    assert forward["trip"] == pytest.approx(backward["trip"], rel=1e-9)


def test_fit_of_a_doubled_sigma_is_caught():
    inputs, trials, highs = drawn(1.0e-3, 0.0)
    fitted = noise_check.fit_s_curve(inputs, trials, highs)
    assert not fitted["low"] < 0.5e-3 < fitted["high"]


def test_all_decisions_the_same_fail():
    inputs = 1e-3 * LEVELS
    for highs in (np.zeros(7), np.full(7, 200)):
        with pytest.raises(noise_check.FitError):
            noise_check.fit_s_curve(inputs, np.full(7, 200), highs)


def test_a_step_without_transition_fails():
    with pytest.raises(noise_check.FitError):
        noise_check.fit_s_curve(1e-3 * LEVELS, np.full(7, 200), [0, 0, 0, 200, 200, 200, 200])


def test_decisions_falling_with_the_input_fail():
    inputs, trials, highs = drawn(0.5e-3, 0.0)
    with pytest.raises(noise_check.FitError):
        noise_check.fit_s_curve(inputs, trials, trials - highs)


def test_bad_fit_inputs_fail():
    with pytest.raises(noise_check.FitError):
        noise_check.fit_s_curve([0.0], [200], [100])
    with pytest.raises(noise_check.FitError):
        noise_check.fit_s_curve([0.0, 0.0], [200, 200], [90, 110])
    with pytest.raises(noise_check.FitError):
        noise_check.fit_s_curve([0.0, 1e-3], [200, 200], [90, 210])
    with pytest.raises(noise_check.FitError):
        noise_check.fit_s_curve([0.0, float("nan")], [200, 200], [90, 110])


# ------------------------------------------------------------------------------
# Held sequence against a one-sided density
# ------------------------------------------------------------------------------


def test_held_sequence_carries_a_unit_one_sided_density():
    # a constant weight w over T sees w^2 S T / 2 from a white density S, and
    # a held sequence of step h and sigma 1 / sqrt(2 h) must give the same
    generator = np.random.default_rng(3)
    step, count, weight = 100e-12, 50, 2.0
    sigma = noise_check.unit_sigma(step)
    outputs = weight * step * generator.normal(0.0, sigma, size=(20000, count)).sum(axis=1)
    assert np.var(outputs) == pytest.approx(weight ** 2 * 1.0 * count * step / 2, rel=0.03)
    assert noise_check.unit_sigma(step) == pytest.approx(70710.678, rel=1e-6)
    with pytest.raises(ValueError):
        noise_check.unit_sigma(0.0)


def test_held_estimate_of_a_constant_weight():
    grid = np.arange(0, 2e-9, 2e-12)
    weights = np.zeros((len(grid), 3))
    weights[:, 0] = 1e12
    densities = {"time": grid}
    for role in ("M1", "M2", "M5", "M7", "M9", "M10"):
        for quantity in ("sid", "sfl"):
            densities[f"{role.lower()}_{quantity}"] = np.zeros(len(grid))
    densities["m1_sid"][:] = 4e-24
    result = {"grid": grid, "weights": weights, "reference_gain": -2e3}
    window = 1e-9
    found = noise_check.held_estimate(result, densities, 0.5e-9, 0.5e-9 + window)
    assert found == pytest.approx(math.sqrt(4e-24 * window) * 1e12 / 2e3, rel=0.01)


# ------------------------------------------------------------------------------
# Noisy comparator and decisions
# ------------------------------------------------------------------------------

SUBCIRCUIT = """.subckt horvik_comparator CLKI CINP CINN REFP REFN SB RB VDD VSS
XM1 XS CINP VSS VSS sg13_lv_nmos w=4u l=1u
XM2 XS REFN VSS VSS sg13_lv_nmos w=4u l=1u
XM3 XR REFP VSS VSS sg13_lv_nmos w=4u l=1u
XM4 XR CINN VSS VSS sg13_lv_nmos w=4u l=1u
XM5 DS RB XS VSS sg13_lv_nmos w=8u l=0.5u
XM6 DR SB XR VSS sg13_lv_nmos w=8u l=0.5u
XM7 SB CLKI DS VSS sg13_lv_nmos w=16u l=0.5u
XM8 RB CLKI DR VSS sg13_lv_nmos w=16u l=0.5u
XM9 SB CLKI VDD VDD sg13_lv_pmos w=2u l=0.13u
XM12 RB CLKI VDD VDD sg13_lv_pmos w=2u l=0.13u
XM10 SB RB VDD VDD sg13_lv_pmos w=8u l=0.5u
XM11 RB SB VDD VDD sg13_lv_pmos w=8u l=0.5u
.ends horvik_comparator"""


def flat_densities():
    time = np.linspace(0, 20e-9, 11)
    densities = {"time": time}
    for role in ("m1", "m2", "m5", "m7", "m9", "m10"):
        densities[f"{role}_sid"] = np.full(len(time), 4e-24)
        densities[f"{role}_sfl"] = np.zeros(len(time))
    return densities


def test_every_device_gets_a_source_from_drain_to_source():
    roles, devices = balanced_mc.classify(SUBCIRCUIT + "\n")
    text = noise_check.noisy_comparator(SUBCIRCUIT, roles, devices, flat_densities(), 5e-9, 10e-9)
    sources = [line.split() for line in text.splitlines() if line.startswith("BN")]
    assert len(sources) == 12
    assert ["BNm5", "ds", "xs"] == sources[4][:3]
    assert ["BNm10", "sb", "vdd"] == sources[9][:3]
    assert text.count("trrandom(2 1e-10 5e-09 70710.678") == 12
    assert text.rstrip().endswith(".ends horvik_comparator")
    # 2 pA/sqrt(Hz) in units of 1 pA/sqrt(Hz)
    assert "+ 5.05e-09 2\n" in text


def test_envelope_is_zero_outside_the_window():
    points = noise_check.envelope_points(np.array([0.0, 1e-8]), np.array([1e-24, 1e-24]), 2e-9, 3e-9, 1e-10)
    assert points[0] == (0.0, 0.0) and points[1][1] == 0.0 and points[-1][1] == 0.0
    assert points[1][0] < 2e-9 and points[-1][0] <= 3e-9
    assert all(value == pytest.approx(1.0) for _, value in points[2:-1])
    with pytest.raises(ValueError):
        noise_check.envelope_points(np.array([0.0, 1e-8]), np.array([1e-24, 1e-24]), 2e-9, 2.1e-9, 1e-10)


def test_comparator_without_a_role_fails():
    text = "\n".join(line for line in SUBCIRCUIT.splitlines() if not line.startswith("XM9 "))
    with pytest.raises(balanced_mc.NetlistError):
        roles, devices = balanced_mc.classify(text + "\n")
        noise_check.noisy_comparator(text, roles, devices, flat_densities(), 5e-9, 10e-9)


def decisions(highs, count=4, stop=2.3e-8, vdd=1.2):
    lines = []
    for index in range(count):
        sb, rb = (0.002, 1.199) if index < highs else (1.199, 0.002)
        lines.append(f"decision = {index} {sb} {rb} {stop:g}")
    return "\n".join(lines) + "\n"


def test_decisions_are_counted():
    assert noise_check.read_decisions(decisions(3), 4, 1.2, 2.3e-8) == 3
    assert noise_check.read_decisions(decisions(0), 4, 1.2, 2.3e-8) == 0


def test_bad_decisions_fail():
    with pytest.raises(balanced_mc.SimulationError):
        noise_check.read_decisions(decisions(2, count=3), 4, 1.2, 2.3e-8)
    with pytest.raises(balanced_mc.SimulationError):
        noise_check.read_decisions(decisions(2).replace("decision = 1 0.002", "decision = 1 0.0#2"), 4, 1.2, 2.3e-8)
    with pytest.raises(balanced_mc.SimulationError):
        noise_check.read_decisions(decisions(2, stop=1.5e-8), 4, 1.2, 2.3e-8)
    with pytest.raises(balanced_mc.SimulationError):
        noise_check.read_decisions(decisions(2).replace("0.002 1.199", "0.6 0.61", 1), 4, 1.2, 2.3e-8)
    with pytest.raises(balanced_mc.SimulationError):
        noise_check.read_decisions("", 4, 1.2, 2.3e-8)
