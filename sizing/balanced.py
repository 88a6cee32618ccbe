#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# balanced.py : balanced-method offset of the Lewis-Gray comparator
# ------------------------------------------------------------------------------

import argparse
import json
import math
import re
import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
DEVICES = [f"M{k}" for k in range(1, 13)]
PAIRS = [("M1", "M4"), ("M2", "M3"), ("M5", "M6"), ("M7", "M8"), ("M10", "M11")]
PMOS = {"M9", "M10", "M11", "M12"}
COX = 15.4e-3           # F/m2, 2.24 nm oxide
JUNCTION = 1.0e-9       # F/m of drain width, estimate
BISECTIONS = 80

# ------------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------------


def load_fit(path):
    """Device parameters from fit.json. A missing key raises KeyError."""
    fit = json.loads(Path(path).read_text())
    for kind in ("nmos", "pmos"):
        for key in ("avt", "abeta", "bbeta", "lengths"):
            if key not in fit[kind]:
                raise KeyError(f"{path}: {kind}.{key} missing")
        for length, values in fit[kind]["lengths"].items():
            for key in ("vt0", "n", "kp"):
                if not math.isfinite(float(values[key])):
                    raise ValueError(f"{path}: {kind} L={length} {key} is not a number")
    return fit


def read_netlist(path):
    """W and L in um of XM1 to XM12 of the comparator subcircuit."""
    design = {}
    for line in Path(path).read_text().split("\n"):
        words = line.split("$")[0].split()
        if words and re.fullmatch(r"XM\d+", words[0], re.I):
            found = dict(word.lower().split("=") for word in words if "=" in word)
            design[words[0][1:].upper()] = {"w": to_um(found["w"]), "l": to_um(found["l"])}
    check_design(design)
    return design


def to_um(text):
    match = re.fullmatch(r"([0-9.eE+-]+)(u?)", text)
    if not match:
        raise ValueError(f"size {text} is not in um")
    return float(match[1]) if match[2] else float(match[1]) * 1e6


def check_design(design):
    missing = [name for name in DEVICES if name not in design]
    if missing:
        raise KeyError(f"devices missing from the design: {', '.join(missing)}")
    for name in DEVICES:
        if not (design[name]["w"] > 0 and design[name]["l"] > 0):
            raise ValueError(f"{name}: W and L must be positive")


def device_parameters(fit, name, length):
    """vt0, n and kp at a length, interpolated in log L between fitted lengths."""
    table = fit["pmos" if name in PMOS else "nmos"]["lengths"]
    lengths = sorted(float(key) for key in table)
    if not lengths[0] - 1e-9 <= length <= lengths[-1] + 1e-9:
        raise ValueError(f"{name}: L = {length} um is outside the fitted {lengths[0]} to {lengths[-1]} um")
    values = {}
    for key in ("vt0", "n", "kp"):
        points = [float(table[f"{value:g}"][key]) for value in lengths]
        values[key] = float(np.interp(np.log(length), np.log(lengths), points))
    return values


# ------------------------------------------------------------------------------
# Square-law device, referred to its bulk
# ------------------------------------------------------------------------------


class Device:
    def __init__(self, fit, name, size):
        self.name = name
        self.pmos = name in PMOS
        self.width, self.length = size["w"], size["l"]
        self.area = self.width * self.length
        parameters = device_parameters(fit, name, self.length)
        self.vt0, self.n = parameters["vt0"], parameters["n"]
        self.k = parameters["kp"] * self.width / self.length
        kind = fit["pmos" if self.pmos else "nmos"]
        self.sigma_vt = 1e-3 * kind["avt"] / math.sqrt(self.area)
        self.sigma_beta = 1e-2 * math.hypot(kind["abeta"] / math.sqrt(self.area), kind["bbeta"] / self.length)

    def _drive(self, gate, terminal, vdd):
        if self.pmos:
            return max((vdd - gate) - self.vt0 - self.n * (vdd - terminal), 0.0)
        return max(gate - self.vt0 - self.n * terminal, 0.0)

    def current(self, gate, source, drain, vdd):
        """Drain current, from source to drain for PMOS and drain to source for NMOS."""
        forward, reverse = self._drive(gate, source, vdd), self._drive(gate, drain, vdd)
        return self.k / (2 * self.n) * (forward ** 2 - reverse ** 2)

    def gm(self, gate, source, drain, vdd):
        """Derivative of the current magnitude with the gate drive, at fixed terminals."""
        return self.k / self.n * (self._drive(gate, source, vdd) - self._drive(gate, drain, vdd))


