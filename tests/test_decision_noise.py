# ------------------------------------------------------------------------------
# test_decision_noise.py : noise integral of one decision and its bench readings
# ------------------------------------------------------------------------------

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "sizing"))
sys.path.insert(0, str(ROOT / "benches"))

import balanced  # noqa: E402
import balanced_mc  # noqa: E402
import decision_noise as noise_bench  # noqa: E402
import trajectory_noise as decision_noise  # noqa: E402

# ------------------------------------------------------------------------------
# White and flicker integrals
# ------------------------------------------------------------------------------


def test_constant_weight_gives_half_of_w2_s_t():
    # one-sided density S through a constant weight w for T: w^2 S T / 2
    step, points = 2e-12, 501
    w, density = 3.0e9, 4e-24
    variance = decision_noise.white_variance(np.full(points, w), np.full(points, density), step)
    assert variance == pytest.approx(w ** 2 * density * (points - 1) * step / 2, rel=1e-12)


def test_weight_sign_does_not_matter_but_its_size_does():
    step, points = 1e-12, 101
    density = np.full(points, 1e-24)
    up = decision_noise.white_variance(np.full(points, 2.0), density, step)
    down = decision_noise.white_variance(np.full(points, -2.0), density, step)
    double = decision_noise.white_variance(np.full(points, 4.0), density, step)
    assert up == down
    assert double == pytest.approx(4 * up)


def test_flicker_adds_coherently_with_its_sign():
    step, points = 1e-12, 10
    density = np.full(points, 1e-18)
    weight = np.ones(points)
    weight[5:] = -1.0
    assert decision_noise.flicker_amplitude(weight, density, step) == pytest.approx(0.0, abs=1e-30)
    assert decision_noise.flicker_amplitude(np.ones(points), density, step) == pytest.approx(1e-9 * 9e-12)


def test_bad_integral_inputs_fail():
    with pytest.raises(ValueError):
        decision_noise.white_variance(np.ones(5), np.ones(4), 1e-12)
    with pytest.raises(ValueError):
        decision_noise.white_variance(np.ones(5), -np.ones(5), 1e-12)
    with pytest.raises(ValueError):
        decision_noise.white_variance(np.ones(5), np.full(5, np.nan), 1e-12)
    with pytest.raises(ValueError):
        decision_noise.white_variance(np.ones(5), np.ones(5), 0.0)
    with pytest.raises(ValueError):
        decision_noise.white_variance(np.ones(1), np.ones(1), 1e-12)
    with pytest.raises(ValueError):
        decision_noise.flicker_amplitude(np.ones(5), -np.ones(5), 1e-12)


def test_channel_vectors_of_every_role():
    assert abs(decision_noise.channel_vector("M1")) == pytest.approx([1, 0, 0])
    assert abs(decision_noise.channel_vector("M2")) == pytest.approx([1, 0, 0])
    m5 = decision_noise.channel_vector("M5")
    assert m5[0] == -m5[1] and abs(m5[0]) == 1 and m5[2] == 0
    m7 = decision_noise.channel_vector("M7")
    assert m7[0] == 0 and m7[1] == -m7[2] and abs(m7[1]) == 1
    assert abs(decision_noise.channel_vector("M9")) == pytest.approx([0, 0, 1])
    assert abs(decision_noise.channel_vector("M10")) == pytest.approx([0, 0, 1])


# ------------------------------------------------------------------------------
# Whole integral on a held state with a known answer
# ------------------------------------------------------------------------------

def held_case(points=200, step=10e-12):
    """A held state whose clock rises after 50 samples, only the input conducting.

    No conductance but the input's, so the weights hold still. XS couples to
    SB through b and carries a junction a, so w_X / w_O = b / (a + b), and
    the input's weight over the window T is -g w_X T.
    """
    time = np.arange(points) * step
    trajectory = {"time": time}
    for name, value in {"clki": 1.2, "sb": 0.6, "rb": 0.6, "xs": 0.1, "xr": 0.1, "ds": 0.5, "dr": 0.5,
                        "cinp": 0.6, "cinn": 0.6, "refp": 0.6, "refn": 0.6}.items():
        trajectory[name] = np.full(points, value)
    trajectory["clki"][:50] = 0.0
    devices = {name: np.zeros(points) for name in balanced.KIT_COLUMNS}
    devices["time"] = time.copy()
    noise = {name: np.zeros(points) for name in decision_noise.NOISE_COLUMNS}
    noise["time"] = time.copy()
    g, a, b = 1e-4, 100e-15, 100e-15
    devices["m1_gm"][:] = g
    devices["m1_cjd"][:] = a
    devices["m7_cjs"][:] = 50e-15
    devices["m7_cjd"][:] = 100e-15
    caps = [("xs", "sb", b), ("xr", "rb", b)]
    return trajectory, devices, noise, caps, g, a, b


