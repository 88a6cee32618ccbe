# ------------------------------------------------------------------------------
# test_slicer_measure.py : known answers for the slicer figures
# ------------------------------------------------------------------------------

import re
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
VCM_PIN = 0.5967
# the slicer logic's settling periods after a move and its first step of a held bisection
SETTLE_PERIODS = 1
HOLD_STEP = 64
# the slicer logic's threshold cases, and the trim step of the synthetic comparator
THRESHOLD_OFFSET = 384
CASE_PERIODS = 10
STEP = 1.2487e-3


# ------------------------------------------------------------------------------
# Synthetic slicer run
# ------------------------------------------------------------------------------

def synthetic(trip=1.23e-3, idd=500e-9, ivcm=158e-9, dout_start=0, glitch_bit=None, wrong_bits=(), trim=-6,
              vdd=VDD, supply_trip=2.71e-3, vcm_trip=-0.88e-3, tail=True, supply_moved=True, vcm_moved=True,
              settle=0.0, cases=False, step=STEP, setup_lead=2.5e-6, wrong_setup=()):
    """A run that follows the bench protocol, with an ideal comparator whose trip point is known.

    After the pattern the supply moves and the trip becomes supply_trip, then the supply returns
    while VCM moves and the trip becomes vcm_trip. REFP - REFN drifts by settle over each of
    these bisections. With cases, the threshold bisection and the set-up decisions come between
    the pattern and the supply move, the trip moving by THR x step, and the late THR move lies
    setup_lead before its rising edge.
    """
    rises = 10e-6 + PERIOD * np.arange(112 + CASE_PERIODS * cases)
    release, done = 22.5e-6, 605e-6
    edges = []  # (time, input, phase) set at falling edges
    thresholds = [(0.0, 31), (done - PERIOD, 0)]  # (time, THR)
    decisions = []

    falls = rises + PERIOD / 2
    start = falls[falls > done][0]
    code, step_codes = 0, 256
    for index in range(sm.BISECTION_DECISIONS):
        set_at = start + index * PERIOD
        edges.append((set_at, code * LSB, 1))
        decision = int(code * LSB > trip)
        decisions.append((set_at + PERIOD / 2, decision))
        center = code
        code += -step_codes if decision else step_codes
        step_codes //= 2
    pattern_start = start + sm.BISECTION_DECISIONS * PERIOD
    for index, bit in enumerate(PATTERN):
        set_at = pattern_start + index * PERIOD
        level = (100 if bit else -100) * LSB
        edges.append((set_at, level, 2))
        decision = int(level > trip)
        if index in wrong_bits:
            decision = 1 - decision
        decisions.append((set_at + PERIOD / 2, decision))
    tail_start = pattern_start + len(PATTERN) * PERIOD

    if cases:
        code, step_codes = center + THRESHOLD_OFFSET, HOLD_STEP
        thresholds.append((tail_start, 16))
        for index in range(sm.HOLD_DECISIONS):
            set_at = tail_start + index * PERIOD
            edges.append((set_at, code * LSB, 8))
            decision = int(code * LSB > trip + 16 * step)
            decisions.append((set_at + PERIOD / 2, decision))
            last = code
            code += -step_codes if decision else step_codes
            step_codes //= 2
        # integer arithmetic of the logic, truncated towards zero
        threshold = last + (-1 if decision else 1)
        setup = threshold + int((threshold - center) * 14 / 16)
        tail_start += sm.HOLD_DECISIONS * PERIOD
        for index, (set_code, decided_code) in enumerate(zip(sm.SETUP_SET, sm.SETUP_DECIDED)):
            set_at = tail_start + index * PERIOD
            edges.append((set_at, setup * LSB, 9))
            thresholds.append((set_at, set_code))
            if decided_code != set_code:
                thresholds.append((set_at + PERIOD / 2 - setup_lead, decided_code))
            decision = int(setup * LSB > trip + decided_code * step)
            if index in wrong_setup:
                decision = 1 - decision
            decisions.append((set_at + PERIOD / 2, decision))
        tail_start += len(sm.SETUP_SET) * PERIOD
        thresholds.append((tail_start, 0))

    rows = []
    if tail:
        for number, moved_trip in ((4, supply_trip), (6, vcm_trip)):
            row_start = tail_start + (len(rows) * (SETTLE_PERIODS + sm.HOLD_DECISIONS) + SETTLE_PERIODS) * PERIOD
            edges.append((row_start - SETTLE_PERIODS * PERIOD, center * LSB, number - 1))
            code, step_codes = center, HOLD_STEP
            for index in range(sm.HOLD_DECISIONS):
                set_at = row_start + index * PERIOD
                edges.append((set_at, code * LSB, number))
                decision = int(code * LSB > moved_trip)
                decisions.append((set_at + PERIOD / 2, decision))
                code += -step_codes if decision else step_codes
                step_codes //= 2
            rows.append((row_start - SETTLE_PERIODS * PERIOD, row_start + sm.HOLD_DECISIONS * PERIOD))
        edges.append((rows[-1][1], 0.0, 7))
    else:
        edges.append((tail_start, 0.0, 7))

    time = np.unique(np.concatenate([
        np.linspace(0, rises[-1] + PERIOD / 4, 56001),
        np.concatenate([[edge - 3e-9, edge + 3e-9] for edge in np.concatenate([rises, falls])]),
        np.concatenate([[t - 3e-9, t + 20e-9, t + 25e-9, t + PERIOD / 4] for t, _ in decisions]),
        np.concatenate([[t - 3e-9, t + 3e-9] for t, _ in thresholds]),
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
    threshold_code = np.zeros_like(time, dtype=int)
    for set_at, value in sorted(thresholds):
        threshold_code[time >= set_at] = value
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
    bits |= {f"v(thr{bit})": VDD * (threshold_code % 64 >> bit & 1) for bit in range(6)}
    bits |= {f"v(phase{bit})": VDD * (phase >> bit & 1) for bit in range(4)}

    supply = np.interp(time, [0, 10e-6, 1], [0, vdd, vdd])
    vcm = np.interp(time, [0, 10e-6, 1], [0, VCM_PIN, VCM_PIN])
    reference = np.full_like(time, 0.58e-3)
    if tail:
        (supply_on, supply_off), (vcm_on, _) = rows
        if supply_moved:
            supply += np.interp(time, [supply_on, supply_on + 5e-6, supply_off, supply_off + 5e-6],
                                [0, 1, 1, 0]) * (sm.supply_target(vdd) - vdd)
        if vcm_moved:
            vcm += np.interp(time, [vcm_on, vcm_on + 5e-6], [0, sm.VCM_MOVE])
        for on, off in rows:
            reference += np.interp(time, [on + SETTLE_PERIODS * PERIOD, off], [0, settle])
    return bits | {
        "time": time, "v(clk)": clk, "v(rst_n)": rst, "v(dout)": dout, "v(cal_done)": cal_done,
        "v(inp)": 0.6 + diff / 2, "v(inn)": 0.6 - diff / 2,
        "i(vsupply)": np.full_like(time, -idd), "i(vvcm)": np.full_like(time, -ivcm),
        "v(vdd)": supply, "v(vcm)": vcm, "v(xdut.refp)": 0.6 + reference / 2, "v(xdut.refn)": 0.6 - reference / 2,
        "v(xdut.vbn)": np.full_like(time, 0.31), "v(thr_cases)": np.full_like(time, float(cases)),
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


def measured(waves, vdd=VDD, corner="slow", **copy):
    return sm.measure(waves, vdd, copy_of(waves, **copy), corner)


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
    figures = measured(synthetic(idd=1e-6, vdd=1.08), 1.08, idle=0.1e-6)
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
# Supply and common-mode moves
# ------------------------------------------------------------------------------

def test_hold_rows_known_run(tmp_path):
    waves = sm.load_waves(write(synthetic(), tmp_path / "w.txt"))
    figures = sm.measure(waves, VDD, copy_of(waves))
    assert figures["hold_supply_mv"] == pytest.approx(2.71, abs=0.05)
    assert figures["hold_supply_signed_mv"] == pytest.approx(2.71, abs=0.05)
    assert figures["hold_vcm_mv"] == pytest.approx(0.88, abs=0.05)
    assert figures["hold_vcm_signed_mv"] == pytest.approx(-0.88, abs=0.05)
    assert figures["hold_vdd_v"] == pytest.approx(1.26, abs=1e-6)
    assert figures["hold_vcm_v"] == pytest.approx(VCM_PIN + 0.025, abs=1e-6)
    assert figures["calibration_vcm_v"] == pytest.approx(VCM_PIN, abs=1e-6)
    assert figures["hold_settle_uv"] == pytest.approx(0.0, abs=1e-3)
    # the first bisection and the pattern keep their figures
    assert figures["residual_signed_mv"] == pytest.approx(1.23, abs=0.05)
    assert figures["bit_errors"] == 0


def test_hold_rows_are_not_swapped():
    figures = measured(synthetic(supply_trip=-4.4e-3, vcm_trip=1.9e-3))
    assert figures["hold_supply_signed_mv"] == pytest.approx(-4.4, abs=0.05)
    assert figures["hold_supply_mv"] == pytest.approx(4.4, abs=0.05)
    assert figures["hold_vcm_signed_mv"] == pytest.approx(1.9, abs=0.05)


def test_hold_rows_reach_the_ends_of_their_range():
    # the first trip lies within half a code of 1.23 mV, and each row reaches 126 codes either
    # side in steps of 64 down to 2 codes, so it brackets a trip to 2 codes, 0.1 mV
    figures = measured(synthetic(supply_trip=1.23e-3 + 6.2e-3, vcm_trip=1.23e-3 - 6.2e-3))
    assert figures["hold_supply_signed_mv"] == pytest.approx(7.43, abs=0.06)
    assert figures["hold_vcm_signed_mv"] == pytest.approx(-4.97, abs=0.06)
    with pytest.raises(sm.MeasureError, match="never crossed"):
        measured(synthetic(supply_trip=1.23e-3 + 6.4e-3))


@pytest.mark.parametrize("vdd, target", [(1.2, 1.26), (1.08, 1.14), (1.32, 1.26)])
def test_supply_moves_towards_the_middle(vdd, target):
    assert sm.supply_target(vdd) == pytest.approx(target)
    figures = measured(synthetic(vdd=vdd), vdd)
    assert figures["hold_vdd_v"] == pytest.approx(target, abs=1e-6)


def test_run_without_the_tail_fails():
    with pytest.raises(sm.MeasureError, match="supply bisection took 0 decisions"):
        measured(synthetic(tail=False))


def test_run_whose_supply_did_not_move_fails():
    with pytest.raises(sm.MeasureError, match="supply of the supply bisection reads 1.2000 V"):
        measured(synthetic(supply_moved=False))


def test_run_whose_vcm_did_not_move_fails():
    with pytest.raises(sm.MeasureError, match="VCM of the VCM bisection"):
        measured(synthetic(vcm_moved=False))


def test_supply_moved_the_wrong_way_fails():
    # a fast part moved up to 1.38 V instead of down to 1.26 V
    waves = synthetic(vdd=1.32)
    waves["v(vdd)"] = np.where(waves["v(vdd)"] < 1.3, 2 * 1.32 - waves["v(vdd)"], waves["v(vdd)"])
    waves["v(vdd)"][waves["time"] < 20e-6] = np.interp(waves["time"][waves["time"] < 20e-6], [0, 10e-6], [0, 1.32])
    with pytest.raises(sm.MeasureError, match="not 1.2600 V"):
        sm.measure(waves, 1.32, copy_of(waves))


def test_unsettled_reference_fails():
    # the drift runs over seven periods, six of which lie between the first and last decision
    assert measured(synthetic(settle=15e-6))["hold_settle_uv"] == pytest.approx(15 * 6 / 7, abs=0.2)
    with pytest.raises(sm.MeasureError, match="REFP - REFN moved by -25.7 uV during the supply"):
        measured(synthetic(settle=-30e-6))


def test_garbled_tail_fails():
    waves = synthetic()
    tail = waves["time"] > 900e-6
    # phase2 lost in the tail: the rows read as the pattern and the bisection
    waves["v(phase2)"][tail] = 0.0
    with pytest.raises(sm.MeasureError):
        measured(waves)


def test_unknown_values_in_the_tail_fail(tmp_path):
    path = write(synthetic(), tmp_path / "w.txt")
    lines = path.read_text().split("\n")
    lines[-40] = lines[-40].replace("e-", "x-", 1)
    path.write_text("\n".join(lines))
    with pytest.raises(sm.MeasureError, match="not a number"):
        sm.load_waves(path)


# ------------------------------------------------------------------------------
# Threshold cases
# ------------------------------------------------------------------------------

def test_threshold_cases_known_run(tmp_path):
    waves = sm.load_waves(write(synthetic(cases=True), tmp_path / "w.txt"))
    figures = sm.measure(waves, VDD, copy_of(waves), "slow")
    # trip16 = 1.23 mV + 16 x 1.2487 mV, against 16 x 1.2487 mV at slow
    assert figures["threshold_trip_mv"] == pytest.approx(21.209, abs=0.05)
    assert figures["threshold_error_mv"] == pytest.approx(1.23, abs=0.05)
    assert figures["setup_wrong"] == 0
    # the rows before and after the cases keep their figures
    assert figures["residual_signed_mv"] == pytest.approx(1.23, abs=0.05)
    assert figures["bit_errors"] == 0
    assert figures["ivcm_na"] == pytest.approx(158, rel=1e-3)
    assert figures["hold_supply_signed_mv"] == pytest.approx(2.71, abs=0.05)
    assert figures["hold_vcm_signed_mv"] == pytest.approx(-0.88, abs=0.05)


def test_threshold_error_takes_the_corner_step():
    waves = synthetic(cases=True, step=1.1213e-3)
    assert measured(waves, corner="fast")["threshold_error_mv"] == pytest.approx(1.23, abs=0.05)
    # 1.23 mV + 16 x 1.1213 mV against 16 x 1.2487 mV
    assert measured(waves, corner="slow")["threshold_error_mv"] == pytest.approx(0.808, abs=0.05)
    with pytest.raises(sm.MeasureError, match="no trim step is known for the corner ss_hot"):
        measured(waves, corner="ss_hot")


def test_step_table_covers_every_corner():
    limits = (ROOT / "signoff" / "horvik.limits.toml").read_text()
    corners = re.findall(r'^\[\[corner\]\]\s*\nname\s*=\s*"(\w+)"', limits, re.M)
    assert corners and set(corners) == set(sm.THRESHOLD_STEP_MV)


def test_negative_first_trip_keeps_the_threshold_sign():
    figures = measured(synthetic(trip=-2.07e-3, cases=True))
    assert figures["threshold_trip_mv"] == pytest.approx(-2.07 + 16 * 1.2487, abs=0.05)
    assert figures["threshold_error_mv"] == pytest.approx(2.07, abs=0.05)


def test_threshold_moving_the_wrong_way_fails():
    with pytest.raises(sm.MeasureError, match="never crossed"):
        measured(synthetic(cases=True, step=-STEP))


def test_wrong_setup_decisions_are_counted():
    assert measured(synthetic(cases=True, wrong_setup=(2,)))["setup_wrong"] == 1
    assert measured(synthetic(cases=True, wrong_setup=(0, 1, 2)))["setup_wrong"] == 3


def test_late_move_at_another_time_fails():
    assert measured(synthetic(cases=True, setup_lead=2.51e-6))["setup_wrong"] == 0
    with pytest.raises(sm.MeasureError, match=r"THR moved 2\.00\d* us before the set-up decision at \d+\.000 us, "
                                              r"not 2\.5 us"):
        measured(synthetic(cases=True, setup_lead=2.0e-6))
    with pytest.raises(sm.MeasureError, match=r"THR moved (2\.99|3\.00)\d* us"):
        measured(synthetic(cases=True, setup_lead=3.0e-6))


def test_run_without_the_cases_prints_none_of_their_figures():
    figures = measured(synthetic())
    assert not {"threshold_trip_mv", "threshold_error_mv", "setup_wrong"} & set(figures)
    assert figures["ivcm_na"] == pytest.approx(158, rel=1e-3)


def test_case_input_without_the_cases_fails():
    waves = synthetic()
    waves["v(thr_cases)"][:] = 1.0
    with pytest.raises(sm.MeasureError, match="case input is set, but the run has no threshold cases"):
        measured(waves)


def test_cases_without_the_case_input_fail():
    waves = synthetic(cases=True)
    waves["v(thr_cases)"][:] = 0.0
    with pytest.raises(sm.MeasureError, match="has threshold cases, but its case input is not set"):
        measured(waves)


def test_garbled_case_input_fails():
    waves = synthetic(cases=True)
    waves["v(thr_cases)"][waves["time"] > 300e-6] = 0.5
    with pytest.raises(sm.MeasureError, match="neither 0 nor 1 V"):
        measured(waves)


def set_threshold_pin(waves, bit, start, stop, level):
    inside = (waves["time"] > start) & (waves["time"] < stop)
    waves[f"v(thr{bit})"][inside] = level
    return waves


def decision_edges(waves, phase):
    """Rising CLK edges of the decisions of one phase."""
    rises = sm.crossings(waves["time"], waves["v(clk)"], VDD / 2, "rise")
    return rises[sm.phases(waves, rises, VDD) == phase]


@pytest.mark.parametrize("phase, where", [
    (sm.BISECTION, "the first bisection"),
    (sm.PATTERN, "the pattern"),
    (sm.SUPPLY_BISECTION, "the supply bisection"),
    (sm.VCM_BISECTION, "the VCM bisection"),
])
def test_threshold_not_zero_after_the_search_fails(phase, where):
    waves = synthetic()
    edges = decision_edges(waves, phase)
    set_threshold_pin(waves, 0, edges[0] - PERIOD / 4, edges[-1] + PERIOD / 4, VDD)
    with pytest.raises(sm.MeasureError, match=f"THR reads 1 at {edges[0] * 1e6:.3f} us in {where}, not 0"):
        measured(waves)


def test_threshold_through_the_search_is_checked():
    waves = set_threshold_pin(synthetic(), 4, 297.5e-6, 322.5e-6, 0.0)
    with pytest.raises(sm.MeasureError, match="THR reads 15 at 300.000 us in the search, not 31"):
        measured(waves)
    # zero one vote too soon
    waves = synthetic()
    for bit in range(6):
        set_threshold_pin(waves, bit, 587.5e-6, 595e-6, 0.0)
    with pytest.raises(sm.MeasureError, match="THR reads 0 at 590.000 us in the search"):
        measured(waves)
    # still +31 at the last vote
    waves = synthetic()
    for bit in range(5):
        set_threshold_pin(waves, bit, 595e-6, 602.5e-6, VDD)
    with pytest.raises(sm.MeasureError, match="THR reads 31 at 600.000 us in the last vote of the search, not 0"):
        measured(waves)


def test_threshold_of_the_cases_is_checked():
    waves = synthetic(cases=True)
    edges = decision_edges(waves, sm.THRESHOLD_BISECTION)
    set_threshold_pin(waves, 5, edges[0] - PERIOD / 4, edges[-1] + PERIOD / 4, VDD)
    with pytest.raises(sm.MeasureError, match=f"THR reads -16 at {edges[0] * 1e6:.3f} us in the threshold "
                                              "bisection, not 16"):
        measured(waves)
    waves = synthetic(cases=True)
    first, second, _ = decision_edges(waves, sm.THRESHOLD_SETUP)
    read = first - PERIOD / 2 + sm.SETUP_READ
    set_threshold_pin(waves, 0, read - 0.5e-6, read + 0.5e-6, 0.0)
    with pytest.raises(sm.MeasureError, match=f"THR reads 30 at {read * 1e6:.3f} us in a set-up case after "
                                              "its falling edge"):
        measured(waves)
    waves = synthetic(cases=True)
    set_threshold_pin(waves, 5, second - PERIOD / 4, second + PERIOD / 4, 0.0)
    with pytest.raises(sm.MeasureError, match=f"THR reads 0 at {second * 1e6:.3f} us in a set-up decision, not -32"):
        measured(waves)


def test_threshold_pin_between_the_rails_fails():
    waves = synthetic(cases=True)
    edges = decision_edges(waves, sm.THRESHOLD_BISECTION)
    set_threshold_pin(waves, 2, edges[0] - PERIOD / 4, edges[-1] + PERIOD / 4, VDD / 2)
    with pytest.raises(sm.MeasureError, match="THR2 lies between the rails"):
        measured(waves)


def test_setup_input_away_from_thirty_steps_fails():
    waves = synthetic(cases=True)
    edges = decision_edges(waves, sm.THRESHOLD_SETUP)
    setup = (waves["time"] > edges[0] - PERIOD / 4) & (waves["time"] < edges[-1] + PERIOD / 4)
    waves["v(inp)"][setup] += 0.4e-3
    with pytest.raises(sm.MeasureError, match="a set-up input is"):
        measured(waves)


def test_missing_threshold_phases_fail():
    # phase pins lost in the set-up cases, then in the threshold bisection too
    waves = synthetic(cases=True)
    for phase, pins, message in ((sm.THRESHOLD_SETUP, (3, 0), "set-up cases took 0 decisions, not 3"),
                                 (sm.THRESHOLD_BISECTION, (3,), "case input is set, but the run has no threshold cases")):
        edges = decision_edges(waves, phase)
        inside = (waves["time"] > edges[0] - PERIOD / 4) & (waves["time"] < edges[-1] + PERIOD / 4)
        for pin in pins:
            waves[f"v(phase{pin})"][inside] = 0.0
        with pytest.raises(sm.MeasureError, match=message):
            measured(waves)


def test_waves_without_the_threshold_pins_fail(tmp_path):
    path = write(synthetic(), tmp_path / "w.txt")
    lines = path.read_text().split("\n")
    names = lines[0].split()
    keep = [index for index, name in enumerate(names) if name != "v(thr3)"]
    path.write_text("\n".join(" ".join(line.split()[index] for index in keep) for line in lines if line.strip()))
    with pytest.raises(sm.MeasureError, match="no column v\\(thr3\\)"):
        sm.load_waves(path)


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
    # the case predates the supply and hold columns, so it is read with the columns it has
    case = ROOT / "tests" / "cases" / "slicer_waves_garbled.txt"
    columns = tuple(case.read_text().split("\n", 1)[0].split())
    with pytest.raises(sm.MeasureError, match="not a number"):
        sm.load_waves(case, columns)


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


PORTS = ROOT / "tests" / "cases" / "controller_ports.spice"


def test_copy_deck_is_driven_by_the_bench(tmp_path):
    waves = synthetic()
    ports = sm.subckt_ports(PORTS)
    deck = sm.controller_deck(waves, [".lib x mos_tt", ".temp 27"], Path("/gates.spice"), ports, 0.0,
                              waves["time"][-1])
    assert ("XCONTROL CAL CAL_DONE CLK DOUT HALF RST_N CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 "
            "TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VDDC 0 horvik_ctrl") in deck
    lines = deck.splitlines()
    assert lines.index(".option reltol=0.001") == lines.index(".temp 27") + 1
    assert deck.count("PWL(") == 4
    assert "XLCODE0 CODE0 0 cparasitic c=6f" in deck
    assert "CLTRIM0 TRIM0 0 10f" in deck
    assert "wrdata controller_waves.txt i(vcontrol) v(cal_done)" in deck
    assert f"write {sm.CONTROLLER_STATE}" in deck
    assert ".nodeset" not in deck


def test_restarted_deck_begins_at_its_state():
    waves = synthetic()
    stop = waves["time"][-1]
    deck = sm.controller_deck(waves, [".temp 27"], Path("/gates.spice"), sm.subckt_ports(PORTS), 102.5e-6, stop,
                              {"xcontrol.count_0": 1.2, "cal": 1.19})
    assert ".nodeset v(cal)=1.19" in deck and ".nodeset v(xcontrol.count_0)=1.2" in deck
    assert f".tran 1u {stop - 102.5e-6:.9e}\n" in deck and "uic" not in deck
    words = [word for word in deck.split("VCLK CLK 0 PWL(")[1].split("+ )")[0].split() if word != "+"]
    time, clock = np.array(words[0::2], dtype=float), np.array(words[1::2], dtype=float)
    # the moved clock starts high, halfway through the high phase that began at 100 us
    assert time[0] == 0.0 and clock[0] == pytest.approx(VDD)
    assert sm.crossings(time, clock, VDD / 2, "fall")[0] == pytest.approx(2.5e-6, abs=5e-9)


def test_ports_are_matched_by_name():
    ports = ["clk", "rst_n", "dout", "cal", "half", "cal_done"] + [f"code_{bit}" for bit in range(5, -1, -1)]
    ports += [f"trim_{bit}" for bit in range(5, -1, -1)] + ["VDD", "VSS"]
    nodes = sm.copy_connections(ports)
    assert nodes[:6] == ["CLK", "RST_N", "DOUT", "CAL", "HALF", "CAL_DONE"]
    assert nodes[-2:] == ["VDDC", "0"]
    assert sm.copy_connections(list(reversed(ports)))[:2] == ["0", "VDDC"]


def test_missing_or_unknown_port_fails(tmp_path):
    ports = sm.subckt_ports(PORTS)
    with pytest.raises(sm.MeasureError, match="no port half"):
        sm.copy_connections([port for port in ports if port != "half"])
    with pytest.raises(sm.MeasureError, match="unknown port spare"):
        sm.copy_connections(ports + ["spare"])
    (tmp_path / "other.spice").write_text(".subckt counter clk q VDD VSS\n.ends\n")
    with pytest.raises(sm.MeasureError, match="no subcircuit horvik_ctrl"):
        sm.subckt_ports(tmp_path / "other.spice")
    with pytest.raises(sm.MeasureError, match="missing"):
        sm.subckt_ports(tmp_path / "absent.spice")


# ------------------------------------------------------------------------------
# Restarts of the copy
# ------------------------------------------------------------------------------

RAW_NAMES = [("time", "time"), ("v(xcontrol.count_0)", "voltage"), ("v(clk)", "voltage"),
             ("v(xcontrol.xn0.n#gp)", "voltage"), ("i(vclk)", "current"), ("v(cal)", "voltage")]


def write_raw(path, rows, names=RAW_NAMES, points=None):
    header = ["Title: copy", "Plotname: Transient Analysis", "Flags: real", f"No. Variables: {len(names)}",
              f"No. Points: {len(rows) if points is None else points}", "Variables:"]
    header += [f"\t{index}\t{name}\t{kind}" for index, (name, kind) in enumerate(names)]
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + np.array(rows, dtype="<f8").tobytes())


def test_state_is_the_last_point_before_the_instant(tmp_path):
    write_raw(tmp_path / "state.raw", [[0, 0.1, 0, 5, 1e-6, 0.2], [1e-6, 1.1, 1.2, 6, 2e-6, 0.3],
                                       [2e-6, 0.7, 0, 7, 3e-6, 0.4]])
    at, state = sm.read_state(tmp_path / "state.raw", 1.5e-6)
    assert at == pytest.approx(1e-6)
    assert state == {"xcontrol.count_0": pytest.approx(1.1), "cal": pytest.approx(0.3)}
    assert sm.read_state(tmp_path / "state.raw", 2e-6)[1]["cal"] == pytest.approx(0.4)


def test_missing_short_or_garbled_state_fails(tmp_path):
    with pytest.raises(sm.MeasureError, match="missing"):
        sm.read_state(tmp_path / "absent.raw", 1e-6)
    write_raw(tmp_path / "short.raw", [[0, 0.1, 0, 5, 1e-6, 0.2]], points=2)
    with pytest.raises(sm.MeasureError, match="ends before"):
        sm.read_state(tmp_path / "short.raw", 1e-6)
    (tmp_path / "text.raw").write_text("Title: copy\nValues:\n0 0\n")
    with pytest.raises(sm.MeasureError, match="not a binary raw"):
        sm.read_state(tmp_path / "text.raw", 1e-6)
    write_raw(tmp_path / "nan.raw", [[0, float("nan"), 0, 5, 1e-6, 0.2]])
    with pytest.raises(sm.MeasureError, match="not finite"):
        sm.read_state(tmp_path / "nan.raw", 1e-6)
    write_raw(tmp_path / "late.raw", [[1e-6, 0.1, 0, 5, 1e-6, 0.2]])
    with pytest.raises(sm.MeasureError, match="no point before"):
        sm.read_state(tmp_path / "late.raw", 0.5e-6)


def test_quiet_instants_lie_halfway_between_edges():
    quiet = sm.quiet_times(synthetic(), VDD)
    assert quiet[:3] == pytest.approx([12.5e-6, 17.5e-6, 22.5e-6], abs=5e-9)


def copy_columns(time, done=605e-6, trim=-6):
    code = trim & 0x3F
    columns = {"time": time, "i(vcontrol)": np.full_like(time, -20e-9),
               "v(cal_done)": np.where(time > done, VDD, 0.0)}
    for bit in range(6):
        columns[f"v(trim{bit})"] = np.full_like(time, VDD * ((code >> bit) & 1))
    return columns


def write_copy(path, columns):
    names = list(sm.CONTROLLER_COLUMNS)
    rows = np.column_stack([columns[name] for name in names])
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{value:.12e}" for value in row) for row in rows))


def fake_copy(monkeypatch, tmp_path, stops):
    """A copy whose runs stop at the given absolute times, one a run, and then finish."""
    waves = synthetic()
    end = 605e-6 + sm.IDLE_SPAN
    (tmp_path / "run.sp").write_text(HEADER)
    monkeypatch.setattr(sm, "CONTROLLER_NETLIST", PORTS)
    decks = []

    def simulate(folder, deck):
        decks.append(deck)
        start = end - float(re.search(r"^\.tran 1u (\S+)", deck, re.M).group(1))
        stop = stops[len(decks) - 1] if len(decks) <= len(stops) else end
        time = np.linspace(start, stop, 200)
        write_copy(folder / sm.CONTROLLER_WAVES, copy_columns(time - start) | {"time": time - start})
        if stop < end:
            rows = [[t - start, 1.2, 0, 0, 0, 0.6] for t in time]
            write_raw(folder / sm.CONTROLLER_STATE, rows)
            return 1, "doAnalyses: TRAN:  Timestep too small; time = 1e-5\nrun simulation(s) aborted", 1.0
        return 0, "", 1.0

    monkeypatch.setattr(sm, "simulate", simulate)
    return waves, decks


def test_copy_restarts_at_the_last_quiet_instant(monkeypatch, tmp_path):
    waves, decks = fake_copy(monkeypatch, tmp_path, [43e-6])
    copy, restarts, reruns = sm.run_controller(tmp_path, waves, VDD)
    assert len(decks) == 2 and restarts == [pytest.approx(42.5e-6, abs=0.3e-6)] and reruns == []
    assert ".nodeset v(xcontrol.count_0)=1.2" in decks[1] and ".nodeset v(clk)" not in decks[1]
    assert ".nodeset" not in decks[0]
    assert copy["time"][0] == 0 and copy["time"][-1] == pytest.approx(605e-6 + sm.IDLE_SPAN, rel=1e-6)
    assert np.all(np.diff(copy["time"]) > 0)
    assert copy["time"][copy["time"] < restarts[0]][-1] < restarts[0] <= copy["time"][copy["time"] >= restarts[0]][0]
    # the whole copy, both pieces, is left in the folder
    whole = sm.load_waves(tmp_path / sm.CONTROLLER_WAVES, sm.CONTROLLER_COLUMNS)
    assert whole["time"] == pytest.approx(copy["time"], rel=1e-9)


def test_copy_that_stops_again_on_every_grid_fails(monkeypatch, tmp_path):
    waves, decks = fake_copy(monkeypatch, tmp_path, [43e-6] + [43.5e-6] * (1 + len(sm.FINER_EDGE_STEPS)))
    with pytest.raises(sm.MeasureError, match="no quiet instant since 4.2.*also with points every 0.1 ns"):
        sm.run_controller(tmp_path, waves, VDD)
    assert len(decks) == 2 + len(sm.FINER_EDGE_STEPS)


def edge_spacing(deck):
    """Typical spacing of the CLK points through the edges, where the fit adds only a few."""
    time, _ = pwl_points(deck, "VCLK CLK")
    steps = np.diff(time)
    return np.median(steps[steps < 0.6e-9])


def test_copy_that_stops_again_reruns_on_a_finer_grid(monkeypatch, tmp_path):
    waves, decks = fake_copy(monkeypatch, tmp_path, [43e-6, 43.5e-6])
    copy, restarts, reruns = sm.run_controller(tmp_path, waves, VDD)
    assert len(decks) == 3 and len(restarts) == 1
    assert reruns == [(restarts[0], sm.FINER_EDGE_STEPS[0])]
    # the rerun starts where the stopped piece started, from the same state, on the finer grid
    assert decks[2].split(".tran")[1] == decks[1].split(".tran")[1]
    assert decks[2].count(".nodeset") == decks[1].count(".nodeset") > 0
    assert edge_spacing(decks[1]) == pytest.approx(sm.EDGE_STEP, rel=1e-3)
    assert edge_spacing(decks[2]) == pytest.approx(0.25e-9, rel=1e-3)
    assert copy["time"][-1] == pytest.approx(605e-6 + sm.IDLE_SPAN, rel=1e-6)
    assert np.all(np.diff(copy["time"]) > 0)


def test_copy_goes_back_to_the_coarse_grid_after_a_quiet_instant(monkeypatch, tmp_path):
    waves, decks = fake_copy(monkeypatch, tmp_path, [43e-6, 43.5e-6, 63e-6])
    _, restarts, reruns = sm.run_controller(tmp_path, waves, VDD)
    assert len(decks) == 4 and len(restarts) == 2 and len(reruns) == 1
    assert edge_spacing(decks[3]) == pytest.approx(sm.EDGE_STEP, rel=1e-3)


def test_copy_that_keeps_stopping_fails(monkeypatch, tmp_path):
    stops = [43e-6 + 20e-6 * index for index in range(sm.MAX_RESTARTS + 1)]
    waves, decks = fake_copy(monkeypatch, tmp_path, stops)
    with pytest.raises(sm.MeasureError, match="stopped 21 times"):
        sm.run_controller(tmp_path, waves, VDD)
    assert len(decks) == sm.MAX_RESTARTS + 1


def test_copy_with_another_error_fails(monkeypatch, tmp_path):
    waves, _ = fake_copy(monkeypatch, tmp_path, [])
    monkeypatch.setattr(sm, "simulate", lambda folder, deck: (1, "Error: unknown subckt horvik_ctrl", 1.0))
    with pytest.raises(sm.MeasureError, match="unknown subckt"):
        sm.run_controller(tmp_path, waves, VDD)


def test_copy_that_cannot_run_withholds_only_the_power(tmp_path):
    write(synthetic(), tmp_path / sm.WAVES)
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "slicer_measure.py")], cwd=tmp_path,
                          env={"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "1.2", "SIGNOFF_CORNER": "tt",
                               "PATH": "/usr/bin:/bin"},
                          capture_output=True, text=True)
    assert done.returncode == 0
    assert "error: controller copy:" in done.stderr
    assert "\npower_uw" not in done.stdout and "idd_na" not in done.stdout
    assert "residual_mv = " in done.stdout and "bit_errors = " in done.stdout