def build(fit, design):
    check_design(design)
    return {name: Device(fit, name, design[name]) for name in DEVICES}


# ------------------------------------------------------------------------------
# Balanced state at CLKI = VDD
# ------------------------------------------------------------------------------


def bisect(function, low, high):
    """Root of an increasing function on [low, high], clamped to the ends."""
    if function(low) >= 0:
        return low
    if function(high) <= 0:
        return high
    for _ in range(BISECTIONS):
        middle = 0.5 * (low + high)
        if function(middle) > 0:
            high = middle
        else:
            low = middle
    return 0.5 * (low + high)


def balanced_state(devices, vdd, vin, vref):
    """Output, M5 drain and M5 source voltages and the branch current of the SB side.

    vin is the input common mode and vref the reference on the SB side (REFN).
    """
    m1, m2, m5, m7, m10 = (devices[name] for name in ("M1", "M2", "M5", "M7", "M10"))

    def inner(vout):
        load = m10.current(vout, vdd, vout, vdd)
        vs = bisect(lambda x: m1.current(vin, 0, x, vdd) + m2.current(vref, 0, x, vdd) - load, 0.0, vout)
        vd = bisect(lambda x: load - m7.current(vdd, x, vout, vdd), vs, vout)
        return load, vs, vd

    def residual(vout):
        load, vs, vd = inner(vout)
        return m5.current(vout, vs, vd, vdd) - load

    vout = bisect(residual, 0.0, vdd)
    current, vs, vd = inner(vout)
    state = {"vdd": vdd, "vin": vin, "vref": vref, "vout": vout, "vd": vd, "vs": vs, "current": current}
    branch = {
        "M10": m10.current(vout, vdd, vout, vdd),
        "M7": m7.current(vdd, vd, vout, vdd),
        "M5": m5.current(vout, vs, vd, vdd),
        "M1+M2": m1.current(vin, 0, vs, vdd) + m2.current(vref, 0, vs, vdd),
    }
    spread = max(branch.values()) - min(branch.values())
    if current <= 0 or spread > 1e-6 * current:
        raise ValueError(f"no balanced state: branch currents {branch}")
    return state


# ------------------------------------------------------------------------------
# Offset of every pair
# ------------------------------------------------------------------------------


def terminals(state):
    """Gate, source and drain of each SB-side device in the balanced state."""
    vdd, vout, vd, vs = state["vdd"], state["vout"], state["vd"], state["vs"]
    return {
        "M1": (state["vin"], 0.0, vs),
        "M2": (state["vref"], 0.0, vs),
        "M5": (vout, vs, vd),
        "M7": (vdd, vd, vout),
        "M10": (vout, vdd, vout),
    }


def pair_sigmas(devices, state):
    """Input-referred sigma in V of each pair, with its threshold and current-factor parts.

    A mismatch in a pair unbalances the branch currents by (gm dVt, I dbeta/beta) at the
    balanced node voltages, and the input restores them through the gm of M1.
    """
    vdd = state["vdd"]
    nodes = terminals(state)
    gain = devices["M1"].gm(*nodes["M1"], vdd)
    if gain <= 0:
        raise ValueError("the input device carries no transconductance in the balanced state")
    result = {}
    for first, second in PAIRS:
        device = devices[first]
        gm = device.gm(*nodes[first], vdd)
        current = abs(device.current(*nodes[first], vdd))
        threshold = gm * math.sqrt(2) * device.sigma_vt / gain
        beta = current * math.sqrt(2) * device.sigma_beta / gain
        result[f"{first}/{second}"] = {"threshold": threshold, "beta": beta, "sigma": math.hypot(threshold, beta)}
    return result


