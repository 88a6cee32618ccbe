#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# slicer_measure.py : residual, bit errors and power of a slicer run
# ------------------------------------------------------------------------------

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
COLUMNS = ("time", "v(clk)", "v(rst_n)", "v(dout)", "v(cal_done)", "v(phase1)", "v(phase0)",
           "v(inp)", "v(inn)", "i(vsupply)", "i(vvcm)",
           "v(trim5)", "v(trim4)", "v(trim3)", "v(trim2)", "v(trim1)", "v(trim0)", "v(vdd)")
BISECTION_DECISIONS = 10
PATTERN_BITS = 16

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
CAL_DONE_SKEW = 100e-9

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


def decisions_in_phase(waves, rises, falls, vdd, phase):
    """Input at each rising edge of the phase, and DOUT at the falling edge that follows it."""
    half = vdd / 2
    code = 2 * (sample(waves["time"], waves["v(phase1)"], rises) > half) + (sample(waves["time"], waves["v(phase0)"], rises) > half)
    chosen = [edge for edge, value in zip(rises, code) if value == phase]
    inputs, results, reads = [], [], []
    for edge in chosen:
        later = falls[falls > edge]
        if len(later) == 0:
            raise MeasureError(f"no falling CLK edge after the decision at {edge:.6g} s")
        reads.append(later[0])
        inputs.append(sample(waves["time"], waves["v(inp)"] - waves["v(inn)"], edge))
        results.append(int(sample(waves["time"], waves["v(dout)"], later[0]) > half))
    return np.array(inputs), np.array(results), np.array(chosen), np.array(reads)


def trim_code(waves, vdd):
    """TRIM[5:0] at the end of the run, as a two's-complement number."""
    bits = [int(waves[f"v(trim{bit})"][-1] > vdd / 2) for bit in range(6)]
    return sum(bit << index for index, bit in enumerate(bits[:5])) - 32 * bits[5]


def measure(waves, vdd, copy=None):
    """Figures of a slicer run; the supply power and idd_na only with the controller copy's waves."""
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

    inputs, results, _, _ = decisions_in_phase(waves, rises, falls, vdd, 1)
    if len(inputs) != BISECTION_DECISIONS:
        raise MeasureError(f"the bisection took {len(inputs)} decisions, not {BISECTION_DECISIONS}")
    trip = trip_point(inputs, results)
    figures["residual_mv"] = abs(trip) * 1e3
    figures["residual_signed_mv"] = trip * 1e3

    inputs, results, starts, reads = decisions_in_phase(waves, rises, falls, vdd, 2)
    if len(inputs) != PATTERN_BITS:
        raise MeasureError(f"the pattern has {len(inputs)} bits, not {PATTERN_BITS}")
    if np.min(np.abs(inputs)) < 2e-3:
        raise MeasureError(f"a pattern bit is only {np.min(np.abs(inputs)) * 1e3:.3g} mV from zero")
    figures["bit_errors"] = bit_errors(inputs, results)
    window = np.concatenate([starts, [reads[-1]]])
    figures["double_transitions"] = busy_cycles(time, waves["v(dout)"], window, half)

    start, stop = starts[0], reads[-1]
    analog = -average(time, waves["i(vsupply)"], start, stop)
    figures["analog_power_uw"] = analog * vdd * 1e6
    figures["ivcm_na"] = -average(time, waves["i(vvcm)"], start, stop) * 1e9
    if copy is not None:
        calibrating, idle = controller_currents(copy, release[0], done[0], start, stop, figures["trim_code"], vdd)
        figures["controller_cal_na"] = calibrating * 1e9
        figures["controller_idle_na"] = idle * 1e9
        figures["idd_na"] = (analog + idle) * 1e9
        figures["power_uw"] = (analog + idle) * vdd * 1e6
    return figures


