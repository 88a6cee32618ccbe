#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# noise_check.py : decision noise from seeded transient noise sources
# ------------------------------------------------------------------------------

# Every device of a copy of the comparator gets a current source from drain to
# source, a seeded trrandom sequence times the envelope of that device's white
# density along the trajectory. The fraction of high decisions at inputs around
# the trip point is fitted with the erf, and its sigma is held beside the
# estimate of the decision-noise bench. The resistors stay silent, so kT/C is
# not part of either figure.

import argparse
import concurrent.futures
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "sizing"))
sys.path.insert(0, str(ROOT / "benches"))

import balanced as method  # noqa: E402
import balanced_mc  # noqa: E402
import decision_noise as estimate  # noqa: E402
import trajectory_noise as noise  # noqa: E402

NOISE_STEP = 100e-12
LEAD = 1.5e-9
DECISIONS = 200
LEVELS = (-2.0, -1.0, -0.5, 0.0, 0.5, 1.0, 2.0)
WORKERS = 2
FIRST_SEED = 101
SETTLE = 2e-9
TAIL = 0.5e-9
CONFIDENCE = 1.959964
ENVELOPE_UNIT = 1e-12   # A/sqrt(Hz) of one volt of envelope

# SB-side role whose density each device takes
DENSITY_OF = {"M1": "M1", "M4": "M1", "M2": "M2", "M3": "M2", "M5": "M5", "M6": "M5",
              "M7": "M7", "M8": "M7", "M9": "M9", "M12": "M9", "M10": "M10", "M11": "M10"}


class FitError(Exception):
    pass


# ------------------------------------------------------------------------------
# Noise sources
# ------------------------------------------------------------------------------


def unit_sigma(step):
    """Standard deviation of a piecewise-constant sequence of one-sided density 1 per Hz.

    A Gaussian sequence held for step with standard deviation s has, well below
    1 / step, the two-sided density s^2 step, so the one-sided density is
    2 s^2 step and a unit density needs s = 1 / sqrt(2 step).
    """
    if not step > 0:
        raise ValueError("the noise step must be positive")
    return 1 / math.sqrt(2 * step)


def envelope_points(times, density, begin, end, step):
    """PWL points of sqrt(density) in units of ENVELOPE_UNIT, zero outside begin to end.

    The points sit half a step off the sequence's own steps, because a PWL
    corner a rounding error away from a step left a timestep too small.
    """
    grid = begin + step * (0.5 + np.arange(int(math.floor((end - begin) / step))))
    values = np.sqrt(np.interp(grid, times, density)) / ENVELOPE_UNIT
    if len(grid) < 2:
        raise ValueError("the noise window holds fewer than two steps")
    return [(0.0, 0.0), (begin - step / 2, 0.0)] + list(zip(grid, values)) + [(grid[-1] + step / 2, 0.0)]


def noisy_comparator(subcircuit, roles, devices, noise_data, begin, end, step=NOISE_STEP):
    """The comparator subcircuit with a seeded noise current beside every device."""
    chosen = {}
    for name in sorted(roles):
        role = roles[name]
        if role != "dummy" and role not in chosen:
            chosen[role] = name
    missing = [role for role in DENSITY_OF if role not in chosen]
    if missing:
        raise balanced_mc.NetlistError("no instance for " + ", ".join(missing))
    times = np.asarray(noise_data["time"], dtype=float)
    sigma = unit_sigma(step)
    lines = ["* seeded noise beside every device, for the transient check only"]
    for role in sorted(chosen, key=lambda role: int(role[1:])):
        drain, _, source = devices[chosen[role]][1]
        density = np.asarray(noise_data[f"{DENSITY_OF[role].lower()}_sid"], dtype=float)
        points = envelope_points(times, density, begin, end, step)
        tag = role.lower()
        lines.append(f"VNR{tag} nrnd{tag} 0 dc 0 trrandom(2 {step:.6g} {begin:.9g} {sigma:.9g} 0)")
        lines.append(f"VNE{tag} nenv{tag} 0 pwl(")
        lines += [f"+ {time:.9g} {value:.6g}" for time, value in points]
        lines.append("+ )")
        lines.append(f"BN{tag} {drain} {source} I = {ENVELOPE_UNIT:g} * v(nenv{tag}) * v(nrnd{tag})")
    ending = f".ends {balanced_mc.COMPARATOR}"
    if not subcircuit.rstrip().endswith(ending):
        raise balanced_mc.NetlistError("the comparator subcircuit does not end where expected")
    return subcircuit.rstrip()[:-len(ending)] + "\n".join(lines) + "\n" + ending


