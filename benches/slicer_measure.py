#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# slicer_measure.py : residual, bit errors and power of a slicer run
# ------------------------------------------------------------------------------

import math
import os
import sys
from pathlib import Path

import numpy as np

WAVES = "slicer_waves.txt"
COLUMNS = ("time", "v(clk)", "v(rst_n)", "v(dout)", "v(cal_done)", "v(phase1)", "v(phase0)",
           "v(inp)", "v(inn)", "i(vsupply)", "i(vvcm)",
           "v(trim5)", "v(trim4)", "v(trim3)", "v(trim2)", "v(trim1)", "v(trim0)")
BISECTION_DECISIONS = 10
PATTERN_BITS = 16


class MeasureError(Exception):
    pass


# ------------------------------------------------------------------------------
# Waveform file
# ------------------------------------------------------------------------------

def load_waves(path):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    lines = path.read_text().split("\n")
    names = lines[0].split()
    if absent := [name for name in COLUMNS if name not in names]:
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
    return {name: data[:, names.index(name)] for name in COLUMNS}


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


def measure(waves, vdd):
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
    supply = -average(time, waves["i(vsupply)"], start, stop)
    figures["idd_na"] = supply * 1e9
    figures["power_uw"] = supply * vdd * 1e6
    figures["ivcm_na"] = -average(time, waves["i(vvcm)"], start, stop) * 1e9
    return figures


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
        figures = measure(load_waves(folder / WAVES), vdd)
    except (MeasureError, KeyError, ValueError) as error:
        print(f"slicer_measure: error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) and math.isfinite(value) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
