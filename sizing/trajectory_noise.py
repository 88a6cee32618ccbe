#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# trajectory_noise.py : input-referred noise of one comparator decision
# ------------------------------------------------------------------------------

import math
import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))

import balanced as method  # noqa: E402

BOLTZMANN = 1.380649e-23
NOISE_QUANTITIES = ("sid", "sfl")
NOISE_COLUMNS = tuple(f"{role.lower()}_{quantity}" for role in method.KIT_ROLES for quantity in NOISE_QUANTITIES)

# Noise injected while the outputs precharge leaves its own spread on the state
# at the clock edge, which the decision then amplifies, so the integral starts at
# the trajectory's first point, not where the offset window starts.
FROM_PRECHARGE = -math.inf
FLICKER_BAND = (1.0, 50e6)

# R-side twin of every SB-side role
TWINS = {"M1": "M4", "M2": "M3", "M5": "M6", "M7": "M8", "M9": "M12", "M10": "M11"}

# ------------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------------


def read_noise(path):
    """White and flicker densities of a wrdata file whose columns follow NOISE_COLUMNS."""
    noise = method.read_columns(path, NOISE_COLUMNS)
    check_noise(noise)
    return noise


def check_noise(noise):
    missing = [name for name in ("time",) + NOISE_COLUMNS if name not in noise]
    if missing:
        raise KeyError("noise data lack " + ", ".join(missing[:4]) + (" and more" if len(missing) > 4 else ""))
    for name in NOISE_COLUMNS:
        values = np.asarray(noise[name], dtype=float)
        if len(values) != len(noise["time"]) or not np.all(np.isfinite(values)):
            raise ValueError(f"noise data {name} differ in length or hold values that are not numbers")
        if np.any(values < 0):
            raise ValueError(f"noise data {name}: negative density")


# ------------------------------------------------------------------------------
# Weights along the trajectory
# ------------------------------------------------------------------------------


def trajectory_weights(trajectory, devices, vdd, caps=(), start=method.KIT_START, split=method.SPLIT,
                       step=method.STEP, wire=10e-15, latch_gate_um2=2.6):
    """Adjoint weights and the input's own weight on the trajectory's own sizes.

    The grid, linearisation and input integral are those of kit_offsets, so
    a weight times a current gives its share of the output difference at the
    split, and reference_gain is the output difference per volt of input.
    """
    method.check_trajectory(trajectory)
    method.check_devices(devices)
    begin, end = method.window(trajectory, vdd, start, split)
    grid = np.arange(begin, end, step)
    time = np.asarray(trajectory["time"], dtype=float)

    def mean(first, second):
        return np.interp(grid, time, (np.asarray(trajectory[first]) + np.asarray(trajectory[second])) / 2)

    nets = {"x": mean("xs", "xr"), "d": mean("ds", "dr"), "o": mean("sb", "rb"),
            "clki": np.interp(grid, time, trajectory["clki"]), "cinp": mean("cinp", "cinn"),
            "refn": mean("refn", "refp"), "ground": np.zeros(len(grid)), "vdd": np.full(len(grid), vdd)}
    nets["other"] = nets["o"]
    sampled = {name: np.interp(grid, np.asarray(devices["time"], dtype=float), devices[name])
               for name in method.KIT_COLUMNS}
    extra = method.wire_matrix(caps)
    extra[2, 2] += method.COX * latch_gate_um2 * 1e-12 + wire

    jacobians, capacitances, perturbations = [], [], []
    for k in range(len(grid)):
        jacobian, capacitance, injected = method.kit_linearise({name: sampled[name][k] for name in method.KIT_COLUMNS},
                                                               {name: nets[name][k] for name in nets}, {}, extra)
        jacobians.append(jacobian)
        capacitances.append(capacitance)
        perturbations.append(injected)
    weights = method.regeneration_weights(jacobians, np.array(capacitances), step)

    def integral(current, stored):
        currents = np.array([current(k) for k in range(len(grid))])
        if stored is not None:
            charges = np.array([stored(k) for k in range(len(grid))])
            currents = currents - np.gradient(charges, grid, axis=0)
        return trapezoid(np.einsum("ij,ij->i", weights, currents), step)

    reference_gain = integral(lambda k: perturbations[k]["input"][0], lambda k: perturbations[k]["input"][1])
    if not (math.isfinite(reference_gain) and reference_gain):
        raise ValueError("the input has no weight on the output along the trajectory")
    m1_gain = abs(integral(lambda k: perturbations[k]["M1"][0], lambda k: perturbations[k]["M1"][1]) / reference_gain)
    return {"grid": grid, "weights": weights, "reference_gain": reference_gain, "m1_gain": m1_gain,
            "start": begin, "end": end, "step": step}


def trapezoid(values, step):
    values = np.asarray(values, dtype=float)
    if len(values) < 2:
        raise ValueError("an integral needs two or more points")
    return float(np.sum((values[1:] + values[:-1]) / 2) * step)


def channel_vector(role):
    """Injection into (X, D, O) of a unit current through the role's channel.

    The current leaves one channel end and enters the other. Its sign does
    not matter to a noise variance, so the physical frame is not needed.
    """
    _, first, second = method.ROLE_NETS[role]
    vector = np.zeros(3)
    for net, direction in ((first, -1.0), (second, 1.0)):
        if net in method.HALF:
            row, sign = method.HALF[net]
            vector[row] += sign * direction
    return vector


# ------------------------------------------------------------------------------
# Integrals
# ------------------------------------------------------------------------------


