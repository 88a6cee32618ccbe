#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# slicer_measure.py : residual, bit errors and power of a slicer run
# ------------------------------------------------------------------------------

import argparse
import math
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
WAVES = "slicer_waves.txt"
COLUMNS = ("time", "v(clk)", "v(rst_n)", "v(dout)", "v(cal_done)",
           "v(phase3)", "v(phase2)", "v(phase1)", "v(phase0)",
           "v(inp)", "v(inn)", "i(vsupply)", "i(vvcm)",
           "v(trim5)", "v(trim4)", "v(trim3)", "v(trim2)", "v(trim1)", "v(trim0)", "v(vdd)",
           "v(vcm)", "v(xdut.refp)", "v(xdut.refn)", "v(xdut.vbn)",
           "v(thr5)", "v(thr4)", "v(thr3)", "v(thr2)", "v(thr1)", "v(thr0)", "v(thr_cases)")
BISECTION_DECISIONS = 10
PATTERN_BITS = 16

# phases of the stimulus logic in which decisions are read
PHASE_PINS = 4
BISECTION = 1
PATTERN = 2
SUPPLY_BISECTION = 4
VCM_BISECTION = 6
THRESHOLD_BISECTION = 8
THRESHOLD_SETUP = 9

# supply and common-mode moves with the code held
HOLD_DECISIONS = 7
SUPPLY_MOVE = 60e-3
SUPPLY_MIDDLE = 1.26
VCM_MOVE = 25e-3
MOVE_TOLERANCE = 1e-3
SETTLE_LIMIT = 20e-6

# THR pins, two's complement, within LOGIC_MARGIN x VDD of a rail where read
THRESHOLD_PINS = 6
LOGIC_MARGIN = 0.2
SEARCH_THRESHOLD = 31

# threshold cases: a bisection at THR +16, then three set-up decisions at the
# input where THR +30 trips, extrapolated from the first trip and that one
CASE_SEEDS = (1, 2)
CASE_LEVEL = 1.0
CASE_TOLERANCE = 0.05
THRESHOLD_CODE = 16
SETUP_SCALE = 14 / 16
SETUP_SET = (31, -32, -32)
SETUP_DECIDED = (31, -32, 31)
SETUP_EXPECTED = (0, 1, 0)
SETUP_TIME = 2.5e-6
SETUP_TIME_TOLERANCE = 20e-9
SETUP_READ = 1e-6
SETUP_INPUT_TOLERANCE = 0.15e-3

# Step s of each corner in mV, input referred: the mean threshold step of the DAC
# bench without mismatch times the trim bench's G at that corner (make threshold).
THRESHOLD_STEP_MV = {"tt": 1.2006, "slow": 1.2490, "fast": 1.1207}

# ------------------------------------------------------------------------------
# Controller copy on standard cells
# ------------------------------------------------------------------------------

CONTROLLER_NETLIST = ROOT / "build" / "rtl" / "horvik_ctrl_gates.spice"
CONTROLLER_DECK = "controller.sp"
CONTROLLER_WAVES = "controller_waves.txt"
CONTROLLER_COLUMNS = ("time", "i(vcontrol)", "v(cal_done)",
                      "v(trim5)", "v(trim4)", "v(trim3)", "v(trim2)", "v(trim1)", "v(trim0)")
CONTROLLER_TIMEOUT = 1800
PWL_TOLERANCE = 2e-3
COPY_RELTOL = 1e-3
CAL_DONE_SKEW = 100e-9
CONTROLLER_STATE = "controller_state.raw"
DRIVEN_NODES = ("VDDC", "CLK", "RST_N", "DOUT")
MAX_RESTARTS = 20
IDLE_WAIT = 10e-6
IDLE_SPAN = 50e-6
# points of the logic inputs through their edges
EDGE_NODES = ("CLK", "RST_N", "DOUT")
EDGE_STEP = 0.5e-9
# a piece that stops again before the next quiet instant is run once more from
# its own start with each of these finer grids (design failures, section 5.7)
FINER_EDGE_STEPS = (0.25e-9, 0.1e-9)
EDGE_BEFORE = 5e-9
EDGE_AFTER = 10e-9

# loads of the real outputs: block input inverters with their wire estimate, and pins
BLOCK_INPUTS = ("CAL", "HALF", "CODE5", "CODE4", "CODE3", "CODE2", "CODE1", "CODE0")
READBACK_PINS = ("TRIM5", "TRIM4", "TRIM3", "TRIM2", "TRIM1", "TRIM0", "CAL_DONE")
BLOCK_INPUT_LOAD = "6f"
READBACK_LOAD = "10f"


class MeasureError(Exception):
    pass


# ------------------------------------------------------------------------------
# Waveform file
# ------------------------------------------------------------------------------

