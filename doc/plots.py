#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# plots.py : datasheet plots from sign-off and datasheet runs
# ------------------------------------------------------------------------------

import argparse
import re
import sys
from pathlib import Path

import numpy as np

FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")
TRIP_LINE = re.compile(r"^trip at code (\d+) is (\S+) mV$")
THRESHOLD_LINE = re.compile(r"^reference difference at THR (-?\d+) is (\S+) mV$")

# reference-to-input gain of the trim bench without mismatch, both arrays in place
GAIN = {"tt": 0.912, "slow": 0.891, "fast": 0.915}


class PlotError(Exception):
    pass


# ------------------------------------------------------------------------------
# Readers
# ------------------------------------------------------------------------------

def read_figure(path, name):
    """The value printed once as name = number in a log."""
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{path} is missing")
    values = []
    for line in path.read_text().splitlines():
        match = FIGURE.match(line)
        if match and match.group(1) == name:
            try:
                values.append(float(match.group(2)))
            except ValueError:
                raise PlotError(f"{path}: {name} is not a number: {match.group(2)}") from None
    if len(values) != 1:
        raise PlotError(f"{path}: {name} printed {len(values)} times")
    return values[0]


def read_coded(path, pattern, codes, what):
    """The value in mV printed once for each code by lines matching pattern, in code order."""
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{path} is missing")
    values = {}
    for line in path.read_text().splitlines():
        match = pattern.match(line.strip())
        if match:
            code = int(match.group(1))
            if code in values:
                raise PlotError(f"{path}: {what} of code {code} printed twice")
            try:
                values[code] = float(match.group(2))
            except ValueError:
                raise PlotError(f"{path}: {what} of code {code} is garbled") from None
    if sorted(values) != list(codes):
        raise PlotError(f"{path}: {len(values)} of {len(codes)} codes have a {what}")
    return np.array([values[code] for code in codes])


def read_trips(path):
    """Trip point in mV of each of the 64 codes, from a trim run's log."""
    return read_coded(path, TRIP_LINE, range(64), "trip point")


def read_threshold(path):
    """REFP - REFN in mV at THR -32 to +31, from a DAC run's log."""
    return read_coded(path, THRESHOLD_LINE, range(-32, 32), "threshold level")


def linearity(levels):
    """Largest INL and DNL in steps of the end-point line, and the mean step."""
    levels = np.asarray(levels, float)
    mean = (levels[-1] - levels[0]) / (len(levels) - 1)
    if mean <= 0:
        raise PlotError("the transfer does not rise from its first code to its last")
    line = levels[0] + mean * np.arange(len(levels))
    inl = np.max(np.abs(levels - line)) / mean
    dnl = np.max(np.abs(np.diff(levels) / mean - 1))
    return inl, dnl, mean


def read_waves(path, names):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{path} is missing")
    lines = path.read_text().splitlines()
    header = lines[0].split()
    if absent := [name for name in names if name not in header]:
        raise PlotError(f"{path} has no column {', '.join(absent)}")
    try:
        data = np.array([[float(word) for word in line.split()] for line in lines[1:] if line.strip()])
    except ValueError:
        raise PlotError(f"{path}: a value is not a number") from None
    if data.ndim != 2 or data.shape[1] != len(header) or len(data) < 2:
        raise PlotError(f"{path}: ragged or empty table")
    return {name: data[:, header.index(name)] for name in names}


def trim_code(bits, vdd):
    """Signed TRIM from its six pin voltages, MSB first, two's complement."""
    levels = np.array(bits) > vdd / 2
    value = np.zeros(levels.shape[1], dtype=int)
    for level in levels:
        value = value * 2 + level
    return np.where(value >= 32, value - 64, value)


def numbered(folder, pattern, key):
    """Files under folder matching pattern, with the number that key finds in
    their folder's name, sorted by it."""
    found = []
    for path in Path(folder).glob(pattern):
        match = re.search(key, path.parent.name)
        if match:
            found.append((float(match.group(1)), path))
    if not found:
        raise PlotError(f"nothing matches {pattern} under {folder}")
    return sorted(found)


# ------------------------------------------------------------------------------
# Plots
# ------------------------------------------------------------------------------

def figure(plt, width=5.0, height=3.2):
    fig, axis = plt.subplots(figsize=(width, height), dpi=100)
    axis.grid(True, alpha=0.3)
    return fig, axis


def plot_trips(plt, datasheet, out):
    fig, axis = figure(plt)
    codes = np.arange(64) - 32
    for temp, path in numbered(Path(datasheet) / "trim", "spec/trim/*/run.log", r"temp_(-?[0-9.]+)"):
        axis.plot(codes, read_trips(path), ".-", markersize=3, label=f"{temp:g} C")
    axis.set_xlabel("TRIM code")
    axis.set_ylabel("trip point (mV)")
    axis.set_title("Trip point against code, tt, schematic and extracted core", fontsize=9)
    axis.legend(fontsize=8)
    fig.tight_layout()
    fig.savefig(Path(out) / "plot_trip_code.png")


