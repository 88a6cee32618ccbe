#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# fit.py : fits balanced-method device parameters to the kit
# ------------------------------------------------------------------------------

import argparse
import json
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
LENGTHS = {"050": 0.5, "100": 1.0, "200": 2.0}
WIDTHS = {"S": 2.0, "W": 16.0}
IV_WIDTH = 4.0
SOURCE_LIFT = 0.2
VGS_WINDOW = (0.45, 0.85)
MISMATCH_VGS = (0.55, 0.85)
MISMATCH_VSG = (0.65, 0.95)
GAIN_DIFF = 0.01
GAIN_VDS = 0.09
SEED = 1

# ------------------------------------------------------------------------------
# Running ngspice at the typical corner
# ------------------------------------------------------------------------------


def header(mismatch):
    models = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/ngspice/models")
    if not (models / "cornerMOSlv.lib").is_file():
        raise SystemExit(f"fit.py: no IHP SG13G2 models under {models}")
    end = "_mismatch" if mismatch else ""
    return "\n".join([
        f".lib {models}/cornerMOSlv.lib mos_tt{end}",
        f".lib {models}/cornerRES.lib res_typ",
        f".lib {models}/cornerCAP.lib cap_typ",
        f".option seed={SEED}",
        ".temp 27",
        ".param vdd=1.2",
    ]) + "\n"


def spice_init(folder):
    osdi = sorted(Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/ngspice/osdi").glob("*.osdi"))
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    lines += [f"osdi {path}" for path in osdi]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def run_deck(name, folder, mismatch=False, params=""):
    """Runs sizing/NAME.sp in folder with the kit's models ahead of it."""
    body = (HERE / f"{name}.sp").read_text().split("\n", 1)[1]
    deck = folder / f"{name}.run.sp"
    deck.write_text(f"* {name} at tt\n{header(mismatch)}{params}{body}")
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True,
                          env=dict(os.environ, SPICE_USERINIT_DIR=str(folder)))
    log = done.stdout + done.stderr
    if done.returncode != 0 or re.search(r"(?m)^\s*(Error|error:)|simulation interrupted", log):
        raise SystemExit(f"fit.py: ngspice failed on {name}.sp:\n{log[-2000:]}")
    return log


def read_wrdata(path, columns):
    """The sweep and the given number of value columns of a wrdata file."""
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 2 * columns or len(data) < 3:
        raise ValueError(f"{path}: expected {columns} wrdata columns, found {data.shape[1] / 2}")
    return data[:, 0], data[:, 1::2]


def read_raw(path):
    """Names and values of an ascii ngspice raw file."""
    lines = Path(path).read_text().split("\n")
    counts = {line.split(":")[0]: int(line.split(":")[1]) for line in lines if line.startswith("No. ")}
    variables, points = counts["No. Variables"], counts["No. Points"]
    start = lines.index("Variables:") + 1
    names = [lines[start + k].split()[1] for k in range(variables)]
    values = [float(line.split()[-1]) for line in lines[lines.index("Values:") + 1:] if line.strip()]
    if len(values) != variables * points:
        raise ValueError(f"{path}: {len(values)} values for {variables} x {points}")
    return names, np.array(values).reshape(points, variables)


# ------------------------------------------------------------------------------
# Square-law parameters
# ------------------------------------------------------------------------------


def sqrt_line(gate, current, window):
    """Slope and zero crossing of sqrt(I) against gate voltage inside window."""
    inside = (gate >= window[0]) & (gate <= window[1])
    if inside.sum() < 5:
        raise ValueError("fewer than five points inside the fit window")
    slope, offset = np.polyfit(gate[inside], np.sqrt(np.abs(current[inside])), 1)
    if slope <= 0:
        raise ValueError("current does not rise with gate drive")
    return slope, -offset / slope


def square_law(gate, grounded, lifted, width, length):
    """Threshold, slope factor and KP from the grounded and lifted source sweeps."""
    slope, threshold = sqrt_line(gate, grounded, VGS_WINDOW)
    window = (VGS_WINDOW[0] + SOURCE_LIFT, VGS_WINDOW[1] + SOURCE_LIFT)
    _, crossing = sqrt_line(gate, lifted, window)
    slope_factor = (crossing - threshold) / SOURCE_LIFT
    if not 1.0 < slope_factor < 2.0:
        raise ValueError(f"slope factor {slope_factor:.3f} is outside 1 to 2")
    kp = 2 * slope_factor * slope ** 2 * length / width
    return {"vt0": threshold, "n": slope_factor, "kp": kp}


def fit_iv(kind, folder, vdd=1.2):
    run_deck(f"iv_{kind}", folder)
    gate, currents = read_wrdata(folder / f"iv_{kind}.txt", 6)
    if kind == "pmos":
        gate = vdd - gate
    fits = {}
    for column, (tag, length) in enumerate(LENGTHS.items()):
        fits[f"{length:g}"] = square_law(gate, currents[:, column], currents[:, column + 3], IV_WIDTH, length)
    return fits


# ------------------------------------------------------------------------------
# Mismatch coefficients
# ------------------------------------------------------------------------------


def device_spread(currents, drives):
    """Per-device threshold and current factor from two saturated points."""
    root = np.sqrt(np.abs(currents))
    slope = (root[1] - root[0]) / (drives[1] - drives[0])
    threshold = drives[0] - root[0] / slope
    return threshold, slope ** 2