def white_variance(weight, density, step):
    """Output variance of a white current with a one-sided density through a weight.

    A white current of one-sided density S (A2/Hz) has the autocorrelation
    S/2 delta(t), so the variance is the integral of S/2 w^2 over time: a
    constant weight gives w^2 S T / 2.
    """
    weight, density = np.asarray(weight, dtype=float), np.asarray(density, dtype=float)
    if weight.shape != density.shape:
        raise ValueError("weight and density differ in length")
    if not (np.all(np.isfinite(weight)) and np.all(np.isfinite(density))):
        raise ValueError("weight or density holds values that are not numbers")
    if np.any(density < 0):
        raise ValueError("negative noise density")
    if not step > 0:
        raise ValueError("the time step must be positive")
    return trapezoid(density / 2 * weight ** 2, step)


def flicker_amplitude(weight, density_1hz, step):
    """Output per unit of a 1/f process whose density at 1 Hz is density_1hz.

    Over one decision the flicker current is quasi-static, so each device's
    current adds coherently, with its amplitude following the bias.
    """
    weight, density_1hz = np.asarray(weight, dtype=float), np.asarray(density_1hz, dtype=float)
    if weight.shape != density_1hz.shape or np.any(density_1hz < 0):
        raise ValueError("flicker density differs in length from the weight or is negative")
    return trapezoid(weight * np.sqrt(density_1hz), step)


def decision_noise(trajectory, devices, noise, vdd, caps=(), band=FLICKER_BAND, start=FROM_PRECHARGE, **options):
    """Input-referred white noise of each pair and its flicker part over a band.

    Every SB-side role has an R-side twin with the same density and the
    opposite weight, so each pair counts its SB-side variance twice. band is
    (low, high) in Hz for the flicker part.
    """
    check_noise(noise)
    found = trajectory_weights(trajectory, devices, vdd, caps, start=start, **options)
    grid, weights, gain = found["grid"], found["weights"], found["reference_gain"]
    low, high = band
    if not (0 < low < high):
        raise ValueError("the flicker band must rise from a positive frequency")
    times = np.asarray(noise["time"], dtype=float)
    pairs, flicker = {}, {}
    for role in method.KIT_ROLES:
        weight = weights @ channel_vector(role)
        white = np.interp(grid, times, noise[f"{role.lower()}_sid"])
        slow = np.interp(grid, times, noise[f"{role.lower()}_sfl"])
        name = f"{role}/{TWINS[role]}"
        pairs[name] = math.sqrt(2 * white_variance(weight, white, found["step"])) / abs(gain)
        flicker[name] = math.sqrt(2) * abs(flicker_amplitude(weight, slow, found["step"])) / abs(gain)
    comparator = rss(pairs.values())
    decade = rss(flicker.values()) * math.sqrt(math.log(10))
    return {"pairs": pairs, "comparator": comparator, "flicker_pairs": flicker, "flicker_decade": decade,
            "flicker": decade * math.sqrt(math.log10(high / low)), "band": (low, high), **found}


def rss(values):
    values = [float(value) for value in values]
    if not values or any(not math.isfinite(value) or value < 0 for value in values):
        raise ValueError("every part must be a finite non-negative number")
    return math.sqrt(math.fsum(value ** 2 for value in values))


def sampled_capacitance(difference_rms, temperature):
    """Capacitance of each of two nodes whose difference carries the given kT/C noise."""
    if not (difference_rms > 0 and math.isfinite(difference_rms) and temperature > -273.15):
        raise ValueError("the sampled capacitance needs a positive noise and a temperature above zero kelvin")
    return 2 * BOLTZMANN * (temperature + 273.15) / difference_rms ** 2


def sampled_noise(inputs, references, gain):
    """Input-referred noise of the four sampled nodes: inputs direct, references through G."""
    if not all(math.isfinite(value) and value >= 0 for value in (inputs, references)):
        raise ValueError("sampled noise must be finite and non-negative")
    if not (math.isfinite(gain) and gain > 0):
        raise ValueError("the reference gain must be positive")
    return math.hypot(inputs, gain * references)


def error_rate(bit, residual, sigma):
    """Chance of a wrong decision on a bit of the given size against the worst residual.

    The residual is taken against the bit, so only its magnitude counts.
    """
    if not all(math.isfinite(value) for value in (bit, residual, sigma)):
        raise ValueError("bit, residual and sigma must be numbers")
    if not (bit > 0 and sigma > 0):
        raise ValueError("bit and sigma must be positive")
    return 0.5 * math.erfc((bit - abs(residual)) / (math.sqrt(2) * sigma))


# ------------------------------------------------------------------------------
# Density check against .noise
# ------------------------------------------------------------------------------


def density_error(sid, sfl, frequencies, spectrum):
    """Largest relative error of sid + sfl / f against a .noise spectrum of the drain current.

    spectrum holds the drain current density in A/sqrt(Hz) at each frequency.
    """
    frequencies, spectrum = np.asarray(frequencies, dtype=float), np.asarray(spectrum, dtype=float)
    if frequencies.shape != spectrum.shape or len(frequencies) < 2:
        raise ValueError("the spectrum needs two or more points, one a frequency")
    if not (sid > 0 and sfl >= 0 and np.all(frequencies > 0) and np.all(spectrum > 0)):
        raise ValueError("densities and frequencies must be positive")
    expected = sid + sfl / frequencies
    return float(np.max(np.abs(spectrum ** 2 / expected - 1)))