def load_waves(path, columns=COLUMNS):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    lines = path.read_text().split("\n")
    names = lines[0].split()
    if absent := [name for name in columns if name not in names]:
        raise MeasureError(f"{path} has no column {', '.join(absent)}")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        if not line.strip():
            continue
        words = line.split()
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number in '{line.strip()[:60]}'") from None
        if len(values) != len(names):
            raise MeasureError(f"{path}:{number}: {len(values)} values for {len(names)} columns")
        rows.append(values)
    if len(rows) < 2:
        raise MeasureError(f"{path} holds no waveform")
    data = np.array(rows)
    if np.any(np.diff(data[:, 0]) < 0) or not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: time runs backwards or a value is not finite")
    return {name: data[:, names.index(name)] for name in columns}


# ------------------------------------------------------------------------------
# Edges and samples
# ------------------------------------------------------------------------------

def crossings(time, value, level, edge):
    """Interpolated times where value crosses level, edge 'rise' or 'fall'."""
    if edge not in ("rise", "fall"):
        raise ValueError(f"edge is rise or fall, not {edge!r}")
    above = value > level
    if edge == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1, v0, v1 = time[index], time[index + 1], value[index], value[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def sample(time, value, at):
    return np.interp(at, time, value)


def average(time, value, start, stop):
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"averaging window {start:.6g} to {stop:.6g} s lies outside the run")
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    values = np.interp(points, time, value)
    return np.trapezoid(values, points) / (stop - start)


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def trip_point(inputs, decisions):
    """Trip point from (input, decision) pairs, where a decision of 1 means the input was above the trip."""
    inputs, decisions = np.asarray(inputs, float), np.asarray(decisions, int)
    if len(inputs) == 0 or len(inputs) != len(decisions):
        raise MeasureError("the bisection gave no usable decisions")
    low, high = inputs[decisions == 0], inputs[decisions == 1]
    if len(low) == 0 or len(high) == 0:
        raise MeasureError("the bisection never crossed the trip point, so it lies outside its range")
    below, above = low.max(), high.min()
    if below >= above:
        raise MeasureError(f"decisions disagree: 0 at {below:.6g} V but 1 at {above:.6g} V")
    return (below + above) / 2


def bit_errors(inputs, decisions):
    expected = (np.asarray(inputs) > 0).astype(int)
    return int(np.sum(expected != np.asarray(decisions, int)))


def busy_cycles(time, dout, rising, level):
    """Clock periods, from one rising CLK edge to the next, in which DOUT crosses level more than once."""
    moves = np.sort(np.concatenate([crossings(time, dout, level, "rise"), crossings(time, dout, level, "fall")]))
    counts = np.histogram(moves, bins=rising)[0] if len(rising) > 1 else []
    return int(np.sum(np.asarray(counts) > 1))


def cal_cycles(clock_rises, release, done):
    """Rising CLK edges after RST_N release up to CAL_DONE."""
    return int(np.sum((clock_rises > release) & (clock_rises <= done)))


def phases(waves, at, vdd):
    """Stimulus phase at the instants, from the PHASE pins."""
    return sum((sample(waves["time"], waves[f"v(phase{bit})"], at) > vdd / 2).astype(int) << bit
               for bit in range(PHASE_PINS))


def decisions_in_phase(waves, rises, falls, vdd, phase):
    """Input at each rising edge of the phase, and DOUT at the falling edge that follows it."""
    half = vdd / 2
    chosen = [edge for edge, value in zip(rises, phases(waves, rises, vdd)) if value == phase]
    inputs, results, reads = [], [], []
    for edge in chosen:
        later = falls[falls > edge]
        if len(later) == 0:
            raise MeasureError(f"no falling CLK edge after the decision at {edge:.6g} s")
        reads.append(later[0])
        inputs.append(sample(waves["time"], waves["v(inp)"] - waves["v(inn)"], edge))
        results.append(int(sample(waves["time"], waves["v(dout)"], later[0]) > half))
    return np.array(inputs), np.array(results), np.array(chosen), np.array(reads)


def quiet_before(starts, falls):
    """Instants halfway between each decision's rising edge and the falling edge before it."""
    before = []
    for edge in starts:
        earlier = falls[falls < edge]
        if len(earlier) == 0:
            raise MeasureError(f"no falling CLK edge before the decision at {edge:.6g} s")
        before.append((earlier[-1] + edge) / 2)
    return np.array(before)


def threshold_codes(waves, at, vdd):
    """THR[5:0] at the instants, as two's-complement numbers."""
    at = np.atleast_1d(np.asarray(at, float))
    codes = np.zeros(len(at), dtype=int)
    for bit in range(THRESHOLD_PINS):
        level = sample(waves["time"], waves[f"v(thr{bit})"], at) / vdd
        between = (level > LOGIC_MARGIN) & (level < 1 - LOGIC_MARGIN)
        if np.any(between):
            raise MeasureError(f"THR{bit} lies between the rails at {at[np.argmax(between)] * 1e6:.3f} us")
        codes += (level > 0.5).astype(int) << bit
    return codes - 2 ** THRESHOLD_PINS * (codes >= 2 ** (THRESHOLD_PINS - 1))


