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
        "v(vdd)": np.interp(time, [0, 10e-6, 1], [0, VDD, VDD]),
    }


def copy_of(waves, calibrating=80e-9, idle=20e-9, done_shift=0.0, trim=-6):
    """Controller copy of a synthetic run: its current steps down when its CAL_DONE rises."""
    time = waves["time"]
    done = sm.crossings(time, waves["v(cal_done)"], VDD / 2, "rise")[0] + done_shift
    bits = {f"v(trim{bit})": np.full_like(time, VDD * ((trim % 64) >> bit & 1)) for bit in range(6)}
    return bits | {
        "time": time, "v(cal_done)": np.where(time > done, VDD, 0.0),
        "i(vcontrol)": np.where(time > done, -idle, -calibrating),
    }


def measured(waves, vdd=VDD, **copy):
    return sm.measure(waves, vdd, copy_of(waves, **copy))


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
    waves = sm.load_waves(write(synthetic(), tmp_path / "w.txt"))
    figures = sm.measure(waves, VDD, copy_of(waves))
    assert figures["residual_mv"] == pytest.approx(1.23, abs=0.05)
    assert figures["residual_signed_mv"] == pytest.approx(1.23, abs=0.05)
    assert figures["cal_cycles"] == 58
    assert figures["trim_code"] == -6
    assert figures["bit_errors"] == 0
    assert figures["double_transitions"] == 0
    assert figures["analog_power_uw"] == pytest.approx(0.6, rel=1e-3)
    assert figures["controller_cal_na"] == pytest.approx(80, rel=1e-3)
    assert figures["controller_idle_na"] == pytest.approx(20, rel=1e-3)
    assert figures["power_uw"] == pytest.approx(0.624, rel=1e-3)
    assert figures["idd_na"] == pytest.approx(520, rel=1e-3)
    assert figures["ivcm_na"] == pytest.approx(158, rel=1e-3)


def test_negative_trip_keeps_its_sign():
    figures = measured(synthetic(trip=-2.07e-3))
    assert figures["residual_signed_mv"] == pytest.approx(-2.07, abs=0.05)
    assert figures["residual_mv"] == pytest.approx(2.07, abs=0.05)


def test_dout_high_before_the_bisection():
    figures = measured(synthetic(trip=-0.4e-3, dout_start=1))
    assert figures["residual_signed_mv"] == pytest.approx(-0.4, abs=0.05)


def test_trim_code_is_twos_complement():
    assert measured(synthetic(trim=13), trim=13)["trim_code"] == 13
    assert measured(synthetic(trim=-32), trim=-32)["trim_code"] == -32


def test_power_follows_supply_and_current():
    figures = measured(synthetic(idd=1e-6), 1.08, idle=0.1e-6)
    assert figures["power_uw"] == pytest.approx(1.188, rel=1e-3)
    assert figures["analog_power_uw"] == pytest.approx(1.08, rel=1e-3)


def test_controller_figures_are_not_swapped():
    figures = measured(synthetic(), calibrating=30e-9, idle=90e-9)
    assert figures["controller_cal_na"] == pytest.approx(30, rel=1e-3)
    assert figures["controller_idle_na"] == pytest.approx(90, rel=1e-3)


def test_wrong_bits_are_counted():
    assert measured(synthetic(wrong_bits=(3, 9)))["bit_errors"] == 2


def test_double_transition_is_counted():
    assert measured(synthetic(glitch_bit=4))["double_transitions"] == 1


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
        measured(synthetic(trip=40e-3))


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
    # the case predates the supply column, so it is read with the columns it has
    columns = tuple(name for name in sm.COLUMNS if name != "v(vdd)")
    with pytest.raises(sm.MeasureError, match="not a number"):
        sm.load_waves(ROOT / "tests" / "cases" / "slicer_waves_garbled.txt", columns)


def test_no_calibration_done_fails():
    waves = synthetic()
    copy = copy_of(waves)
    waves["v(cal_done)"] = np.zeros_like(waves["time"])
    with pytest.raises(sm.MeasureError, match="CAL_DONE"):
        sm.measure(waves, VDD, copy)