def total_offset(contributions):
    """Root-sum-square total and the worst pair of {pair: sigma}."""
    if not contributions:
        raise ValueError("no pair contributions")
    values = {name: float(value) for name, value in dict(contributions).items()}
    if any(not math.isfinite(value) or value < 0 for value in values.values()):
        raise ValueError("every contribution must be a finite non-negative number")
    worst = max(sorted(values), key=lambda name: values[name])
    return math.sqrt(math.fsum(value ** 2 for value in values.values())), worst


# ------------------------------------------------------------------------------
# Output load, energy and regeneration
# ------------------------------------------------------------------------------


def output_load(design, latch_gate_um2=2.6, wire=10e-15):
    """Capacitance of SB: gates of M6 and M11, latch input, drains of M7, M9, M10, wire."""
    gates = design["M6"]["w"] * design["M6"]["l"] + design["M11"]["w"] * design["M11"]["l"] + latch_gate_um2
    drains = design["M7"]["w"] + design["M9"]["w"] + design["M10"]["w"]
    return COX * gates * 1e-12 + JUNCTION * drains * 1e-6 + wire


def dynamics(devices, design, state):
    """Output load, regeneration time constant at the balanced state and energy per decision."""
    nodes = terminals(state)
    vdd = state["vdd"]
    load = output_load(design)
    gm = devices["M5"].gm(*nodes["M5"], vdd) + devices["M10"].gm(*nodes["M10"], vdd)
    inner = COX * 1e-12 * (design["M5"]["w"] * design["M5"]["l"] / 2 + design["M7"]["w"] * design["M7"]["l"] / 2)
    energy = vdd ** 2 * (1.5 * 2 * load + 2 * inner)
    return {"load": load, "tau": load / gm, "energy": energy}


# ------------------------------------------------------------------------------
# Evaluation and constant-area sizing
# ------------------------------------------------------------------------------


def evaluate(fit, design, vdd=1.2, vin=0.6, vref=0.582):
    devices = build(fit, design)
    state = balanced_state(devices, vdd, vin, vref)
    pairs = pair_sigmas(devices, state)
    total, worst = total_offset({name: pair["sigma"] for name, pair in pairs.items()})
    return {"state": state, "pairs": pairs, "total": total, "worst": worst, **dynamics(devices, design, state)}


GROUPS = {"quad": ("M1", "M2", "M3", "M4"), "M5/M6": ("M5", "M6"), "M7/M8": ("M7", "M8"), "M10/M11": ("M10", "M11")}


def group_area(design, group):
    return sum(design[name]["w"] * design[name]["l"] for name in GROUPS[group])


def with_area(design, group, area):
    """A copy of design with the group's widths scaled to the given area at fixed lengths."""
    scale = area / group_area(design, group)
    changed = {name: dict(size) for name, size in design.items()}
    for name in GROUPS[group]:
        changed[name]["w"] = design[name]["w"] * scale
    return changed


def optimise(fit, design, tau_max=None, min_width=0.5, rounds=200, **bias):
    """Moves gate area between groups at constant total area to lower the total sigma.

    A move is kept only if it lowers the total and keeps the regeneration time constant
    under tau_max. The step halves when no move helps.
    """
    total_area = sum(group_area(design, group) for group in GROUPS)
    best = evaluate(fit, design, **bias)
    tau_max = tau_max or best["tau"]
    step = 0.1 * total_area
    for _ in range(rounds):
        if step < 1e-3 * total_area:
            break
        candidate = None
        for giver in GROUPS:
            for taker in GROUPS:
                if giver == taker:
                    continue
                given = group_area(design, giver) - step
                narrowest = min(design[name]["w"] for name in GROUPS[giver]) * given / group_area(design, giver)
                if narrowest < min_width:
                    continue
                trial = with_area(with_area(design, giver, given), taker, group_area(design, taker) + step)
                try:
                    result = evaluate(fit, trial, **bias)
                except ValueError:
                    continue
                if result["tau"] <= tau_max and result["total"] < (candidate or best)["total"]:
                    candidate, chosen = result, trial
        if candidate is None:
            step /= 2
        else:
            best, design = candidate, chosen
    return design, best


