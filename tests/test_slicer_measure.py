# ------------------------------------------------------------------------------
# test_slicer_measure.py : known answers for the slicer figures
# ------------------------------------------------------------------------------

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import slicer_measure as sm  # noqa: E402

VDD = 1.2
PERIOD = 10e-6
LSB = 0.05e-3
PATTERN = [1, 0, 1, 1, 0, 0, 1, 0, 0, 1, 1, 1, 0, 0, 0, 1]


# ------------------------------------------------------------------------------
# Synthetic slicer run
# ------------------------------------------------------------------------------

def synthetic(trip=1.23e-3, idd=500e-9, ivcm=158e-9, dout_start=0, glitch_bit=None, wrong_bits=(), trim=-6):
    """A run that follows the bench protocol, with an ideal comparator whose trip point is known."""
    rises = 10e-6 + PERIOD * np.arange(90)
    release, done = 22.5e-6, 605e-6
    edges = []  # (time, input) set at falling edges
    decisions = []

    falls = rises + PERIOD / 2
    start = falls[falls > done][0]
    code, step = 0, 256
    for index in range(sm.BISECTION_DECISIONS):
        set_at = start + index * PERIOD
        edges.append((set_at, code * LSB, 1))
        decision = int(code * LSB > trip)
        decisions.append((set_at + PERIOD / 2, decision))
        code += -step if decision else step
        step //= 2
    pattern_start = start + sm.BISECTION_DECISIONS * PERIOD
    for index, bit in enumerate(PATTERN):
        set_at = pattern_start + index * PERIOD
        level = (100 if bit else -100) * LSB
        edges.append((set_at, level, 2))
        decision = int(level > trip)
        if index in wrong_bits:
            decision = 1 - decision
        decisions.append((set_at + PERIOD / 2, decision))
    end_pattern = pattern_start + len(PATTERN) * PERIOD
    edges.append((end_pattern, 0.0, 3))

    time = np.unique(np.concatenate([
        np.linspace(0, rises[-1] + PERIOD / 4, 40001),
        np.concatenate([[edge - 3e-9, edge + 3e-9] for edge in np.concatenate([rises, falls])]),
        np.concatenate([[t - 3e-9, t + 20e-9, t + 25e-9, t + PERIOD / 4] for t, _ in decisions]),
        [release - 3e-9, release + 3e-9, done - 3e-9, done + 3e-9],
    ]))
    phase_in_clock = (time - 10e-6) % PERIOD
    clk = np.where((time >= 10e-6) & (phase_in_clock < PERIOD / 2), VDD, 0.0)
    rst = np.where(time > release, VDD, 0.0)
    cal_done = np.where(time > done, VDD, 0.0)

    diff = np.zeros_like(time)
    phase = np.zeros_like(time, dtype=int)
    for set_at, value, number in edges:
        diff[time >= set_at] = value
        phase[time >= set_at] = number
    dout = np.full_like(time, VDD * dout_start)
    for decided_at, value in decisions:
        dout[time >= decided_at + 20e-9] = VDD * value
    if glitch_bit is not None:
        decided_at, value = decisions[sm.BISECTION_DECISIONS + glitch_bit]
        dout[(time >= decided_at - 3e-9) & (time < decided_at + 20e-9)] = VDD * (1 - value)
        dout[(time >= decided_at + 20e-9) & (time < decided_at + 25e-9)] = VDD * value
        dout[(time >= decided_at + 25e-9) & (time < decided_at + PERIOD / 4)] = VDD * (1 - value)
        dout[(time >= decided_at + PERIOD / 4) & (time < decided_at + PERIOD / 2)] = VDD * value
    bits = {f"v(trim{bit})": np.full_like(time, VDD * ((trim % 64) >> bit & 1)) for bit in range(6)}
    return bits | {
        "time": time, "v(clk)": clk, "v(rst_n)": rst, "v(dout)": dout, "v(cal_done)": cal_done,
        "v(phase1)": VDD * (phase // 2), "v(phase0)": VDD * (phase % 2),
        "v(inp)": 0.6 + diff / 2, "v(inn)": 0.6 - diff / 2,
        "i(vsupply)": np.full_like(time, -idd), "i(vvcm)": np.full_like(time, -ivcm),
    }


def write(waves, path):
    names = list(sm.COLUMNS)
    table = np.column_stack([waves[name] for name in names])
    lines = [" " + " ".join(f"{name:<15}" for name in names)]
    lines += [" " + " ".join(f"{value: .8e}" for value in row) for row in table]
    path.write_text("\n".join(lines) + "\n")
    return path


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

def test_known_run(tmp_path):
    figures = sm.measure(sm.load_waves(write(synthetic(), tmp_path / "w.txt")), VDD)
    assert figures["residual_mv"] == pytest.approx(1.23, abs=0.05)
    assert figures["residual_signed_mv"] == pytest.approx(1.23, abs=0.05)
    assert figures["cal_cycles"] == 58
    assert figures["trim_code"] == -6
    assert figures["bit_errors"] == 0
    assert figures["double_transitions"] == 0
    assert figures["power_uw"] == pytest.approx(0.6, rel=1e-3)
    assert figures["idd_na"] == pytest.approx(500, rel=1e-3)
    assert figures["ivcm_na"] == pytest.approx(158, rel=1e-3)


def test_negative_trip_keeps_its_sign():
    figures = sm.measure(synthetic(trip=-2.07e-3), VDD)
    assert figures["residual_signed_mv"] == pytest.approx(-2.07, abs=0.05)
    assert figures["residual_mv"] == pytest.approx(2.07, abs=0.05)


def test_dout_high_before_the_bisection():
    figures = sm.measure(synthetic(trip=-0.4e-3, dout_start=1), VDD)
    assert figures["residual_signed_mv"] == pytest.approx(-0.4, abs=0.05)


def test_trim_code_is_twos_complement():
    assert sm.measure(synthetic(trim=13), VDD)["trim_code"] == 13
    assert sm.measure(synthetic(trim=-32), VDD)["trim_code"] == -32


def test_power_follows_supply_and_current():
    figures = sm.measure(synthetic(idd=1e-6), 1.08)
    assert figures["power_uw"] == pytest.approx(1.08, rel=1e-3)


def test_wrong_bits_are_counted():
    assert sm.measure(synthetic(wrong_bits=(3, 9)), VDD)["bit_errors"] == 2


def test_double_transition_is_counted():
    assert sm.measure(synthetic(glitch_bit=4), VDD)["double_transitions"] == 1


def test_cal_cycles_counts_edges_after_release_only():
    rises = np.array([10, 20, 30, 40, 50]) * 1e-6
    assert sm.cal_cycles(rises, 22.5e-6, 45e-6) == 2
    assert sm.cal_cycles(rises, 22.5e-6, 50e-6) == 3


def test_crossing_edges_are_not_swapped():
    time = np.array([0, 1, 2, 3, 4.0])
    value = np.array([0, 1, 1, 0, 0.0])
    assert sm.crossings(time, value, 0.5, "rise") == pytest.approx([0.5])
    assert sm.crossings(time, value, 0.5, "fall") == pytest.approx([2.5])


# ------------------------------------------------------------------------------
# Order of the pairs
# ------------------------------------------------------------------------------

def test_trip_does_not_depend_on_order():
    inputs = [0.0, -12.8e-3, -6.4e-3, -3.2e-3, -1.6e-3]
    results = [1, 0, 0, 0, 1]
    forward = sm.trip_point(inputs, results)
    backward = sm.trip_point(inputs[::-1], results[::-1])
    assert forward == backward == pytest.approx(-2.4e-3)


def test_bit_errors_do_not_depend_on_order():
    inputs, results = [5e-3, -5e-3, 5e-3], [1, 1, 1]
    assert sm.bit_errors(inputs, results) == sm.bit_errors(inputs[::-1], results[::-1]) == 1


# ------------------------------------------------------------------------------
# Inputs that must fail
# ------------------------------------------------------------------------------

def test_no_crossing_fails():
    with pytest.raises(sm.MeasureError, match="never crossed"):
        sm.measure(synthetic(trip=40e-3), VDD)


def test_disagreeing_decisions_fail():
    with pytest.raises(sm.MeasureError, match="disagree"):
        sm.trip_point([1e-3, 2e-3], [0 + 1, 0])


def test_missing_file_fails(tmp_path):
    with pytest.raises(sm.MeasureError, match="missing"):
        sm.load_waves(tmp_path / "absent.txt")


def test_missing_column_fails(tmp_path):
    path = tmp_path / "w.txt"
    path.write_text(" time v(clk)\n 0 0\n 1 1\n")
    with pytest.raises(sm.MeasureError, match="no column"):
        sm.load_waves(path)


def test_garbled_file_fails():
    with pytest.raises(sm.MeasureError, match="not a number"):
        sm.load_waves(ROOT / "tests" / "cases" / "slicer_waves_garbled.txt")


def test_no_calibration_done_fails():
    waves = synthetic()
    waves["v(cal_done)"] = np.zeros_like(waves["time"])
    with pytest.raises(sm.MeasureError, match="CAL_DONE"):
        sm.measure(waves, VDD)


def test_command_fails_without_its_file(tmp_path):
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "slicer_measure.py")], cwd=tmp_path,
                          env={"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "1.2", "PATH": "/usr/bin:/bin"},
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert "error" in done.stderr
    assert "residual_mv" not in done.stdout