def require_threshold(waves, at, vdd, wanted, what):
    """THR must read wanted at every instant."""
    codes = threshold_codes(waves, at, vdd)
    if np.any(wrong := codes != wanted):
        index = np.argmax(wrong)
        raise MeasureError(f"THR reads {codes[index]} at {np.atleast_1d(at)[index] * 1e6:.3f} us in {what}, "
                           f"not {wanted}")


def supply_target(vdd):
    """Supply after the move of SUPPLY_MOVE towards SUPPLY_MIDDLE."""
    return vdd - SUPPLY_MOVE if vdd > SUPPLY_MIDDLE else vdd + SUPPLY_MOVE


def read_back(waves, at, column, wanted, what):
    """Mean of a column at the instants, each of which must lie within MOVE_TOLERANCE of wanted."""
    values = sample(waves["time"], waves[column], at)
    worst = values[np.argmax(np.abs(values - wanted))]
    if abs(worst - wanted) > MOVE_TOLERANCE:
        raise MeasureError(f"{what} reads {worst:.4f} V at a decision, not {wanted:.4f} V")
    return float(np.mean(values))


def hold_row(waves, rises, falls, vdd, phase, name, supply, vcm):
    """Trip point of one bisection with the code held, and the supply and VCM at its decisions.

    REFP - REFN must change by less than SETTLE_LIMIT from the first decision to the last,
    or the move had not settled when the bisection began.
    """
    inputs, results, starts, _ = decisions_in_phase(waves, rises, falls, vdd, phase)
    if len(inputs) != HOLD_DECISIONS:
        raise MeasureError(f"the {name} bisection took {len(inputs)} decisions, not {HOLD_DECISIONS}")
    require_threshold(waves, starts, vdd, 0, f"the {name} bisection")
    trip = trip_point(inputs, results)
    at = quiet_before(starts, falls)
    read_supply = read_back(waves, at, "v(vdd)", supply, f"the supply of the {name} bisection")
    read_vcm = read_back(waves, at, "v(vcm)", vcm, f"VCM of the {name} bisection")
    reference = sample(waves["time"], waves["v(xdut.refp)"] - waves["v(xdut.refn)"], at[[0, -1]])
    settle = reference[-1] - reference[0]
    if abs(settle) > SETTLE_LIMIT:
        raise MeasureError(f"REFP - REFN moved by {settle * 1e6:.1f} uV during the {name} bisection")
    return trip, read_supply, read_vcm, settle


def hold_figures(waves, rises, falls, vdd, calibration_starts):
    """Trips after the supply move and after the VCM move, against the calibration point."""
    at = quiet_before(calibration_starts, falls)
    read_back(waves, at, "v(vdd)", vdd, "the supply of the first bisection")
    vcm = float(np.mean(sample(waves["time"], waves["v(vcm)"], at)))
    figures = {}
    supply_trip, moved_supply, _, supply_settle = hold_row(
        waves, rises, falls, vdd, SUPPLY_BISECTION, "supply", supply_target(vdd), vcm)
    vcm_trip, _, moved_vcm, vcm_settle = hold_row(
        waves, rises, falls, vdd, VCM_BISECTION, "VCM", vdd, vcm + VCM_MOVE)
    figures["hold_supply_mv"] = abs(supply_trip) * 1e3
    figures["hold_supply_signed_mv"] = supply_trip * 1e3
    figures["hold_vcm_mv"] = abs(vcm_trip) * 1e3
    figures["hold_vcm_signed_mv"] = vcm_trip * 1e3
    figures["hold_vdd_v"] = moved_supply
    figures["hold_vcm_v"] = moved_vcm
    figures["calibration_vcm_v"] = vcm
    figures["hold_settle_uv"] = max(abs(supply_settle), abs(vcm_settle)) * 1e6
    return figures


def threshold_cases(waves):
    """Whether the deck set the case input, which must hold 0 or CASE_LEVEL throughout."""
    level = waves["v(thr_cases)"]
    for value, answer in ((0.0, False), (CASE_LEVEL, True)):
        if np.all(np.abs(level - value) < CASE_TOLERANCE):
            return answer
    raise MeasureError(f"the case input reads {np.min(level):.3f} to {np.max(level):.3f} V, "
                       f"neither 0 nor {CASE_LEVEL:g} V throughout")


def search_threshold(waves, rises, release, done, vdd):
    """THR must read +31 at every vote of the search but the last, and zero at the last."""
    votes = rises[(rises > release) & (rises < done)]
    if len(votes) < 2:
        raise MeasureError(f"the search took {len(votes)} votes")
    require_threshold(waves, votes[:-1], vdd, SEARCH_THRESHOLD, "the search")
    require_threshold(waves, votes[-1:], vdd, 0, "the last vote of the search")