def test_command_fails_without_its_file(tmp_path):
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "slicer_measure.py")], cwd=tmp_path,
                          env={"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "1.2", "PATH": "/usr/bin:/bin"},
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert "error" in done.stderr
    assert "residual_mv" not in done.stdout


# ------------------------------------------------------------------------------
# Controller copy
# ------------------------------------------------------------------------------

HEADER = """* run at tt, 1.2 V, 27 C
.lib /kit/models/cornerMOSlv.lib mos_tt
.include /kit/models/bondpad.lib
.option seed=1 method=gear
.temp 27
.param vdd=1.2
.include cells.spice
XDUT a b c horvik_analog
"""


def test_copy_that_finishes_late_fails():
    with pytest.raises(sm.MeasureError, match="controller copy finished"):
        measured(synthetic(), done_shift=10e-6)


def test_copy_with_another_code_fails():
    with pytest.raises(sm.MeasureError, match="ended at trim 5"):
        measured(synthetic(trim=-6), trim=5)


def test_copy_that_never_finishes_fails():
    waves = synthetic()
    copy = copy_of(waves)
    copy["v(cal_done)"] = np.zeros_like(copy["time"])
    with pytest.raises(sm.MeasureError, match="rose 0 times"):
        sm.measure(waves, VDD, copy)


def test_short_copy_fails():
    waves = synthetic()
    copy = {name: values[:len(values) // 2] for name, values in copy_of(waves).items()}
    with pytest.raises(sm.MeasureError):
        sm.measure(waves, VDD, copy)


def test_simplified_edge_keeps_its_corners():
    time = np.linspace(0, 10, 101)
    value = np.clip(time - 4, 0, 1.2)
    kept = sm.simplify(time, value, 1e-3)
    assert list(time[kept]) == pytest.approx([0, 4, 5.2, 10])


def test_simplified_curve_stays_within_tolerance():
    time = np.linspace(0, 5e-6, 2001)
    value = 1.2 * (1 - np.exp(-time / 0.7e-6))
    kept = sm.simplify(time, value, 2e-3)
    assert len(kept) < 100
    assert np.max(np.abs(np.interp(time, time[kept], value[kept]) - value)) <= 2e-3


def test_time_that_stands_still_fails():
    with pytest.raises(sm.MeasureError, match="does not rise"):
        sm.simplify(np.array([0, 1, 1, 2.0]), np.zeros(4), 1e-3)


def test_model_lines_come_from_the_deck(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    (tmp_path / "run.sp").write_text(HEADER)
    lines = sm.model_lines(tmp_path)
    assert lines[0] == ".lib /kit/models/cornerMOSlv.lib mos_tt"
    assert lines[-1] == ".param vdd=1.2"
    assert not any("cells.spice" in line or "XDUT" in line for line in lines)


def test_model_lines_prefer_the_header_file(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    header.write_text(".lib /kit/models/cornerMOSlv.lib mos_ss\n.temp 0\n.param vdd=1.08\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    (tmp_path / "run.sp").write_text(HEADER)
    assert sm.model_lines(tmp_path)[0].endswith("mos_ss")


def test_missing_models_fail(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "absent.spice"))
    with pytest.raises(sm.MeasureError, match="corner's models"):
        sm.model_lines(tmp_path)
    (tmp_path / "run.sp").write_text("* run\n.temp 27\nXDUT a b c horvik_analog\n")
    with pytest.raises(sm.MeasureError, match="no .lib"):
        sm.model_lines(tmp_path)


def test_copy_deck_is_driven_by_the_bench(tmp_path):
    waves = synthetic()
    deck = sm.controller_deck(waves, [".lib x mos_tt", ".temp 27"], Path("/gates.spice"), waves["time"][-1])
    assert "XCONTROL CLK RST_N DOUT CAL HALF CAL_DONE CODE5" in deck
    assert deck.count("PWL(") == 4
    assert "XLCODE0 CODE0 0 cparasitic c=6f" in deck
    assert "CLTRIM0 TRIM0 0 10f" in deck
    assert "wrdata controller_waves.txt i(vcontrol) v(cal_done)" in deck


def test_command_fails_when_the_copy_cannot_run(tmp_path):
    write(synthetic(), tmp_path / sm.WAVES)
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "slicer_measure.py")], cwd=tmp_path,
                          env={"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "1.2", "PATH": "/usr/bin:/bin"},
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert "error" in done.stderr
    assert "power_uw" not in done.stdout and "residual_mv" not in done.stdout


def test_run_without_copy_gives_no_supply_power():
    figures = sm.measure(synthetic(), VDD)
    assert figures["analog_power_uw"] == pytest.approx(0.6, rel=1e-3)
    assert "power_uw" not in figures and "idd_na" not in figures


def test_mismatch_sample_runs_without_the_copy(tmp_path):
    write(synthetic(), tmp_path / sm.WAVES)
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "slicer_measure.py")], cwd=tmp_path,
                          env={"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "1.2", "SIGNOFF_SEED": "3",
                               "PATH": "/usr/bin:/bin"},
                          capture_output=True, text=True)
    assert done.returncode == 0
    assert "residual_mv = " in done.stdout and "analog_power_uw = 0.6" in done.stdout
    assert "\npower_uw" not in done.stdout