def controller_currents(copy, release, done, start, stop, trim, vdd):
    """Supply current of the controller copy during calibration and over the pattern window.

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
    idle = -average(time, copy["i(vcontrol)"], start, stop)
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


def pwl_source(name, node, time, value, tolerance=PWL_TOLERANCE):
    """A PWL voltage source that follows a recorded waveform."""
    keep = simplify(time, value, tolerance)
    pairs = [f"{time[index]:.10e} {value[index]:.6e}" for index in keep]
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


def controller_deck(waves, header, netlist, stop):
    """A deck of the controller copy alone, driven by the bench's own supply, CLK, RST_N and DOUT."""
    time = waves["time"]
    outputs = BLOCK_INPUTS[:2] + ("CAL_DONE",) + BLOCK_INPUTS[2:] + READBACK_PINS[:6]
    lines = ["Horvik controller on the kit's standard cells, supply current", *header,
             f".include {netlist}", "",
             pwl_source("VCONTROL", "VDDC", time, waves["v(vdd)"]),
             pwl_source("VCLK", "CLK", time, waves["v(clk)"]),
             pwl_source("VRST", "RST_N", time, waves["v(rst_n)"]),
             pwl_source("VDOUT", "DOUT", time, waves["v(dout)"]), "",
             f"XCONTROL CLK RST_N DOUT {' '.join(outputs)} VDDC 0 horvik_ctrl"]
    lines += [f"XL{node} {node} 0 cparasitic c={BLOCK_INPUT_LOAD}" for node in BLOCK_INPUTS]
    lines += [f"CL{node} {node} 0 {READBACK_LOAD}" for node in READBACK_PINS]
    saved = " ".join(CONTROLLER_COLUMNS[1:])
    lines += ["", f".tran 1u {stop:.6e}", "", ".control", "set num_threads=1", "set wr_singlescale",
              "set wr_vecnames", "run", f"wrdata {CONTROLLER_WAVES} {saved}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def run_controller(folder, waves):
    """Run the controller copy in its own ngspice job and return its waveforms."""
    if not CONTROLLER_NETLIST.is_file():
        raise MeasureError(f"{CONTROLLER_NETLIST} is missing; make rtl builds it")
    folder = Path(folder)
    stop = waves["time"][-1]
    (folder / CONTROLLER_DECK).write_text(controller_deck(waves, model_lines(folder), CONTROLLER_NETLIST, stop))
    (folder / CONTROLLER_WAVES).unlink(missing_ok=True)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        done = subprocess.run(["ngspice", "-b", CONTROLLER_DECK], cwd=folder, capture_output=True, text=True,
                              timeout=CONTROLLER_TIMEOUT)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise MeasureError(f"the controller copy did not run: {error}") from None
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    seconds = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
    print(f"slicer_measure: controller copy took {seconds:.0f} s of core time", file=sys.stderr)
    log = done.stdout + done.stderr
    (folder / "controller.log").write_text(log)
    if done.returncode != 0 or re.search(r"timestep too small|aborted|error", log, re.I):
        reason = next((line for line in log.splitlines() if re.search(r"too small|aborted|error", line, re.I)), "")
        raise MeasureError(f"the controller copy failed (exit {done.returncode}) {reason.strip()}")
    copy = load_waves(folder / CONTROLLER_WAVES, CONTROLLER_COLUMNS)
    if copy["time"][-1] < stop * (1 - 1e-9):
        raise MeasureError(f"the controller copy stopped at {copy['time'][-1]:.6g} s of {stop:.6g} s")
    return copy


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
        waves = load_waves(folder / WAVES)
        # The copy costs several core-minutes, so it runs only without mismatch, where the
        # power row reads. Runs with a seed print the analog blocks' power alone.
        copy = None if os.environ.get("SIGNOFF_SEED") else run_controller(folder, waves)
        figures = measure(waves, vdd, copy)
    except (MeasureError, KeyError, ValueError) as error:
        print(f"slicer_measure: error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) and math.isfinite(value) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