def setup_lead(waves, fall, rise, vdd):
    """Time from the last move of any THR pin between fall and rise to rise."""
    moves = [crossings(waves["time"], waves[f"v(thr{bit})"], vdd / 2, edge)
             for bit in range(THRESHOLD_PINS) for edge in ("rise", "fall")]
    moves = np.concatenate(moves)
    moves = moves[(moves > fall) & (moves < rise)]
    if len(moves) == 0:
        raise MeasureError(f"THR did not move before the decision at {rise * 1e6:.3f} us")
    return rise - np.max(moves)


def threshold_figures(waves, rises, falls, vdd, first_trip, corner):
    """Trip at THR +16 against 16 steps of the corner, and the set-up decisions that went wrong."""
    if corner not in THRESHOLD_STEP_MV:
        raise MeasureError(f"no trim step is known for the corner {corner}")
    inputs, results, starts, _ = decisions_in_phase(waves, rises, falls, vdd, THRESHOLD_BISECTION)
    if len(inputs) != HOLD_DECISIONS:
        raise MeasureError(f"the threshold bisection took {len(inputs)} decisions, not {HOLD_DECISIONS}")
    require_threshold(waves, starts, vdd, THRESHOLD_CODE, "the threshold bisection")
    trip = trip_point(inputs, results)

    inputs, results, starts, _ = decisions_in_phase(waves, rises, falls, vdd, THRESHOLD_SETUP)
    if len(inputs) != len(SETUP_EXPECTED):
        raise MeasureError(f"the set-up cases took {len(inputs)} decisions, not {len(SETUP_EXPECTED)}")
    wanted = trip + (trip - first_trip) * SETUP_SCALE
    if np.max(np.abs(inputs - wanted)) > SETUP_INPUT_TOLERANCE:
        raise MeasureError(f"a set-up input is {inputs[np.argmax(np.abs(inputs - wanted))] * 1e3:.3f} mV, "
                           f"not {wanted * 1e3:.3f} mV")
    for rise, set_code, decided_code in zip(starts, SETUP_SET, SETUP_DECIDED):
        fall = falls[falls < rise][-1]
        require_threshold(waves, fall + SETUP_READ, vdd, set_code, "a set-up case after its falling edge")
        require_threshold(waves, rise, vdd, decided_code, "a set-up decision")
        if set_code != decided_code:
            lead = setup_lead(waves, fall + SETUP_READ, rise, vdd)
            if abs(lead - SETUP_TIME) > SETUP_TIME_TOLERANCE:
                raise MeasureError(f"THR moved {lead * 1e6:.4f} us before the set-up decision at "
                                   f"{rise * 1e6:.3f} us, not {SETUP_TIME * 1e6:g} us")

    step = THRESHOLD_STEP_MV[corner]
    return {"threshold_trip_mv": trip * 1e3,
            "threshold_error_mv": abs(trip * 1e3 - THRESHOLD_CODE * step),
            "setup_wrong": int(np.sum(results != np.array(SETUP_EXPECTED)))}


def trim_code(waves, vdd):
    """TRIM[5:0] at the end of the run, as a two's-complement number."""
    bits = [int(waves[f"v(trim{bit})"][-1] > vdd / 2) for bit in range(6)]
    return sum(bit << index for index, bit in enumerate(bits[:5])) - 32 * bits[5]