def run_held(trajectory, devices, noise, caps, band=decision_noise.FLICKER_BAND):
    return decision_noise.decision_noise(trajectory, devices, noise, 1.2, caps=caps, band=band, start=0.05,
                                         wire=0.0, latch_gate_um2=0.0)


def test_input_pair_noise_is_root_s_over_t_over_g():
    # a white current on XS is referred by the input's own gm, both sides
    trajectory, devices, noise, caps, g, _, _ = held_case()
    density = 4e-24
    noise["m1_sid"][:] = density
    result = run_held(trajectory, devices, noise, caps)
    window = result["grid"][-1] - result["grid"][0]
    assert result["pairs"]["M1/M4"] == pytest.approx(math.sqrt(density / window) / g, rel=1e-6)
    assert result["pairs"]["M5/M6"] == 0.0
    assert result["comparator"] == pytest.approx(result["pairs"]["M1/M4"], rel=1e-12)
    assert result["m1_gain"] == pytest.approx(1.0, rel=1e-9)


def test_integral_starts_at_the_first_point_by_default():
    # the precharge phase counts too, so the held case averages over every point
    trajectory, devices, noise, caps, g, _, _ = held_case()
    density = 4e-24
    noise["m1_sid"][:] = density
    result = decision_noise.decision_noise(trajectory, devices, noise, 1.2, caps=caps, wire=0.0,
                                           latch_gate_um2=0.0)
    assert result["start"] == trajectory["time"][0]
    window = result["grid"][-1] - result["grid"][0]
    assert window == pytest.approx(trajectory["time"][-1], rel=0.01)
    assert result["pairs"]["M1/M4"] == pytest.approx(math.sqrt(density / window) / g, rel=1e-6)


def test_output_noise_is_referred_through_the_coupling():
    trajectory, devices, noise, caps, g, a, b = held_case()
    density = 2e-24
    noise["m10_sid"][:] = density
    result = run_held(trajectory, devices, noise, caps)
    window = result["grid"][-1] - result["grid"][0]
    assert result["pairs"]["M10/M11"] == pytest.approx(math.sqrt(density / window) * (a + b) / (b * g), rel=1e-6)


def test_pairs_add_in_power_in_either_order():
    trajectory, devices, noise, caps, _, _, _ = held_case()
    noise["m1_sid"][:] = 4e-24
    noise["m2_sid"][:] = 1e-24
    first = run_held(trajectory, devices, noise, caps)
    noise["m1_sid"][:], noise["m2_sid"][:] = 1e-24, 4e-24
    second = run_held(trajectory, devices, noise, caps)
    assert first["comparator"] == pytest.approx(second["comparator"], rel=1e-12)
    assert first["pairs"]["M1/M4"] == pytest.approx(2 * first["pairs"]["M2/M3"], rel=1e-9)
    assert second["pairs"]["M2/M3"] == pytest.approx(2 * second["pairs"]["M1/M4"], rel=1e-9)


def test_flicker_per_decade_and_over_a_band():
    # input-referred flicker of the input pair: 2 F ln(10) / g^2 a decade
    trajectory, devices, noise, caps, g, _, _ = held_case()
    flicker = 3e-17
    noise["m1_sfl"][:] = flicker
    result = run_held(trajectory, devices, noise, caps, band=(1.0, 1e4))
    assert result["flicker_decade"] == pytest.approx(math.sqrt(2 * flicker * math.log(10)) / g, rel=1e-6)
    assert result["flicker"] == pytest.approx(2 * result["flicker_decade"], rel=1e-9)
    assert result["comparator"] == 0.0


def test_missing_or_bad_noise_data_fail(tmp_path):
    trajectory, devices, noise, caps, _, _, _ = held_case()
    del noise["m7_sid"]
    with pytest.raises(KeyError):
        run_held(trajectory, devices, noise, caps)
    trajectory, devices, noise, caps, _, _, _ = held_case()
    noise["m5_sfl"][40] = -1e-20
    with pytest.raises(ValueError):
        run_held(trajectory, devices, noise, caps)
    trajectory, devices, noise, caps, _, _, _ = held_case()
    noise["m5_sid"][40] = np.nan
    with pytest.raises(ValueError):
        run_held(trajectory, devices, noise, caps)
    trajectory, devices, noise, caps, _, _, _ = held_case()
    with pytest.raises(ValueError):
        run_held(trajectory, devices, noise, caps, band=(10.0, 1.0))
    garbled = tmp_path / "noise.txt"
    garbled.write_text("1e-9 0.5 1e-9\n" * 20)
    with pytest.raises(ValueError):
        decision_noise.read_noise(garbled)
    with pytest.raises(OSError):
        decision_noise.read_noise(tmp_path / "absent.txt")