def held_estimate(result, densities, begin, end, step=NOISE_STEP):
    """Input-referred sigma of the held sequences as simulated, from the estimate's weights.

    Each held value n_k scales the envelope over its own step, so its weight
    is the integral of envelope times weight over that step, and the variance
    is the sum of those integrals squared over 2 step.
    """
    grid, weights = result["grid"], result["weights"]
    index = np.floor((grid - begin) / step).astype(int)
    inside = (grid >= begin) & (grid < end)
    spacing = grid[1] - grid[0]
    total = 0.0
    for role in method.KIT_ROLES:
        weight = weights @ noise.channel_vector(role)
        envelope = np.sqrt(np.interp(grid, np.asarray(densities["time"], dtype=float), densities[f"{role.lower()}_sid"]))
        sums = np.bincount(index[inside], weights=(envelope * weight)[inside] * spacing)
        total += 2 * float(np.sum(sums ** 2)) * unit_sigma(step) ** 2
    return math.sqrt(total) / abs(result["reference_gain"])


# ------------------------------------------------------------------------------
# Decisions and the S-curve
# ------------------------------------------------------------------------------

DECIDE = """\
.control
save v(sb) v(rb)
alter vinp dc = {plus:.9e}
alter vinn dc = {minus:.9e}
let k = 0
let sb_end = 0
let rb_end = 0
let t_end = 0
while k < {count}
  tran 0.05n {stop:.4g}
  let last = length(time) - 1
  let sb_end = v(sb)[last]
  let rb_end = v(rb)[last]
  let t_end = time[last]
  echo "decision = $&k $&sb_end $&rb_end $&t_end"
  destroy all
  let k = k + 1
end
.endc
"""

DECISION = re.compile(r"^decision = (\S+) (\S+) (\S+) (\S+)\s*$", re.M)


def read_decisions(text, count, vdd, stop):
    """Number of high decisions (SB below RB) among the echoed ones of one level."""
    found = DECISION.findall(text)
    if len(found) != count:
        raise balanced_mc.SimulationError(f"{len(found)} of {count} decisions were printed")
    highs = 0
    for index, fields in enumerate(found):
        try:
            step, sb, rb, end = (float(value) for value in fields)
        except ValueError as error:
            raise balanced_mc.SimulationError(f"garbled decision {index}: {' '.join(fields)}") from error
        if not all(math.isfinite(value) for value in (step, sb, rb, end)) or int(step) != index:
            raise balanced_mc.SimulationError(f"decision {index} printed as {' '.join(fields)}")
        if end < 0.999 * stop:
            raise balanced_mc.SimulationError(f"decision {index} stopped at {end:.4g} s")
        if abs(sb - rb) < 0.5 * vdd:
            raise balanced_mc.SimulationError(f"decision {index} undecided, SB {sb:.3f} V, RB {rb:.3f} V")
        highs += sb < rb
    return highs


def normal_cdf(values):
    return 0.5 * np.array([math.erfc(-value / math.sqrt(2)) for value in np.atleast_1d(values)])


def fit_s_curve(inputs, trials, highs, iterations=100):
    """Trip point and sigma of P(high) = Phi((v - trip) / sigma) by maximum likelihood.

    Fisher scoring on the probit line a + b v, with the interval of sigma from
    that of b. Returns {"trip", "sigma", "low", "high"} in the unit of inputs.
    """
    inputs, trials, highs = (np.asarray(values, dtype=float) for values in (inputs, trials, highs))
    if not (inputs.shape == trials.shape == highs.shape) or len(inputs) < 2:
        raise FitError("the fit needs two or more input levels with trials and highs")
    if not (np.all(np.isfinite(inputs)) and np.all(trials > 0) and np.all((highs >= 0) & (highs <= trials))):
        raise FitError("every level needs trials and a count of highs between none and all")
    if len(set(inputs.tolist())) < 2:
        raise FitError("the input levels must differ")
    if highs.sum() == 0 or highs.sum() == trials.sum():
        raise FitError("every decision went the same way")
    centre, scale = float(np.mean(inputs)), float(np.std(inputs))
    design = np.column_stack([np.ones(len(inputs)), (inputs - centre) / scale])
    share = highs / trials

    def likelihood(coefficients):
        probability = np.clip(normal_cdf(design @ coefficients), 1e-300, 1 - 1e-16)
        return float(np.sum(highs * np.log(probability) + (trials - highs) * np.log1p(-probability)))

    # Fisher scoring, halving a step that lowers the likelihood
    coefficients = np.array([0.0, 1.0])
    for _ in range(iterations):
        line = design @ coefficients
        probability = np.clip(normal_cdf(line), 1e-12, 1 - 1e-12)
        density = np.exp(-line ** 2 / 2) / math.sqrt(2 * math.pi)
        information = design.T @ ((trials * density ** 2 / (probability * (1 - probability)))[:, None] * design)
        score = design.T @ (trials * density * (share - probability) / (probability * (1 - probability)))
        try:
            change = np.linalg.solve(information, score)
        except np.linalg.LinAlgError as error:
            raise FitError("the fit has no unique solution") from error
        before = likelihood(coefficients)
        for _ in range(40):
            if likelihood(coefficients + change) >= before - 1e-12:
                break
            change = change / 2
        coefficients = coefficients + change
        if not np.all(np.isfinite(coefficients)) or abs(coefficients[1]) > 1e4:
            raise FitError("the fit does not converge; the decisions split without a transition")
        if np.max(np.abs(change)) < 1e-10:
            break
    else:
        raise FitError("the fit does not converge")
    offset, slope = coefficients
    if slope <= 0:
        raise FitError("the share of high decisions falls with the input")
    error = math.sqrt(np.linalg.inv(information)[1, 1])
    upper = slope - CONFIDENCE * error
    return {"trip": centre - offset / slope * scale, "sigma": scale / slope,
            "low": scale / (slope + CONFIDENCE * error), "high": scale / upper if upper > 0 else math.inf}


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------