def mismatch_coefficients(sizes):
    """AVT (mV um) and A_beta (% um) from per-size sigmas, with a 1/L term for beta.

    sizes holds (width, length, sigma_vt_mV, sigma_beta_pct) of single devices.
    """
    sizes = np.asarray(sizes, dtype=float)
    if sizes.ndim != 2 or sizes.shape[1] != 4 or len(sizes) < 2:
        raise ValueError("need at least two sizes of (W, L, sigma_vt, sigma_beta)")
    area = sizes[:, 0] * sizes[:, 1]
    avt = np.sqrt(np.mean(sizes[:, 2] ** 2 * area))
    columns = np.column_stack([1 / area, 1 / sizes[:, 1] ** 2])
    coefficient, *_ = np.linalg.lstsq(columns, sizes[:, 3] ** 2, rcond=None)
    coefficient = np.clip(coefficient, 0, None)
    return {"avt": float(avt), "abeta": float(np.sqrt(coefficient[0])), "bbeta": float(np.sqrt(coefficient[1]))}


def fit_mismatch(kind, folder):
    run_deck(f"mismatch_{kind}", folder, mismatch=True)
    names, values = read_raw(folder / f"mismatch_{kind}.raw")
    drives = MISMATCH_VGS if kind == "nmos" else MISMATCH_VSG
    rows, table = [], {}
    for size, width in WIDTHS.items():
        for tag, length in LENGTHS.items():
            columns = [k for k, name in enumerate(names) if name.startswith(f"i(v.x{size.lower()}{tag}.")]
            if len(columns) < 100:
                raise ValueError(f"mismatch_{kind}: only {len(columns)} devices of X{size}{tag}")
            threshold, beta = device_spread(values[:, columns], drives)
            sigma_vt = 1e3 * threshold.std(ddof=1)
            sigma_beta = 100 * (beta / beta.mean()).std(ddof=1)
            rows.append((width, length, sigma_vt, sigma_beta))
            table[f"{width:g}/{length:g}"] = {"devices": len(columns), "sigma_vt_mv": sigma_vt, "sigma_beta_pct": sigma_beta}
    return mismatch_coefficients(rows), table


# ------------------------------------------------------------------------------
# Reference-to-input gain of the quad
# ------------------------------------------------------------------------------


def quad_sizes(netlist):
    """W, L and ng of XM1 (input) and XM2 (reference) in the comparator netlist."""
    sizes = {}
    for line in Path(netlist).read_text().split("\n"):
        words = line.split("$")[0].split()
        if words and words[0].upper() in ("XM1", "XM2"):
            found = dict(word.lower().split("=") for word in words if "=" in word)
            sizes[words[0].upper()] = {key: found[key] for key in ("w", "l", "ng")}
    if set(sizes) != {"XM1", "XM2"}:
        raise ValueError(f"{netlist}: XM1 or XM2 not found")
    return sizes


def balance_point(vcinp, side, other):
    """CINP at which the two drain currents are equal."""
    difference = np.abs(side) - np.abs(other)
    crossings = np.nonzero(np.diff(np.sign(difference)))[0]
    if len(crossings) != 1:
        raise ValueError(f"expected one balance point, found {len(crossings)}")
    k = crossings[0]
    return vcinp[k] - difference[k] * (vcinp[k + 1] - vcinp[k]) / (difference[k + 1] - difference[k])


def fit_gain(folder, netlist=ROOT / "spice/horvik_comparator.spice"):
    sizes = quad_sizes(netlist)
    params = (f".param win={sizes['XM1']['w']} lin={sizes['XM1']['l']} ngin={sizes['XM1']['ng']}\n"
              f".param wref={sizes['XM2']['w']} lref={sizes['XM2']['l']} ngref={sizes['XM2']['ng']}\n"
              f".param vds={GAIN_VDS}\n")
    run_deck("gain", folder, params=params)
    trips = []
    for name in ("gain_up", "gain_down"):
        vcinp, currents = read_wrdata(folder / f"{name}.txt", 2)
        trips.append(balance_point(vcinp, currents[:, 0], currents[:, 1]))
    return {"g": (trips[0] - trips[1]) / (2 * GAIN_DIFF), "quad": sizes, "vds": GAIN_VDS}


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------


def main():
    parser = argparse.ArgumentParser(description="Fit the balanced-method parameters to the kit at tt.")
    parser.add_argument("--out", default=str(HERE / "fit.json"))
    args = parser.parse_args()

    result = {
        "generated": "by sizing/fit.py from the decks iv_nmos.sp, iv_pmos.sp, mismatch_nmos.sp, "
                     "mismatch_pmos.sp and gain.sp at tt (1.2 V, 27 C, seed 1); do not edit",
        "corner": {"process": "tt", "vdd": 1.2, "temp": 27, "seed": SEED},
        "units": {"vt0": "V", "n": "1", "kp": "A/V2", "avt": "mV um", "abeta": "% um", "bbeta": "% um"},
        "note": "sigma of one device: Vt = avt/sqrt(WL), beta = sqrt(abeta^2/(WL) + (bbeta/L)^2)",
    }
    with tempfile.TemporaryDirectory(prefix="horvik_fit_") as name:
        folder = Path(name)
        spice_init(folder)
        for kind in ("nmos", "pmos"):
            coefficients, table = fit_mismatch(kind, folder)
            result[kind] = {"lengths": fit_iv(kind, folder), **coefficients, "spread": table}
        result["gain"] = fit_gain(folder)

    Path(args.out).write_text(json.dumps(result, indent=2, sort_keys=False) + "\n")
    print(f"wrote {args.out}: G = {result['gain']['g']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