def measure(waves, vdd, copy=None, corner=None):
    """Figures of a slicer run; the supply power and idd_na only with the controller copy's waves,
    and the threshold figures only where the case input was set."""
    time, half = waves["time"], vdd / 2
    rises = crossings(time, waves["v(clk)"], half, "rise")
    falls = crossings(time, waves["v(clk)"], half, "fall")
    release = crossings(time, waves["v(rst_n)"], half, "rise")
    done = crossings(time, waves["v(cal_done)"], half, "rise")
    if len(release) != 1:
        raise MeasureError(f"RST_N was released {len(release)} times, not once")
    if len(done) != 1:
        raise MeasureError(f"CAL_DONE rose {len(done)} times, not once")

    figures = {"cal_cycles": cal_cycles(rises, release[0], done[0]), "trim_code": trim_code(waves, vdd)}
    search_threshold(waves, rises, release[0], done[0], vdd)

    inputs, results, calibration_starts, _ = decisions_in_phase(waves, rises, falls, vdd, BISECTION)
    if len(inputs) != BISECTION_DECISIONS:
        raise MeasureError(f"the bisection took {len(inputs)} decisions, not {BISECTION_DECISIONS}")
    require_threshold(waves, calibration_starts, vdd, 0, "the first bisection")
    trip = trip_point(inputs, results)
    figures["residual_mv"] = abs(trip) * 1e3
    figures["residual_signed_mv"] = trip * 1e3

    inputs, results, starts, reads = decisions_in_phase(waves, rises, falls, vdd, PATTERN)
    if len(inputs) != PATTERN_BITS:
        raise MeasureError(f"the pattern has {len(inputs)} bits, not {PATTERN_BITS}")
    if np.min(np.abs(inputs)) < 2e-3:
        raise MeasureError(f"a pattern bit is only {np.min(np.abs(inputs)) * 1e3:.3g} mV from zero")
    require_threshold(waves, starts, vdd, 0, "the pattern")
    figures["bit_errors"] = bit_errors(inputs, results)
    window = np.concatenate([starts, [reads[-1]]])
    figures["double_transitions"] = busy_cycles(time, waves["v(dout)"], window, half)

    start, stop = starts[0], reads[-1]
    analog = -average(time, waves["i(vsupply)"], start, stop)
    figures["analog_power_uw"] = analog * vdd * 1e6
    figures["ivcm_na"] = -average(time, waves["i(vvcm)"], start, stop) * 1e9
    figures |= hold_figures(waves, rises, falls, vdd, calibration_starts)

    cases = threshold_cases(waves)
    present = np.isin(phases(waves, rises, vdd), (THRESHOLD_BISECTION, THRESHOLD_SETUP)).any()
    if cases and not present:
        raise MeasureError("the case input is set, but the run has no threshold cases")
    if present and not cases:
        raise MeasureError("the run has threshold cases, but its case input is not set")
    if cases:
        figures |= threshold_figures(waves, rises, falls, vdd, trip, corner)

    if copy is not None:
        calibrating, idle = controller_currents(copy, release[0], done[0], figures["trim_code"], vdd)
        figures["controller_cal_na"] = calibrating * 1e9
        figures["controller_idle_na"] = idle * 1e9
        figures["idd_na"] = (analog + idle) * 1e9
        figures["power_uw"] = (analog + idle) * vdd * 1e6
    return figures


def controller_currents(copy, release, done, trim, vdd):
    """Supply current of the controller copy during calibration and once it is idle.

    The copy must end the calibration at the same falling edge and with the same code as the
    controller that ran the bench, or its current is not that of this run.
    """
    time = copy["time"]
    copy_done = crossings(time, copy["v(cal_done)"], vdd / 2, "rise")
    if len(copy_done) != 1:
        raise MeasureError(f"CAL_DONE of the controller copy rose {len(copy_done)} times, not once")
    if abs(copy_done[0] - done) > CAL_DONE_SKEW:
        raise MeasureError(f"the controller copy finished at {copy_done[0] * 1e6:.4g} us, the bench at {done * 1e6:.4g} us")
    if (copy_trim := trim_code(copy, vdd)) != trim:
        raise MeasureError(f"the controller copy ended at trim {copy_trim}, the bench at {trim}")
    calibrating = -average(time, copy["i(vcontrol)"], release, done)
    # the clock is stopped after CAL_DONE, so a few periods stand for the whole operation
    idle = -average(time, copy["i(vcontrol)"], done + IDLE_WAIT, time[-1])
    return calibrating, idle


# ------------------------------------------------------------------------------
# Controller copy run
# ------------------------------------------------------------------------------

def simplify(time, value, tolerance):
    """Indices of a piecewise-linear fit within tolerance of every sample, first and last kept."""
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time does not rise in the waveform to follow")
    keep, anchor = [0], 0
    upper, lower = math.inf, -math.inf
    for index in range(1, len(time)):
        span = time[index] - time[anchor]
        slope = (value[index] - value[anchor]) / span
        # the segment to this sample must pass within tolerance of every sample it spans
        if not lower <= slope <= upper:
            anchor = index - 1
            keep.append(anchor)
            span = time[index] - time[anchor]
            upper, lower = math.inf, -math.inf
        upper = min(upper, (value[index] + tolerance - value[anchor]) / span)
        lower = max(lower, (value[index] - tolerance - value[anchor]) / span)
    if keep[-1] != len(time) - 1:
        keep.append(len(time) - 1)
    return np.array(keep)


def edge_times(time, value, level, step=EDGE_STEP):
    """Times every step from EDGE_BEFORE before to EDGE_AFTER after each crossing of level,
    within the waveform."""
    found = [crossings(time, value, level, edge) for edge in ("rise", "fall")]
    steps = np.arange(-EDGE_BEFORE, EDGE_AFTER + step / 2, step)
    extra = np.concatenate([[]] + [at + steps for at in np.concatenate(found)])
    return np.sort(extra[(extra > time[0]) & (extra < time[-1])])