def test_noise_file_is_read_in_column_order(tmp_path):
    time = np.arange(12) * 1e-12
    columns = []
    for index, name in enumerate(decision_noise.NOISE_COLUMNS):
        columns += [time, np.full(12, float(index))]
    path = tmp_path / "noise.txt"
    np.savetxt(path, np.column_stack(columns))
    read = decision_noise.read_noise(path)
    assert read["m1_sid"][0] == 0.0
    assert read["m5_sfl"][3] == float(decision_noise.NOISE_COLUMNS.index("m5_sfl"))


# ------------------------------------------------------------------------------
# kT/C, sampled nodes and error rate
# ------------------------------------------------------------------------------


def test_two_picofarad_nodes_from_their_difference():
    # kT/C of 1 pF at 27 C is 64.36 uV a node, 91.02 uV between two
    assert decision_noise.sampled_capacitance(91.02e-6, 27.0) == pytest.approx(1e-12, rel=1e-3)
    assert decision_noise.sampled_capacitance(64.36e-6, 27.0) == pytest.approx(2e-12, rel=1e-3)
    with pytest.raises(ValueError):
        decision_noise.sampled_capacitance(0.0, 27.0)


def test_references_enter_through_g():
    assert decision_noise.sampled_noise(3e-5, 4e-5, 1.0) == pytest.approx(5e-5)
    assert decision_noise.sampled_noise(3e-5, 4e-5, 0.5) == pytest.approx(math.hypot(3e-5, 2e-5))
    assert decision_noise.sampled_noise(4e-5, 3e-5, 0.5) != decision_noise.sampled_noise(3e-5, 4e-5, 0.5)
    with pytest.raises(ValueError):
        decision_noise.sampled_noise(3e-5, 4e-5, 0.0)
    with pytest.raises(ValueError):
        decision_noise.sampled_noise(float("nan"), 4e-5, 1.0)


def test_error_rate_at_three_sigma():
    sigma = (5e-3 - 0.78e-3) / 3
    assert decision_noise.error_rate(5e-3, 0.78e-3, sigma) == pytest.approx(1.3499e-3, rel=1e-4)
    assert decision_noise.error_rate(5e-3, -0.78e-3, sigma) == decision_noise.error_rate(5e-3, 0.78e-3, sigma)
    assert decision_noise.error_rate(5e-3, 0.78e-3, 2 * sigma) == pytest.approx(0.0668, rel=1e-3)
    assert decision_noise.error_rate(5e-3, 0.0, sigma) < decision_noise.error_rate(5e-3, 0.78e-3, sigma)
    for bad in ((5e-3, 0.78e-3, 0.0), (0.0, 0.78e-3, 1e-3), (5e-3, float("nan"), 1e-3)):
        with pytest.raises(ValueError):
            decision_noise.error_rate(*bad)


# ------------------------------------------------------------------------------
# Check deck of the bench: densities against .noise
# ------------------------------------------------------------------------------


def test_recorded_densities_match_their_spectra():
    densities, spectra, sampled = noise_bench.read_check((CASES / "decision_noise_check_good.log").read_text())
    assert densities["pn"]["sid"] == pytest.approx(3.2228863057e-24)
    assert densities["pp"]["sfl"] == pytest.approx(1.1222997310e-17)
    for probe in ("pn", "pt", "pp"):
        assert decision_noise.density_error(densities[probe]["sid"], densities[probe]["sfl"],
                                            *spectra[probe]) < 0.03
    assert sampled["inputs_rms"] == pytest.approx(8.86375e-05)
    assert sampled["references_rms"] == pytest.approx(8.83338e-05)


def test_a_density_off_by_two_is_caught():
    densities, spectra, _ = noise_bench.read_check((CASES / "decision_noise_check_good.log").read_text())
    frequencies, spectrum = spectra["pn"]
    assert decision_noise.density_error(2 * densities["pn"]["sid"], densities["pn"]["sfl"],
                                        frequencies, spectrum) > 0.4
    assert decision_noise.density_error(densities["pn"]["sid"], 2 * densities["pn"]["sfl"],
                                        frequencies, spectrum) > 0.4
    with pytest.raises(ValueError):
        decision_noise.density_error(0.0, 1e-17, frequencies, spectrum)


@pytest.mark.parametrize("case", ["garbled", "missing"])
def test_bad_check_logs_fail(case):
    with pytest.raises(balanced_mc.SimulationError):
        noise_bench.read_check((CASES / f"decision_noise_check_{case}.log").read_text())


def test_empty_check_log_fails():
    with pytest.raises(balanced_mc.SimulationError):
        noise_bench.read_check("")
