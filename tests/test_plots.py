# ------------------------------------------------------------------------------
# test_plots.py : readers of the datasheet plots
# ------------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "doc"))

import plots  # noqa: E402


def test_read_trips_known_answer():
    trips = plots.read_trips(CASES / "plots_trim_run.log")
    assert len(trips) == 64
    assert trips[32] == pytest.approx(0.85)
    assert trips[63] - trips[0] == pytest.approx(63 * 1.19, rel=1e-3)


def test_read_trips_missing_code_fails():
    with pytest.raises(plots.PlotError):
        plots.read_trips(CASES / "plots_trim_missing.log")


def test_read_trips_missing_file_fails(tmp_path):
    with pytest.raises(plots.PlotError):
        plots.read_trips(tmp_path / "run.log")


def test_read_figure_once(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("delay_ns = 10.9\n")
    assert plots.read_figure(log, "delay_ns") == pytest.approx(10.9)
    log.write_text("delay_ns = 10.9\ndelay_ns = 11.2\n")
    with pytest.raises(plots.PlotError):
        plots.read_figure(log, "delay_ns")
    log.write_text("delay_ns = failed\n")
    with pytest.raises(plots.PlotError):
        plots.read_figure(log, "delay_ns")


@pytest.mark.parametrize("code", [3, -3, 31, -32, 0])
def test_trim_code_two_complement(code):
    bits = [(code & 63) >> bit & 1 for bit in range(5, -1, -1)]
    levels = [[1.2 * bit, 1.2 * bit] for bit in bits]
    assert list(plots.trim_code(levels, 1.2)) == [code, code]


def test_read_waves_missing_column_fails(tmp_path):
    waves = tmp_path / "waves.txt"
    waves.write_text("time v(dout)\n0 0\n1e-6 1.2\n")
    found = plots.read_waves(waves, ["time", "v(dout)"])
    assert np.allclose(found["v(dout)"], [0, 1.2])
    with pytest.raises(plots.PlotError):
        plots.read_waves(waves, ["time", "v(cal_done)"])
    waves.write_text("time v(dout)\n0 0\n1e-6 x\n")
    with pytest.raises(plots.PlotError):
        plots.read_waves(waves, ["time", "v(dout)"])


# ------------------------------------------------------------------------------
# Threshold transfer
# ------------------------------------------------------------------------------

def threshold_log(path, levels, skip=None, extra=""):
    lines = [f"reference difference at THR {code} is {level:.6f} mV"
             for code, level in zip(range(-32, 32), levels) if code != skip]
    path.write_text("\n".join(lines) + "\n" + extra)
    return path


def test_read_threshold_known_answer(tmp_path):
    levels = 1.2 * (np.arange(64) - 32)
    read = plots.read_threshold(threshold_log(tmp_path / "run.log", levels))
    assert read[0] == pytest.approx(-38.4)
    assert read[63] == pytest.approx(37.2)


def test_read_threshold_missing_code_fails(tmp_path):
    with pytest.raises(plots.PlotError):
        plots.read_threshold(threshold_log(tmp_path / "run.log", np.arange(64.0), skip=5))


def test_read_threshold_twice_fails(tmp_path):
    log = threshold_log(tmp_path / "run.log", np.arange(64.0), extra="reference difference at THR 3 is 1.0 mV\n")
    with pytest.raises(plots.PlotError):
        plots.read_threshold(log)


def test_read_threshold_garbled_fails(tmp_path):
    log = threshold_log(tmp_path / "run.log", np.arange(64.0), skip=7,
                        extra="reference difference at THR 7 is 1.0.0 mV\n")
    with pytest.raises(plots.PlotError):
        plots.read_threshold(log)


def test_linearity_one_wide_step():
    # one step of 1.5 LSB at the major carry, the others equal, so the end-point line has
    # a mean step of 1 + 0.5/63 and the wide step's DNL is 1.5 / mean - 1
    steps = np.ones(63)
    steps[31] = 1.5
    levels = np.concatenate([[0.0], np.cumsum(steps)])
    inl, dnl, mean = plots.linearity(levels)
    assert mean == pytest.approx(1 + 0.5 / 63)
    assert dnl == pytest.approx(1.5 / mean - 1)
    assert inl == pytest.approx((31 * (mean - 1)) / mean, rel=1e-6)


def test_linearity_falling_transfer_fails():
    with pytest.raises(plots.PlotError):
        plots.linearity(-np.arange(64.0))
