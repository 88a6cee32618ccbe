# ------------------------------------------------------------------------------
# test_fit.py : square-law and mismatch fits of the sizing benches
# ------------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "sizing"))
import fit  # noqa: E402

GATE = np.arange(0, 1.2001, 0.01)


def square(gate, vt0, n, kp, width, length, source=0.0):
    drive = np.clip(gate - vt0 - n * source, 0, None)
    return kp * width / length / (2 * n) * drive ** 2


# ------------------------------------------------------------------------------
# Square law
# ------------------------------------------------------------------------------


def test_sqrt_line_known_answer():
    slope, crossing = fit.sqrt_line(GATE, 1e-4 * np.clip(GATE - 0.3, 0, None) ** 2, (0.45, 0.85))
    assert slope == pytest.approx(0.01, rel=1e-6)
    assert crossing == pytest.approx(0.3, abs=1e-6)


def test_square_law_recovers_parameters():
    grounded = square(GATE, 0.22, 1.15, 3.6e-4, 4.0, 1.0)
    lifted = square(GATE, 0.22, 1.15, 3.6e-4, 4.0, 1.0, source=fit.SOURCE_LIFT)
    found = fit.square_law(GATE, grounded, lifted, 4.0, 1.0)
    assert found["vt0"] == pytest.approx(0.22, abs=1e-6)
    assert found["n"] == pytest.approx(1.15, rel=1e-6)
    assert found["kp"] == pytest.approx(3.6e-4, rel=1e-6)


def test_square_law_rejects_swapped_sweeps():
    grounded = square(GATE, 0.22, 1.15, 3.6e-4, 4.0, 1.0)
    lifted = square(GATE, 0.22, 1.15, 3.6e-4, 4.0, 1.0, source=fit.SOURCE_LIFT)
    with pytest.raises(ValueError):
        fit.square_law(GATE, lifted, grounded, 4.0, 1.0)


def test_sqrt_line_rejects_a_flat_current():
    with pytest.raises(ValueError):
        fit.sqrt_line(GATE, np.full_like(GATE, 1e-6), (0.45, 0.85))


# ------------------------------------------------------------------------------
# Mismatch
# ------------------------------------------------------------------------------


def test_device_spread_known_answer():
    drives = (0.55, 0.85)
    thresholds = np.array([0.20, 0.21])
    betas = np.array([1e-4, 1.1e-4])
    currents = np.array([betas * (drive - thresholds) ** 2 for drive in drives])
    found_vt, found_beta = fit.device_spread(currents, drives)
    assert found_vt == pytest.approx(thresholds, abs=1e-9)
    assert found_beta == pytest.approx(betas, rel=1e-9)


def test_mismatch_coefficients_known_answer():
    avt, abeta, bbeta = 4.0, 0.5, 0.2
    sizes = []
    for width in (2.0, 16.0):
        for length in (0.5, 1.0, 2.0):
            area = width * length
            sizes.append((width, length, avt / np.sqrt(area), np.sqrt(abeta ** 2 / area + (bbeta / length) ** 2)))
    found = fit.mismatch_coefficients(sizes)
    assert found["avt"] == pytest.approx(avt, rel=1e-9)
    assert found["abeta"] == pytest.approx(abeta, rel=1e-6)
    assert found["bbeta"] == pytest.approx(bbeta, rel=1e-6)


def test_mismatch_coefficients_need_two_sizes():
    with pytest.raises(ValueError):
        fit.mismatch_coefficients([(2.0, 1.0, 3.0, 0.4)])
    with pytest.raises(ValueError):
        fit.mismatch_coefficients([(2.0, 1.0, 3.0), (16.0, 1.0, 1.0)])


# ------------------------------------------------------------------------------
# Gain pair bench
# ------------------------------------------------------------------------------


def test_balance_point_known_answer():
    vcinp = np.linspace(0.56, 0.64, 161)
    side = 1e-5 + 2e-4 * (vcinp - 0.6)
    other = np.full_like(vcinp, 1e-5 + 2e-4 * 0.0123)
    assert fit.balance_point(vcinp, side, other) == pytest.approx(0.6123, abs=1e-9)


def test_balance_point_needs_one_crossing():
    vcinp = np.linspace(0.56, 0.64, 161)
    with pytest.raises(ValueError):
        fit.balance_point(vcinp, np.full_like(vcinp, 2e-5), np.full_like(vcinp, 1e-5))


def test_quad_sizes_missing_device_fails(tmp_path):
    netlist = tmp_path / "comparator.spice"
    netlist.write_text("XM1 XS CINP VSS VSS sg13_lv_nmos w=8u l=1u ng=2   $ input\n")
    with pytest.raises(ValueError):
        fit.quad_sizes(netlist)


# ------------------------------------------------------------------------------
# Simulator output files
# ------------------------------------------------------------------------------


def test_wrdata_with_wrong_columns_fails(tmp_path):
    path = tmp_path / "sweep.txt"
    path.write_text("".join(f"{x} {x} {x} {x}\n" for x in (0.1, 0.2, 0.3, 0.4)))
    with pytest.raises(ValueError):
        fit.read_wrdata(path, 6)


def test_missing_wrdata_fails(tmp_path):
    with pytest.raises(OSError):
        fit.read_wrdata(tmp_path / "absent.txt", 2)


def test_truncated_raw_file_fails(tmp_path):
    path = tmp_path / "short.raw"
    path.write_text("Title: t\nNo. Variables: 2\nNo. Points: 2\nVariables:\n\t0\tv(g)\tvoltage\n"
                    "\t1\ti(v.x1.vmeter)\tcurrent\nValues:\n 0\t0.55\n\t1e-6\n 1\t0.85\n")
    with pytest.raises(ValueError):
        fit.read_raw(path)