def pwl_source(name, node, time, value, tolerance=PWL_TOLERANCE, dense=()):
    """A PWL voltage source that follows a recorded waveform, with points at the times in dense
    as well as those of the fit."""
    at = np.union1d(time[simplify(time, value, tolerance)], np.asarray(dense, dtype=float))
    # points closer than a rounding step would make a PWL with time standing still
    at = at[np.concatenate([[True], np.diff(at) > 1e-15])]
    pairs = [f"{point:.10e} {level:.6e}" for point, level in zip(at, np.interp(at, time, value))]
    lines = [f"{name} {node} 0 PWL("]
    lines += [f"+ {' '.join(pairs[index:index + 4])}" for index in range(0, len(pairs), 4)]
    lines.append("+ )")
    return "\n".join(lines)


def model_lines(folder):
    """The corner's model, option, temperature and supply lines.

    A deck bench's post gets SIGNOFF_HEADER, but the file it names is not written for deck
    benches, so the head of the deck that signoff wrote serves where it is missing.
    """
    header = os.environ.get("SIGNOFF_HEADER")
    if header and Path(header).is_file():
        lines = Path(header).read_text().splitlines()
    else:
        deck = Path(folder) / "run.sp"
        if not deck.is_file():
            raise MeasureError(f"neither SIGNOFF_HEADER nor {deck} gives the corner's models")
        lines = []
        for line in deck.read_text().splitlines()[1:]:
            if not re.match(r"^\.(lib|include|option|temp|param)\b", line, re.I) or "cells.spice" in line:
                break
            lines.append(line)
    wanted = [line for line in lines if re.match(r"^\.(lib|include|option|temp|param)\b", line, re.I)]
    if not any(line.lower().startswith(".lib") for line in wanted) or not any(
            line.lower().startswith(".temp") for line in wanted):
        raise MeasureError("the corner's header holds no .lib or no .temp line")
    return wanted


def subckt_ports(netlist, module="horvik_ctrl"):
    """Ports of the copy's subcircuit in their SPICE order."""
    path = Path(netlist)
    if not path.is_file():
        raise MeasureError(f"{path} is missing; make rtl builds it")
    text = re.sub(r"\n\+", " ", path.read_text())
    for line in text.splitlines():
        fields = line.split()
        if len(fields) > 2 and fields[0].lower() == ".subckt" and fields[1] == module:
            return fields[2:]
    raise MeasureError(f"{path} holds no subcircuit {module}")


def copy_connections(ports):
    """Deck nodes for the copy's ports, matched by name."""
    named = {"clk": "CLK", "rst_n": "RST_N", "dout": "DOUT", "cal": "CAL", "half": "HALF",
             "cal_done": "CAL_DONE", "VDD": "VDDC", "VSS": "0"}
    named |= {f"code_{bit}": f"CODE{bit}" for bit in range(6)}
    named |= {f"trim_{bit}": f"TRIM{bit}" for bit in range(6)}
    if missing := sorted(set(named) - set(ports)):
        raise MeasureError(f"the controller netlist has no port {missing[0]}")
    if unknown := sorted(set(ports) - set(named)):
        raise MeasureError(f"the controller netlist has an unknown port {unknown[0]}")
    return [named[port] for port in ports]


def window(time, value, start, stop):
    """A waveform from start to stop, moved to begin at zero."""
    inside = (time > start) & (time < stop)
    absolute = np.concatenate([[start], time[inside], [stop]])
    moved = absolute - start
    # samples a rounding step apart can coincide once moved
    keep = np.concatenate([np.diff(moved) > 0, [True]])
    keep[0] = True
    return moved[keep], np.interp(absolute[keep], time, value)