# ------------------------------------------------------------------------------
# Pair table
# ------------------------------------------------------------------------------


def pair_table(design, result, source):
    lines = [
        "# Balanced-method pair table",
        "",
        f"Generated by sizing/balanced.py from {source} and sizing/fit.json; do not edit.",
        "",
        "The balanced state at CLKI = VDD (tt, 1.2 V, 27 C, inputs at 0.6 V, references at 0.582 V) is listed first.",
        "",
        "| Node                 | Value      |",
        "|----------------------|------------|",
        f"| SB, RB               | {result['state']['vout']:6.3f} V   |",
        f"| M5, M6 drain         | {result['state']['vd']:6.3f} V   |",
        f"| M5, M6 source        | {1e3 * result['state']['vs']:6.1f} mV  |",
        f"| branch current       | {1e6 * result['state']['current']:6.1f} uA  |",
        f"| output load          | {1e15 * result['load']:6.0f} fF  |",
        f"| regeneration tau     | {1e9 * result['tau']:6.2f} ns  |",
        f"| energy estimate      | {1e12 * result['energy']:6.2f} pJ  |",
        "",
        "Every pair contributes to the input-referred offset sigma as follows.",
        "",
        "| Pair      | W/L (um)     | Vt part (mV) | beta part (mV) | Sigma (mV) | Share of total |",
        "|-----------|--------------|--------------|----------------|------------|----------------|",
    ]
    for name, pair in result["pairs"].items():
        first = name.split("/")[0]
        size = f"{design[first]['w']:g}/{design[first]['l']:g}"
        share = pair["sigma"] ** 2 / result["total"] ** 2
        lines.append(f"| {name:<9} | {size:<12} | {1e3 * pair['threshold']:12.2f} | {1e3 * pair['beta']:14.2f} "
                     f"| {1e3 * pair['sigma']:10.2f} | {100 * share:13.1f}% |")
    lines += ["", f"The total is {1e3 * result['total']:.2f} mV, and the largest pair is {result['worst']}. "
              "Shares are of the total variance.", ""]
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description="Balanced-method offset of the comparator.")
    parser.add_argument("--fit", default=str(HERE / "fit.json"))
    parser.add_argument("--netlist", default=str(ROOT / "spice/horvik_comparator.spice"))
    parser.add_argument("--table", help="write the pair table here")
    parser.add_argument("--optimise", action="store_true", help="print sizes at constant total area")
    parser.add_argument("--tau-max", type=float, help="regeneration time constant limit in s")
    args = parser.parse_args()

    fit = load_fit(args.fit)
    design = read_netlist(args.netlist)
    result = evaluate(fit, design)
    for name, pair in result["pairs"].items():
        print(f"{name:<9} {1e3 * pair['sigma']:6.2f} mV")
    print(f"total     {1e3 * result['total']:6.2f} mV, worst {result['worst']}, tau {1e9 * result['tau']:.2f} ns")
    if args.table:
        source = Path(args.netlist).resolve().relative_to(ROOT) if ROOT in Path(args.netlist).resolve().parents else args.netlist
        Path(args.table).write_text(pair_table(design, result, source))
    if args.optimise:
        sized, best = optimise(fit, design, tau_max=args.tau_max)
        for name in DEVICES:
            print(f"{name:<4} W = {sized[name]['w']:7.2f} um  L = {sized[name]['l']:g} um")
        print(f"optimised total {1e3 * best['total']:.2f} mV, tau {1e9 * best['tau']:.2f} ns")
    return 0


if __name__ == "__main__":
    sys.exit(main())