def main():
    parser = argparse.ArgumentParser(description="Decision noise from seeded transient noise sources.")
    parser.add_argument("--decisions", type=int, default=DECISIONS, help="decisions at each input level")
    parser.add_argument("--levels", type=float, nargs="+", default=list(LEVELS),
                        help="input levels in sigmas of the estimate about the trip point")
    parser.add_argument("--schematic", default=str(ROOT / "spice/horvik_comparator.spice"))
    args = parser.parse_args()

    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    process = os.environ["SIGNOFF_PROCESS"]
    try:
        bench = estimate.NoiseBench(folder, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                                    process, vdd)
        design = method.read_netlist(args.schematic)
        balanced_mc.check_sizes(balanced_mc.finger_sizes(bench.devices, bench.roles), design)

        # estimate on the trajectory at the trip point
        nominal = bench.trip("nominal", (), 1, 0.0)
        trajectory, devices, densities = bench.noise_trajectory(nominal)
        caps = method.wire_caps(bench.text)
        full = noise.decision_noise(trajectory, devices, densities, vdd, caps=caps)
        begin = method.window(trajectory, vdd, method.KIT_START)[0] - LEAD
        split = np.nonzero(np.abs(np.asarray(trajectory["sb"]) - np.asarray(trajectory["rb"])) >= 0.9 * vdd)[0]
        if len(split) == 0:
            raise balanced_mc.SimulationError("the trajectory never splits by 0.9 VDD")
        stop = min(float(trajectory["time"][split[0]]) + SETTLE, float(trajectory["time"][-1]))
        finish = min(full["end"] + TAIL, stop)
        matched = held_estimate(full, densities, begin, finish)

        # noisy copy of the comparator, one level a run, two runs at a time
        text = bench.text
        start = text.index(f".subckt {balanced_mc.COMPARATOR}")
        end = text.index(f".ends {balanced_mc.COMPARATOR}") + len(f".ends {balanced_mc.COMPARATOR}")
        copy = noisy_comparator(text[start:end], bench.roles, bench.devices, densities, begin, finish)
        netlist = folder / "noisy_cells.spice"
        netlist.write_text(balanced_mc.hold_others(balanced_mc.with_comparator(text, copy), set()))
        inputs = [nominal + level * matched for level in args.levels]

        def decide(index):
            header = folder / f"level{index}_header.spice"
            header.write_text(balanced_mc.mismatch_header(bench.header, process, FIRST_SEED + index))
            control = DECIDE.format(plus=balanced_mc.VCM + inputs[index] / 2, minus=balanced_mc.VCM - inputs[index] / 2,
                                    count=args.decisions, stop=stop)
            output = bench._run(f"level{index}", balanced_mc.deck(f"noisy decisions, level {index}", header.name,
                                                                  netlist.name, control))
            return read_decisions(output, args.decisions, vdd, stop)

        with concurrent.futures.ThreadPoolExecutor(max_workers=WORKERS) as pool:
            highs = list(pool.map(decide, range(len(inputs))))
        fitted = fit_s_curve(inputs, [args.decisions] * len(inputs), highs)
    except (balanced_mc.SimulationError, balanced_mc.NetlistError, FitError, ValueError, KeyError, OSError) as error:
        print(f"noise_check: {error}", file=sys.stderr)
        print("sigma_check_mv = failed")
        return 1

    print(f"sigma_check_mv = {1e3 * fitted['sigma']:.4f}")
    print(f"sigma_check_low_mv = {1e3 * fitted['low']:.4f}")
    print(f"sigma_check_high_mv = {1e3 * fitted['high']:.4f}")
    print(f"estimate_mv = {1e3 * matched:.4f}")
    print(f"estimate_white_mv = {1e3 * full['comparator']:.4f}")
    print(f"trip_shift_mv = {1e3 * (fitted['trip'] - nominal):.4f}")
    print(f"nominal_trip_mv = {1e3 * nominal:.4f}")
    print(f"decisions = {args.decisions * len(inputs)}")
    for value, count in zip(inputs, highs):
        print(f"input {1e3 * (value - nominal):+.4f} mV from the trip point: {count} of {args.decisions} high",
              file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