def controller_deck(waves, header, netlist, ports, start, stop, initial=None, edge_step=EDGE_STEP):
    """A deck of the controller copy alone from start to stop, driven by the bench's own supply,
    CLK, RST_N and DOUT with a point every edge_step through each edge, and started from the
    node voltages in initial where given."""
    time = waves["time"]
    sources = [("VCONTROL", "VDDC", "v(vdd)"), ("VCLK", "CLK", "v(clk)"), ("VRST", "RST_N", "v(rst_n)"),
               ("VDOUT", "DOUT", "v(dout)")]
    # Rail-to-rail logic needs no more than the usual relative tolerance for an average current
    # within 1 %, and the analog bench's 1e-4 takes 1.6 times as long.
    lines = ["Horvik controller on the kit's standard cells, supply current", *header,
             f".option reltol={COPY_RELTOL:g}", f".include {netlist}", ""]
    # The logic inputs get a point every edge_step through each edge, so that the solver takes
    # short steps there (design failures, section 5.7).
    level = np.max(waves["v(vdd)"]) / 2
    for name, node, column in sources:
        moved, value = window(time, waves[column], start, stop)
        dense = edge_times(moved, value, level, edge_step) if node in EDGE_NODES else ()
        lines.append(pwl_source(name, node, moved, value, dense=dense))
    lines += ["", f"XCONTROL {' '.join(copy_connections(ports))} horvik_ctrl"]
    lines += [f"XL{node} {node} 0 cparasitic c={BLOCK_INPUT_LOAD}" for node in BLOCK_INPUTS]
    lines += [f"CL{node} {node} 0 {READBACK_LOAD}" for node in READBACK_PINS]
    if initial:
        lines += [""] + [f".nodeset v({node})={value:.9g}" for node, value in sorted(initial.items())]
    span = stop - start
    saved = " ".join(CONTROLLER_COLUMNS[1:])
    lines += ["", f".tran 1u {span:.9e}", "", ".control", "set num_threads=1",
              "set wr_singlescale", "set wr_vecnames", "run", f"wrdata {CONTROLLER_WAVES} {saved}",
              "let last = time[length(time) - 1]", f"if last < {span * (1 - 1e-9):.9e}",
              "set filetype=binary", f"write {CONTROLLER_STATE}", "end", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_state(path, at):
    """Time and node voltages of the last point at or before at in a binary raw file."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    data = path.read_bytes()
    mark = data.find(b"Binary:\n")
    if mark < 0:
        raise MeasureError(f"{path} is not a binary raw file")
    header = data[:mark].decode(errors="replace").splitlines()
    try:
        count = int(next(line for line in header if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in header if line.startswith("No. Points:")).split(":")[1])
        listing = header[header.index("Variables:") + 1:][:count]
        names = [line.split()[1] for line in listing]
        kinds = [line.split()[2] for line in listing]
    except (StopIteration, ValueError, IndexError):
        raise MeasureError(f"{path}: garbled header") from None
    if len(names) != count or names[0] != "time":
        raise MeasureError(f"{path}: garbled variable list")
    body = data[mark + len(b"Binary:\n"):]
    if len(body) < points * count * 8:
        raise MeasureError(f"{path} ends before its {points} points")
    values = np.frombuffer(body, dtype="<f8", count=points * count).reshape(points, count)
    earlier = np.nonzero(values[:, 0] <= at)[0]
    if not len(earlier):
        raise MeasureError(f"{path} holds no point before {at:.6g} s")
    row = values[earlier[-1]]
    state = {}
    for name, kind, value in zip(names, kinds, row):
        node = name[2:-1] if name.startswith("v(") and name.endswith(")") else name
        # driven nodes keep their sources, and the OSDI models' own nodes take no initial value
        if kind != "voltage" or "#" in node or node.upper() in DRIVEN_NODES:
            continue
        if not math.isfinite(value):
            raise MeasureError(f"{path}: node {node} is not finite at {row[0]:.6g} s")
        state[node] = float(value)
    return float(row[0]), state


def quiet_times(waves, vdd):
    """Instants halfway between successive CLK edges, away from every switching event."""
    time, clock = waves["time"], waves["v(clk)"]
    edges = np.sort(np.concatenate([crossings(time, clock, vdd / 2, "rise"), crossings(time, clock, vdd / 2, "fall")]))
    return (edges[:-1] + edges[1:]) / 2


def simulate(folder, deck):
    """One ngspice run of a copy deck: exit code, log and core seconds."""
    (folder / CONTROLLER_DECK).write_text(deck)
    for name in (CONTROLLER_WAVES, CONTROLLER_STATE):
        (folder / name).unlink(missing_ok=True)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        done = subprocess.run(["ngspice", "-b", CONTROLLER_DECK], cwd=folder, capture_output=True, text=True,
                              timeout=CONTROLLER_TIMEOUT)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise MeasureError(f"the controller copy did not run: {error}") from None
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    seconds = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
    return done.returncode, done.stdout + done.stderr, seconds


def run_controller(folder, waves, vdd):
    """Run the controller copy in its own ngspice jobs and return its waveforms, restarts and reruns.

    The kit's MOS models are OSDI devices, which ngspice evaluates at the last Newton iterate
    even on a retry with a shorter step, so one iterate that turns into a NaN stops the run.
    The copy then restarts from the last quiet instant before the stop, with an operating
    point that the node voltages saved there select, as a retry from the last accepted point
    would. A piece that stops again before the next quiet instant is run once more from its own
    start with each grid of FINER_EDGE_STEPS in turn, and a rerun that passes is spliced like any
    other piece. The copy ends IDLE_SPAN after the bench's CAL_DONE.
    """
    folder = Path(folder)
    ports = subckt_ports(CONTROLLER_NETLIST)
    header = model_lines(folder)
    done = crossings(waves["time"], waves["v(cal_done)"], vdd / 2, "rise")
    if len(done) != 1:
        raise MeasureError(f"CAL_DONE rose {len(done)} times, not once")
    stop = min(waves["time"][-1], done[0] + IDLE_SPAN)
    quiet = quiet_times(waves, vdd)
    pieces, restarts, reruns, start, initial, seconds, logs = [], [], [], 0.0, None, 0.0, []
    instant = 0.0
    steps = (EDGE_STEP, *FINER_EDGE_STEPS)
    grid = 0
    while True:
        code, log, spent = simulate(folder, controller_deck(waves, header, CONTROLLER_NETLIST, ports, start, stop,
                                                           initial, steps[grid]))
        seconds += spent
        logs.append(log)
        (folder / "controller.log").write_text("\n".join(logs))
        stopped = re.search(r"timestep too small", log, re.I)
        other = [line for line in log.splitlines() if re.search(r"error|aborted", line, re.I)
                 and not re.search(r"simulation\(s\) aborted|incomplete or empty netlist", line, re.I)]
        if other or (code != 0 and not stopped):
            raise MeasureError(f"the controller copy failed (exit {code}) {(other or [''])[0].strip()}")
        piece = load_waves(folder / CONTROLLER_WAVES, CONTROLLER_COLUMNS)
        piece["time"] = piece["time"] + start
        end = piece["time"][-1]
        if end >= stop * (1 - 1e-9):
            pieces.append(piece)
            break
        if not stopped:
            raise MeasureError(f"the controller copy ended at {end:.6g} s of {stop:.6g} s without a reason")
        later = quiet[(quiet > instant) & (quiet < end)]
        if not len(later) and grid + 1 < len(steps):
            grid += 1
            reruns.append((start, steps[grid]))
            continue
        if not len(later):
            raise MeasureError(f"the controller copy stopped at {end:.6g} s with no quiet instant since {start:.6g} s"
                               f", also with points every {steps[grid] * 1e9:g} ns through the edges")
        grid = 0
        if len(restarts) == MAX_RESTARTS:
            raise MeasureError(f"the controller copy stopped {MAX_RESTARTS + 1} times, the last at {end:.6g} s")
        instant = later[-1]
        offset, initial = read_state(folder / CONTROLLER_STATE, instant - start)
        restart = start + offset
        pieces.append({name: column[piece["time"] < restart] for name, column in piece.items()})
        restarts.append(restart)
        start = restart
    (folder / CONTROLLER_STATE).unlink(missing_ok=True)
    copy = {name: np.concatenate([piece[name] for piece in pieces]) for name in pieces[0]}
    # the whole copy in one file, in place of its last piece
    table = np.column_stack([copy[name] for name in CONTROLLER_COLUMNS])
    (folder / CONTROLLER_WAVES).write_text(" ".join(CONTROLLER_COLUMNS) + "\n" + "\n".join(
        " ".join(f"{value:.10e}" for value in row) for row in table) + "\n")
    print(f"slicer_measure: controller copy took {seconds:.0f} s of core time and {len(restarts)} restarts"
          + "".join(f", {time * 1e6:.1f} us" for time in restarts)
          + "".join(f"; rerun from {time * 1e6:.1f} us with {step * 1e9:g} ns" for time, step in reruns),
          file=sys.stderr)
    return copy, restarts, reruns


def check_case_input(waves, seed):
    """The case input must be set in samples CASE_SEEDS alone, a run without mismatch being seed 1.
    Without SIGNOFF_SEED, as when waves are measured again by hand, the waves are taken as they are."""
    if seed is None:
        return
    number = int(seed) if seed else 1
    wanted = number in CASE_SEEDS
    if threshold_cases(waves) != wanted:
        raise MeasureError(f"sample {number} ran with the case input {'clear' if wanted else 'set'}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="figures of a slicer run")
    parser.add_argument("--copy-corners", default="tt",
                        help="corners, comma-separated, at which the controller copy runs; none for none")
    arguments = parser.parse_args(argv)
    copy_corners = [] if arguments.copy_corners == "none" else arguments.copy_corners.split(",")
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
        waves = load_waves(folder / WAVES)
        corner = os.environ.get("SIGNOFF_CORNER")
        check_case_input(waves, os.environ.get("SIGNOFF_SEED"))
        # The copy costs about 10 core-minutes, so it runs only without mismatch and by
        # default only at tt, where the power row binds. Other runs print the analog
        # blocks' power alone.
        figures = measure(waves, vdd, corner=corner)
        if not os.environ.get("SIGNOFF_SEED") and corner in copy_corners:
            try:
                copy, restarts, reruns = run_controller(folder, waves, vdd)
                figures = measure(waves, vdd, copy, corner) | {"controller_restarts": len(restarts),
                                                               "controller_reruns": len(reruns)}
            except MeasureError as error:
                # Without a copy that ran as the bench's controller did, the run prints no
                # supply power, so the power row fails as not measured while the run's other
                # rows keep their figures.
                print(f"slicer_measure: error: controller copy: {error}", file=sys.stderr)
    except (MeasureError, KeyError, ValueError) as error:
        print(f"slicer_measure: error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) and math.isfinite(value) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