def plot_offsets(plt, signoff, out):
    before = [read_figure(path, "offset_mv")
              for path in sorted((Path(signoff) / "spec" / "offset").glob("tt_sample_*/run.log"))]
    after = []
    for path in sorted((Path(signoff) / "spec" / "slicer").glob("*_sample_*/post.log")):
        try:
            after.append(read_figure(path, "residual_signed_mv"))
        except PlotError:
            continue
    if len(before) < 2 or len(after) < 2:
        raise PlotError(f"{len(before)} offsets before and {len(after)} residuals after trim")
    fig, axis = figure(plt)
    bins = np.arange(-16, 16.5, 1.0)
    axis.hist(before, bins=bins, alpha=0.6, label=f"before trim, tt, {len(before)} samples")
    axis.hist(after, bins=np.arange(-16, 16.25, 0.25), alpha=0.8,
              label=f"after trim, three corners, {len(after)} samples")
    axis.set_xlabel("input offset (mV)")
    axis.set_ylabel("samples")
    axis.set_title("Offset before and after trim, sign-off runs", fontsize=9)
    axis.legend(fontsize=8)
    fig.tight_layout()
    fig.savefig(Path(out) / "plot_offset_histogram.png")
    return len(before), len(after)


def plot_calibration(plt, signoff, out):
    names = ["time", "v(dout)", "v(cal_done)"] + [f"v(trim{bit})" for bit in range(5, -1, -1)]
    waves = read_waves(Path(signoff) / "spec" / "slicer" / "tt" / "slicer_waves.txt", names)
    vdd = max(waves["v(cal_done)"].max(), 1e-3)
    code = trim_code([waves[f"v(trim{bit})"] for bit in range(5, -1, -1)], vdd)
    time_us = waves["time"] * 1e6
    fig, axis = figure(plt)
    axis.step(time_us, code, where="post", label="TRIM")
    axis.plot(time_us, 20 * waves["v(cal_done)"] / vdd, label="CAL_DONE (20 = high)")
    axis.set_xlim(0, 700)
    axis.set_xlabel("time (us)")
    axis.set_ylabel("TRIM code")
    axis.set_title("Calibration, whole circuit at tt, no mismatch", fontsize=9)
    axis.legend(fontsize=8)
    fig.tight_layout()
    fig.savefig(Path(out) / "plot_calibration.png")


def plot_startup(plt, datasheet, out):
    fig, axis = figure(plt)
    for corner in ("tt", "slow", "fast"):
        waves = read_waves(Path(datasheet) / "blocks" / "spec" / "startup" / corner / "startup_waves.txt",
                           ["time", "i(vvcm)"])
        current = -waves["i(vvcm)"] * 1e9
        axis.plot(waves["time"] * 1e6, current, label=corner)
    axis.set_xlabel("time from the start of the supply ramp (us)")
    axis.set_ylabel("VCM current (nA)")
    axis.set_title("Reference start-up, 10 us supply ramp", fontsize=9)
    axis.legend(fontsize=8)
    fig.tight_layout()
    fig.savefig(Path(out) / "plot_startup.png")


def plot_delay(plt, datasheet, out):
    points = [(overdrive, read_figure(path, "delay_ns"))
              for overdrive, path in numbered(Path(datasheet) / "delay", "spec/delay/*/run.log",
                                              r"overdrive_([0-9.eE+-]+)")]
    if len(points) < 2:
        raise PlotError("fewer than two overdrives")
    fig, axis = figure(plt)
    axis.semilogx([point[0] * 1e3 for point in points], [point[1] for point in points], "o-")
    axis.set_xlabel("overdrive (mV)")
    axis.set_ylabel("clock to DOUT (ns)")
    axis.set_title("Delay against overdrive, slow corner, 20 fF", fontsize=9)
    fig.tight_layout()
    fig.savefig(Path(out) / "plot_delay.png")


def plot_threshold(plt, datasheet, out):
    """Threshold shift against THR at each corner, input referred with the corner's G."""
    fig, axis = figure(plt)
    codes = np.arange(-32, 32)
    rows = []
    for corner, gain in GAIN.items():
        levels = read_threshold(Path(datasheet) / "threshold" / "spec" / "dac_step" / corner / "run.log")
        shift = gain * (levels - levels[32])
        inl, dnl, mean = linearity(levels)
        rows.append((corner, gain * mean, inl, dnl))
        axis.plot(codes, shift, ".-", markersize=3, label=f"{corner}, INL {inl:.3f}, DNL {dnl:.3f} LSB")
    axis.set_xlabel("THR code")
    axis.set_ylabel("trip point shift (mV)")
    axis.set_title("Threshold transfer, bias and DAC, G of the trim bench", fontsize=9)
    axis.legend(fontsize=8)
    fig.tight_layout()
    fig.savefig(Path(out) / "plot_threshold.png")
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("signoff", help="folder of a sign-off run of the slicer configuration")
    parser.add_argument("datasheet", help="folder of the datasheet runs")
    parser.add_argument("out", help="folder for the PNG files")
    parser.add_argument("--threshold-only", action="store_true",
                        help="only the threshold transfer, from the datasheet runs")
    args = parser.parse_args(argv)

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    Path(args.out).mkdir(parents=True, exist_ok=True)
    try:
        for corner, step, inl, dnl in plot_threshold(plt, args.datasheet, args.out):
            print(f"plots: threshold at {corner}: step {step:.4f} mV, INL {inl:.4f} LSB, DNL {dnl:.4f} LSB")
        if args.threshold_only:
            return 0
        plot_trips(plt, args.datasheet, args.out)
        before, after = plot_offsets(plt, args.signoff, args.out)
        plot_calibration(plt, args.signoff, args.out)
        plot_startup(plt, args.datasheet, args.out)
        plot_delay(plt, args.datasheet, args.out)
    except PlotError as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    print(f"plots: written to {args.out}, {before} offsets before and {after} after trim")
    return 0


if __name__ == "__main__":
    sys.exit(main())