def test_garbled_waves_still_fail_the_run(tmp_path):
    (tmp_path / sm.WAVES).write_text("time v(clk)\n0 x\n")
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "slicer_measure.py")], cwd=tmp_path,
                          env={"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "1.2", "PATH": "/usr/bin:/bin"},
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert "residual_mv" not in done.stdout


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


def run_main(tmp_path, waves, seed=None, corner="slow"):
    write(waves, tmp_path / sm.WAVES)
    environment = {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "1.2", "SIGNOFF_CORNER": corner,
                   "PATH": "/usr/bin:/bin"}
    if seed is not None:
        environment["SIGNOFF_SEED"] = seed
    return subprocess.run([sys.executable, str(ROOT / "benches" / "slicer_measure.py"), "--copy-corners", "none"],
                          cwd=tmp_path, env=environment, capture_output=True, text=True)


@pytest.mark.parametrize("seed", ["", "1", "2"])
def test_first_samples_print_the_threshold_figures(tmp_path, seed):
    done = run_main(tmp_path, synthetic(cases=True), seed)
    assert done.returncode == 0, done.stderr
    printed = dict(line.split(" = ") for line in done.stdout.splitlines())
    assert float(printed["threshold_error_mv"]) == pytest.approx(1.23, abs=0.05)
    assert float(printed["threshold_trip_mv"]) == pytest.approx(21.209, abs=0.05)
    assert printed["setup_wrong"] == "0" and float(printed["ivcm_na"]) == pytest.approx(158)


@pytest.mark.parametrize("seed, cases, message", [
    ("3", True, "sample 3 ran with the case input set"),
    ("", False, "sample 1 ran with the case input clear"),
    ("2", False, "sample 2 ran with the case input clear"),
])
def test_case_input_must_follow_the_seed(tmp_path, seed, cases, message):
    done = run_main(tmp_path, synthetic(cases=cases), seed)
    assert done.returncode != 0
    assert message in done.stderr
    assert "residual_mv" not in done.stdout


def test_later_samples_print_no_threshold_figures(tmp_path):
    done = run_main(tmp_path, synthetic(), "4")
    assert done.returncode == 0, done.stderr
    assert "residual_mv = " in done.stdout
    assert "threshold" not in done.stdout and "setup_wrong" not in done.stdout


def test_edge_points_follow_both_edges():
    time = np.array([0, 5e-6, 5.005e-6, 10e-6, 10.005e-6, 20e-6])
    clock = np.array([0, 0, VDD, VDD, 0, 0])
    points = sm.edge_times(time, clock, VDD / 2)
    steps = int(round((sm.EDGE_BEFORE + sm.EDGE_AFTER) / sm.EDGE_STEP)) + 1
    assert len(points) == 2 * steps
    assert points[0] == pytest.approx(5.0025e-6 - sm.EDGE_BEFORE)
    assert points[steps - 1] == pytest.approx(5.0025e-6 + sm.EDGE_AFTER)
    assert points[steps] == pytest.approx(10.0025e-6 - sm.EDGE_BEFORE)
    assert np.diff(points[:steps]) == pytest.approx(np.full(steps - 1, sm.EDGE_STEP))
    assert len(sm.edge_times(time, np.zeros_like(time), VDD / 2)) == 0
    finer = sm.edge_times(time, clock, VDD / 2, 0.1e-9)
    assert len(finer) == 2 * (int(round((sm.EDGE_BEFORE + sm.EDGE_AFTER) / 0.1e-9)) + 1)
    assert np.diff(finer[:10]) == pytest.approx(np.full(9, 0.1e-9))


def pwl_points(deck, name):
    words = [word for word in deck.split(f"{name} 0 PWL(")[1].split("+ )")[0].split() if word != "+"]
    return np.array(words[0::2], dtype=float), np.array(words[1::2], dtype=float)


def test_copy_deck_steps_through_the_logic_edges():
    waves = synthetic()
    deck = sm.controller_deck(waves, [".temp 27"], Path("/gates.spice"), sm.subckt_ports(PORTS), 0.0,
                              waves["time"][-1])
    time, clock = pwl_points(deck, "VCLK CLK")
    rise = sm.crossings(waves["time"], waves["v(clk)"], VDD / 2, "rise")[3]
    near = time[(time > rise - sm.EDGE_BEFORE / 2) & (time < rise + sm.EDGE_AFTER / 2)]
    assert len(near) >= 10 and np.max(np.diff(near)) <= sm.EDGE_STEP * 1.001
    # the points follow the recorded clock
    assert clock == pytest.approx(np.interp(time, waves["time"], waves["v(clk)"]), abs=sm.PWL_TOLERANCE)
    assert np.all(np.diff(time) > 0)
    # the supply has no edges to follow
    supply, _ = pwl_points(deck, "VCONTROL VDDC")
    assert len(supply) < 10


def test_copy_that_disagrees_withholds_only_the_power(monkeypatch, tmp_path, capsys):
    waves = synthetic(trim=-6)
    write(waves, tmp_path / sm.WAVES)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    monkeypatch.delenv("SIGNOFF_SEED", raising=False)
    monkeypatch.setattr(sm, "run_controller",
                        lambda folder, waves, vdd: (copy_of(waves, trim=5), [40e-6], [(20e-6, 0.25e-9)]))
    assert sm.main([]) == 0
    out, err = capsys.readouterr()
    assert "controller copy: the controller copy ended at trim 5" in err
    assert "\npower_uw" not in out and "controller_restarts" not in out and "controller_reruns" not in out
    assert "trim_code = -6" in out and "bit_errors = 0" in out


def copy_run(monkeypatch, tmp_path, corner, argv):
    """main() at a corner with a copy that matches the bench; the corners the copy ran at."""
    waves = synthetic(trim=-6)
    write(waves, tmp_path / sm.WAVES)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    monkeypatch.setenv("SIGNOFF_CORNER", corner)
    monkeypatch.delenv("SIGNOFF_SEED", raising=False)
    ran = []
    monkeypatch.setattr(sm, "run_controller",
                        lambda folder, waves, vdd: (ran.append(corner), (copy_of(waves, trim=-6), [], []))[1])
    assert sm.main(argv) == 0
    return ran


def test_copy_runs_at_tt_only_by_default(monkeypatch, tmp_path, capsys):
    assert copy_run(monkeypatch, tmp_path, "tt", []) == ["tt"]
    out = capsys.readouterr().out
    assert "\npower_uw = " in out and "controller_restarts = 0" in out and "controller_reruns = 0" in out
    assert copy_run(monkeypatch, tmp_path, "slow", []) == []
    assert "\npower_uw" not in capsys.readouterr().out


def test_copy_corners_are_chosen_on_the_command_line(monkeypatch, tmp_path):
    assert copy_run(monkeypatch, tmp_path, "fast", ["--copy-corners", "slow,fast"]) == ["fast"]
    assert copy_run(monkeypatch, tmp_path, "tt", ["--copy-corners", "none"]) == []
