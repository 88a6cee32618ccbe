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
OVERLAP = 0.3e-9        # F/m of gate width, estimate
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
# Offset along the balanced trajectory
# ------------------------------------------------------------------------------

TRAJECTORY_COLUMNS = ("clki", "sb", "rb", "xs", "xr", "ds", "dr", "cinp", "cinn", "refp", "refn")
TRAJECTORY_NODES = ("time",) + TRAJECTORY_COLUMNS
START = 0.99            # of VDD on CLKI
SPLIT = 0.05            # V between SB and RB ends the integral
STEP = 2e-12
NUDGE = 1e-5


def meyer(device, gate, source, drain, vdd):
    """Gate-source and gate-drain capacitance of the channel (Meyer).

    Saturation puts two thirds of the channel on the source and none on the
    drain, zero drain voltage half on each, and an off device none.
    """
    forward, reverse = device._drive(gate, source, vdd), device._drive(gate, drain, vdd)
    channel = COX * device.area * 1e-12
    if forward + reverse <= 0:
        return 0.0, 0.0
    return (2 / 3 * channel * (1 - (reverse / (forward + reverse)) ** 2),
            2 / 3 * channel * (1 - (forward / (forward + reverse)) ** 2))


def couple(matrix, first, second, value, across):
    """Adds a capacitor and its mirror between two of the three nodes, or to a quiet net.

    across is True when the far end sits on the other side of the comparator,
    where it moves against the near end in the differential half circuit, so
    a capacitor from one output to the other counts four times.
    """
    matrix[first, first] += value
    if second is None:
        return
    matrix[second, second] += value
    matrix[first, second] += value if across else -value
    matrix[second, first] += value if across else -value


def capacitance_matrix(devices, design, vdd, clki, cinp, refn, x, d, o, wire=10e-15, latch_gate_um2=2.6):
    """Capacitance of (XS, DS, SB) at one point of the trajectory.

    Channel capacitance follows the bias of each device, junctions and
    overlaps are taken as fixed, and the gates of M5 and M10 sit on the other
    output.
    """
    X, D, O = 0, 1, 2
    matrix = np.zeros((3, 3))

    def junction(node, *names):
        for name in names:
            matrix[node, node] += (JUNCTION + OVERLAP) * design[name]["w"] * 1e-6

    junction(X, "M1", "M2", "M5")
    junction(D, "M5", "M7")
    junction(O, "M7", "M9", "M10")
    for name, gate in (("M1", cinp), ("M2", refn)):
        _, drain_side = meyer(devices[name], gate, 0.0, x, vdd)
        couple(matrix, X, None, drain_side, False)
    source_side, drain_side = meyer(devices["M5"], o, x, d, vdd)
    couple(matrix, X, O, source_side, True)
    couple(matrix, D, O, drain_side, True)
    source_side, drain_side = meyer(devices["M7"], clki, d, o, vdd)
    couple(matrix, D, None, source_side, False)
    couple(matrix, O, None, drain_side, False)
    source_side, drain_side = meyer(devices["M10"], o, vdd, o, vdd)
    couple(matrix, O, None, source_side, False)
    couple(matrix, O, O, drain_side, True)
    matrix[O, O] += COX * latch_gate_um2 * 1e-12 + wire
    return matrix


def partials(device, gate, source, drain, vdd):
    """Current and its derivatives with gate, source and drain voltage."""
    def current(g, s, d):
        return device.current(g, s, d, vdd)

    return (current(gate, source, drain),
            (current(gate + NUDGE, source, drain) - current(gate - NUDGE, source, drain)) / (2 * NUDGE),
            (current(gate, source + NUDGE, drain) - current(gate, source - NUDGE, drain)) / (2 * NUDGE),
            (current(gate, source, drain + NUDGE) - current(gate, source, drain - NUDGE)) / (2 * NUDGE))


def linearise(devices, vdd, clki, cinp, refn, x, d, o):
    """Differential half circuit at one point of the common-mode trajectory.

    The state is (XS, DS, SB) of one side less the other. The result is the
    Jacobian and, for the input and for every device, the current that a unit
    threshold shift or a unit relative current-factor shift injects into the
    three nodes. The gates of M5 and M10 sit on the other output, so they see
    minus the output difference.
    """
    i1, g1, _, d1 = partials(devices["M1"], cinp, 0.0, x, vdd)
    i2, g2, _, d2 = partials(devices["M2"], refn, 0.0, x, vdd)
    i5, g5, s5, d5 = partials(devices["M5"], o, x, d, vdd)
    i7, g7, s7, d7 = partials(devices["M7"], clki, d, o, vdd)
    i10, g10, _, d10 = partials(devices["M10"], o, vdd, o, vdd)
    _, _, _, d9 = partials(devices["M9"], clki, vdd, o, vdd)
    jacobian = np.array([[s5 - d1 - d2, d5, -g5],
                         [-s5, s7 - d5, d7 + g5],
                         [0.0, -s7, d10 - g10 + d9 - d7]])
    injection = {
        "input": np.array([-g1, 0.0, 0.0]),
        "M1": (np.array([g1, 0.0, 0.0]), np.array([-i1, 0.0, 0.0])),
        "M2": (np.array([g2, 0.0, 0.0]), np.array([-i2, 0.0, 0.0])),
        "M5": (np.array([-g5, g5, 0.0]), np.array([i5, -i5, 0.0])),
        "M7": (np.array([0.0, -g7, g7]), np.array([0.0, i7, -i7])),
        "M10": (np.array([0.0, 0.0, g10]), np.array([0.0, 0.0, i10])),
    }
    return jacobian, injection


def read_columns(path, names):
    """Time and the named value columns of a wrdata file written without wr_singlescale."""
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 2 * len(names) or len(data) < 10:
        raise ValueError(f"{path}: {data.shape[1]} columns and {len(data)} rows")
    return {"time": data[:, 0]} | {name: data[:, 2 * index + 1] for index, name in enumerate(names)}


def read_trajectory(path):
    """Node voltages of a wrdata file whose columns follow TRAJECTORY_COLUMNS."""
    trajectory = read_columns(path, TRAJECTORY_COLUMNS)
    check_trajectory(trajectory)
    return trajectory


def check_trajectory(trajectory):
    missing = [name for name in TRAJECTORY_NODES if name not in trajectory]
    if missing:
        raise KeyError("trajectory lacks " + ", ".join(missing))
    lengths = {len(trajectory[name]) for name in TRAJECTORY_NODES}
    if len(lengths) != 1 or lengths.pop() < 3:
        raise ValueError("trajectory columns differ in length or are too short")
    for name in TRAJECTORY_NODES:
        if not np.all(np.isfinite(trajectory[name])):
            raise ValueError(f"trajectory {name} holds values that are not numbers")
    if np.any(np.diff(trajectory["time"]) <= 0):
        raise ValueError("trajectory time does not rise")


def window(trajectory, vdd, start=START, split=SPLIT):
    """From CLKI reaching start x VDD until SB and RB are split apart."""
    time = np.asarray(trajectory["time"], dtype=float)
    reached = np.nonzero(np.asarray(trajectory["clki"]) >= start * vdd)[0]
    if len(reached) == 0:
        raise ValueError("CLKI never reaches VDD in the trajectory")
    first = reached[0]
    apart = np.nonzero(np.abs(np.asarray(trajectory["sb"]) - np.asarray(trajectory["rb"]))[first:] >= split)[0]
    last = first + apart[0] if len(apart) else len(time) - 1
    if last - first < 2:
        raise ValueError("the outputs split at the instant CLKI reaches VDD")
    return time[first], time[last]


def exponential(matrix):
    """Matrix exponential by a Taylor series on a step short enough, then squaring."""
    halvings = max(0, math.ceil(math.log2(max(np.abs(matrix).sum(axis=1).max(), 1e-30) / 0.25)))
    scaled = matrix / 2 ** halvings
    result = np.eye(len(matrix))
    term = np.eye(len(matrix))
    for order in range(1, 8):
        term = term @ scaled / order
        result = result + term
    for _ in range(halvings):
        result = result @ result
    return result


def regeneration_weights(jacobians, capacitances, step):
    """Weight of a current into each node at each time on the final output difference.

    capacitances is the diagonal or the matrix of the three nodes, or one
    matrix for every time point. The adjoint of dq/dt = J C^-1 q runs backwards
    from the output at the end, so the weights of early currents include all
    regeneration after them.
    """
    capacitances = np.asarray(capacitances, dtype=float)
    if capacitances.ndim == 1:
        capacitances = np.diag(capacitances)
    if capacitances.ndim == 2:
        capacitances = np.broadcast_to(capacitances, (len(jacobians), 3, 3))
    if len(capacitances) != len(jacobians):
        raise ValueError("one capacitance matrix is needed for every time point")
    weights = np.zeros((len(jacobians), 3))
    adjoint = np.linalg.inv(capacitances[-1]).T @ np.array([0.0, 0.0, 1.0])
    for index in range(len(jacobians) - 1, -1, -1):
        weights[index] = adjoint
        change = (jacobians[index] @ np.linalg.inv(capacitances[index])).T * step
        adjoint = exponential(change) @ adjoint
    return weights


def calibrate(devices, vdd, clki, cinp, refn, x, d, o):
    """Scales the current factors of M5, M7 and M10 to the settled balanced point.

    The point given is where the trajectory has settled, so one branch current
    flows through M1 and M2, M5, M7 and M10. The square law at the kit's
    voltages does not hold that, mostly because of short-channel effects in M5
    and M7, so their factors are scaled to the current of the long input
    devices. The scale factors are returned.
    """
    branch = devices["M1"].current(cinp, 0.0, x, vdd) + devices["M2"].current(refn, 0.0, x, vdd)
    found = {"M5": devices["M5"].current(o, x, d, vdd), "M7": devices["M7"].current(clki, d, o, vdd),
             "M10": devices["M10"].current(o, vdd, o, vdd)}
    scales = {}
    for name, current in found.items():
        if not (current > 0 and branch > 0):
            raise ValueError(f"{name} carries no current at the settled point")
        scales[name] = branch / current
        for twin in (name, {"M5": "M6", "M7": "M8", "M10": "M11"}[name]):
            devices[twin].k *= scales[name]
    return scales


def trajectory_offsets(fit, design, trajectory, vdd, start=START, split=SPLIT, step=STEP):
    """Input-referred sigma of every pair along the balanced trajectory.

    The trajectory holds node voltages of a run without mismatch, with the
    inputs at the trip point. A_j is the integral of the current that device j
    injects, weighted by the regeneration that follows it, over the same
    integral for the input, from the instant CLKI reaches VDD until the
    outputs split.
    """
    check_trajectory(trajectory)
    devices = build(fit, design)
    begin, end = window(trajectory, vdd, start, split)
    grid = np.arange(begin, end, step)
    time = np.asarray(trajectory["time"], dtype=float)

    def mean(first, second):
        return np.interp(grid, time, (np.asarray(trajectory[first]) + np.asarray(trajectory[second])) / 2)

    clki = np.interp(grid, time, trajectory["clki"])
    cinp, refn = mean("cinp", "cinn"), mean("refn", "refp")
    x, d, o = mean("xs", "xr"), mean("ds", "dr"), mean("sb", "rb")
    quiet = int(np.argmin(np.abs(np.gradient(o, grid))))
    scales = calibrate(devices, vdd, clki[quiet], cinp[quiet], refn[quiet], x[quiet], d[quiet], o[quiet])

    jacobians, injections, matrices = [], [], []
    for k in range(len(grid)):
        jacobian, injection = linearise(devices, vdd, clki[k], cinp[k], refn[k], x[k], d[k], o[k])
        jacobians.append(jacobian)
        injections.append(injection)
        matrices.append(capacitance_matrix(devices, design, vdd, clki[k], cinp[k], refn[k], x[k], d[k], o[k]))
    weights = regeneration_weights(jacobians, np.array(matrices), step)

    def integral(pick):
        values = np.array([weights[k] @ pick(injections[k]) for k in range(len(grid))])
        return float(np.sum((values[1:] + values[:-1]) / 2) * step)

    reference = integral(lambda injection: injection["input"])
    if not reference:
        raise ValueError("the input has no weight on the output along the trajectory")
    pairs = {}
    for first, second in PAIRS:
        gain_vt = abs(integral(lambda injection: injection[first][0]) / reference)
        gain_beta = abs(integral(lambda injection: injection[first][1]) / reference)
        threshold = gain_vt * math.sqrt(2) * devices[first].sigma_vt
        beta = gain_beta * math.sqrt(2) * devices[first].sigma_beta
        pairs[f"{first}/{second}"] = {"gain_vt": gain_vt, "gain_beta": gain_beta, "threshold": threshold,
                                      "beta": beta, "sigma": math.hypot(threshold, beta)}
    total, worst = total_offset({name: pair["sigma"] for name, pair in pairs.items()})
    return {"pairs": pairs, "total": total, "worst": worst, "start": begin, "end": end, "scales": scales}


# ------------------------------------------------------------------------------
# Offset along the trajectory with the kit's own small-signal data
# ------------------------------------------------------------------------------

# The kit reports operating-point data in the physical frame of each device
# (source at the lower potential of an NMOS channel, the higher of a PMOS one),
# so fingers drawn in either orientation add up once the frame is known.
KIT_ROLES = ("M1", "M2", "M5", "M7", "M9", "M10")
KIT_QUANTITIES = ("ids", "gm", "gmb", "gds", "cgg", "cgd", "cgs", "cdg", "cdd", "cds", "csg", "csd", "css",
                  "cgsol", "cgdol", "cjs", "cjd")
KIT_COLUMNS = tuple(f"{role.lower()}_{quantity}" for role in KIT_ROLES for quantity in KIT_QUANTITIES)
KIT_START = 0.05        # of VDD on CLKI, before any node has left its rail

# gate, and the two channel ends, of each SB-side device in the half circuit
ROLE_NETS = {"M1": ("cinp", "x", "ground"), "M2": ("refn", "x", "ground"), "M5": ("other", "x", "d"),
             "M7": ("clki", "d", "o"), "M9": ("clki", "o", "vdd"), "M10": ("other", "o", "vdd")}

# half-circuit row and sign of each net: the other output counts against its own
HALF = {"x": (0, 1.0), "d": (1, 1.0), "o": (2, 1.0), "other": (2, -1.0)}
SIDES = {"xs": ("x", 1.0), "ds": ("d", 1.0), "sb": ("o", 1.0), "xr": ("x", -1.0), "dr": ("d", -1.0), "rb": ("o", -1.0)}


def read_devices(path):
    """Operating-point data of a wrdata file whose columns follow KIT_COLUMNS."""
    devices = read_columns(path, KIT_COLUMNS)
    check_devices(devices)
    return devices


def check_devices(devices):
    missing = [name for name in ("time",) + KIT_COLUMNS if name not in devices]
    if missing:
        raise KeyError("device data lack " + ", ".join(missing[:4]) + (" and more" if len(missing) > 4 else ""))
    for name in KIT_COLUMNS:
        values = np.asarray(devices[name], dtype=float)
        if len(values) != len(devices["time"]) or not np.all(np.isfinite(values)):
            raise ValueError(f"device data {name} differ in length or hold values that are not numbers")
    for role in KIT_ROLES:
        if np.any(np.asarray(devices[f"{role.lower()}_cgg"]) < 0):
            raise ValueError(f"device data {role}: negative gate capacitance")


def wire_caps(text, subcircuit="horvik_comparator"):
    """Capacitors of the subcircuit as (net, net, farad), for the extracted core."""
    caps, inside = [], False
    for line in text.split("\n"):
        words = line.split("$")[0].split()
        if words and words[0].lower() == ".subckt":
            inside = len(words) > 1 and words[1] == subcircuit
        elif words and words[0].lower() == ".ends":
            inside = False
        elif inside and words and words[0][0] in "cC" and len(words) >= 4:
            caps.append((words[1].lower(), words[2].lower(), float(words[3])))
    return caps


def wire_matrix(caps):
    """Differential capacitance of (X, D, O) from capacitors between the six inner nets."""
    matrix = np.zeros((3, 3))
    for first, second, value in caps:
        ends = [SIDES.get(first), SIDES.get(second)]
        for near, far in ((ends[0], ends[1]), (ends[1], ends[0])):
            if near is None:
                continue
            row, sign = HALF[near[0]][0], near[1]
            matrix[row, row] += value / 2
            if far is not None:
                matrix[row, HALF[far[0]][0]] -= sign * far[1] * value / 2
    return matrix


def kit_linearise(values, volts, scales, extra):
    """Jacobian, capacitance and perturbations of the half circuit from the kit's data.

    values holds KIT_COLUMNS at one instant, volts the common-mode nets, scales
    the width ratio of each role to the trajectory's own sizes and extra the
    fixed capacitance matrix (wires and latch). Every perturbation is a pair
    (current, charge) injected into (X, D, O) per unit: a threshold shift of
    the role, its relative current factor, or the differential input.
    """
    jacobian = np.zeros((3, 3))
    capacitance = np.array(extra, dtype=float)
    perturbations = {}
    for role in KIT_ROLES:
        get = {quantity: values[f"{role.lower()}_{quantity}"] * scales.get(role, 1.0) for quantity in KIT_QUANTITIES}
        gate, first, second = ROLE_NETS[role]
        pmos = role in PMOS
        lower, higher = sorted((first, second), key=lambda net: volts[net])
        source, drain = (higher, lower) if pmos else (lower, higher)
        nets = {"g": gate, "d": drain, "s": source}

        # current into the device at its drain
        conductance = {"g": get["gm"], "d": get["gds"], "s": -(get["gm"] + get["gds"] + get["gmb"])}
        into = {"d": -1.0, "s": 1.0}

        # charge stored at each terminal, with overlaps and junctions
        charge = {(x, y): (get[f"c{x}{y}"] if x == y else -get[f"c{x}{y}"]) for x in "gds" for y in "gds"}
        for end, overlap in (("s", get["cgsol"]), ("d", get["cgdol"])):
            charge["g", "g"] += overlap
            charge[end, end] += overlap
            charge["g", end] -= overlap
            charge[end, "g"] -= overlap
        charge["s", "s"] += get["cjs"]
        charge["d", "d"] += get["cjd"]

        for x in "gds":
            if nets[x] not in HALF:
                continue
            row, sign = HALF[nets[x]]
            for y in "gds":
                if nets[y] in HALF:
                    column, other = HALF[nets[y]]
                    capacitance[row, column] += sign * other * charge[x, y]
                    if x != "g":
                        jacobian[row, column] += sign * other * into[x] * conductance[y]

        # threshold up acts as the gate down on an NMOS and up on a PMOS,
        # on the intrinsic charge alone
        shift = 1.0 if pmos else -1.0
        current, stored, beta = np.zeros(3), np.zeros(3), np.zeros(3)
        intrinsic = {"g": get["cgg"], "d": -get["cdg"], "s": -get["csg"]}
        flow = -get["ids"] if pmos else get["ids"]
        for x in "gds":
            if nets[x] not in HALF:
                continue
            row, sign = HALF[nets[x]]
            stored[row] += sign * shift * intrinsic[x]
            if x != "g":
                current[row] += sign * into[x] * conductance["g"] * shift
                beta[row] += sign * into[x] * flow
        perturbations[role] = (current, stored, beta)
        if role == "M1":
            gated = {"d": -get["cdg"] - get["cgdol"], "s": -get["csg"] - get["cgsol"]}
            current, stored = np.zeros(3), np.zeros(3)
            for x in "ds":
                if nets[x] in HALF:
                    row, sign = HALF[nets[x]]
                    current[row] += sign * into[x] * conductance["g"]
                    stored[row] += sign * gated[x]
            perturbations["input"] = (current, stored)
    return jacobian, capacitance, perturbations


def kit_offsets(fit, design, trajectory, devices, vdd, reference=None, caps=(), start=KIT_START,
                split=SPLIT, step=STEP, wire=10e-15, latch_gate_um2=2.6):
    """Input-referred sigma of every pair from the kit's data along the trajectory.

    A perturbation injects a current and changes the charge held at the nodes.
    With y = C dv the half circuit follows dy/dt = J C^-1 y + i_p - dq_p/dt,
    so the charge enters through its time derivative, which carries the
    channel charge of each switch as it forms and partitions. reference holds
    the sizes the trajectory was run with, and the data of each role scale
    with its width against them.
    """
    check_trajectory(trajectory)
    check_devices(devices)
    check_design(design)
    reference = reference or design
    scales = {role: design[role]["w"] / reference[role]["w"] for role in KIT_ROLES}
    begin, end = window(trajectory, vdd, start, split)
    grid = np.arange(begin, end, step)
    time = np.asarray(trajectory["time"], dtype=float)

    def mean(first, second):
        return np.interp(grid, time, (np.asarray(trajectory[first]) + np.asarray(trajectory[second])) / 2)

    nets = {"x": mean("xs", "xr"), "d": mean("ds", "dr"), "o": mean("sb", "rb"),
            "clki": np.interp(grid, time, trajectory["clki"]), "cinp": mean("cinp", "cinn"),
            "refn": mean("refn", "refp"), "ground": np.zeros(len(grid)), "vdd": np.full(len(grid), vdd)}
    nets["other"] = nets["o"]
    sampled = {name: np.interp(grid, np.asarray(devices["time"], dtype=float), devices[name]) for name in KIT_COLUMNS}
    extra = wire_matrix(caps)
    extra[2, 2] += COX * latch_gate_um2 * 1e-12 + wire

    jacobians, capacitances, perturbations = [], [], []
    for k in range(len(grid)):
        jacobian, capacitance, injected = kit_linearise({name: sampled[name][k] for name in KIT_COLUMNS},
                                                        {name: nets[name][k] for name in nets}, scales, extra)
        jacobians.append(jacobian)
        capacitances.append(capacitance)
        perturbations.append(injected)
    weights = regeneration_weights(jacobians, np.array(capacitances), step)

    def integral(current, stored):
        currents = np.array([current(k) for k in range(len(grid))])
        if stored is not None:
            charges = np.array([stored(k) for k in range(len(grid))])
            currents = currents - np.gradient(charges, grid, axis=0)
        values = np.einsum("ij,ij->i", weights, currents)
        return float(np.sum((values[1:] + values[:-1]) / 2) * step)

    reference_gain = integral(lambda k: perturbations[k]["input"][0], lambda k: perturbations[k]["input"][1])
    if not reference_gain:
        raise ValueError("the input has no weight on the output along the trajectory")
    models = build(fit, design)
    pairs = {}
    for first, second in PAIRS:
        gain_vt = abs(integral(lambda k: perturbations[k][first][0], lambda k: perturbations[k][first][1])
                      / reference_gain)
        gain_beta = abs(integral(lambda k: perturbations[k][first][2], None) / reference_gain)
        threshold = gain_vt * math.sqrt(2) * models[first].sigma_vt
        beta = gain_beta * math.sqrt(2) * models[first].sigma_beta
        pairs[f"{first}/{second}"] = {"gain_vt": gain_vt, "gain_beta": gain_beta, "threshold": threshold,
                                      "beta": beta, "sigma": math.hypot(threshold, beta)}
    total, worst = total_offset({name: pair["sigma"] for name, pair in pairs.items()})
    return {"pairs": pairs, "total": total, "worst": worst, "start": begin, "end": end, "scales": scales}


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


def resized(text, design):
    """Netlist text with the width of every XM device taken from design."""
    lines = []
    for line in text.split("\n"):
        words = line.split("$")[0].split()
        if words and re.fullmatch(r"XM\d+", words[0], re.I):
            width = design[words[0][1:].upper()]["w"]
            line, count = re.subn(r"\bw=\S+", f"w={width:.2f}u", line, count=1)
            if count != 1:
                raise ValueError(f"{words[0]}: no width")
        lines.append(line)
    return "\n".join(lines)


def optimise(fit, design, tau_max=None, min_width=0.5, rounds=200, assess=None, trust=None, **bias):
    """Moves gate area between groups at constant total area to lower the total sigma.

    assess(design) gives the pair sigmas of a candidate, the DC balanced state
    when it is None. A move is kept only if it lowers the total and keeps the
    regeneration time constant of the balanced state under tau_max. With trust,
    every group stays within that factor of its starting area, because a
    trajectory holds only near the sizes that it was run with. The step halves
    when no move helps.
    """
    def judge(candidate):
        result = evaluate(fit, candidate, **bias)
        if assess is not None:
            offsets = assess(candidate)
            result.update(pairs=offsets["pairs"], total=offsets["total"], worst=offsets["worst"])
        return result

    total_area = sum(group_area(design, group) for group in GROUPS)
    starting = {group: group_area(design, group) for group in GROUPS}
    best = judge(design)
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
                taken = group_area(design, taker) + step
                if trust and (given < starting[giver] / trust or taken > starting[taker] * trust):
                    continue
                trial = with_area(with_area(design, giver, given), taker, taken)
                try:
                    result = judge(trial)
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
    parser.add_argument("--trajectory", help="wrdata file of a trajectory run, for the trajectory method")
    parser.add_argument("--devices", help="wrdata file of the kit's device data along that trajectory")
    parser.add_argument("--wires", help="netlist whose comparator capacitors load the inner nets")
    parser.add_argument("--vdd", type=float, default=1.2, help="supply of the trajectory run in V")
    parser.add_argument("--optimise", action="store_true", help="print sizes at constant total area")
    parser.add_argument("--tau-max", type=float, help="regeneration time constant limit in s")
    parser.add_argument("--trust", type=float, help="largest factor of area change of a group")
    parser.add_argument("--write", help="write the comparator with the optimised widths here")
    args = parser.parse_args()

    fit = load_fit(args.fit)
    design = read_netlist(args.netlist)
    result = evaluate(fit, design)
    assess = None
    if args.trajectory:
        trajectory = read_trajectory(args.trajectory)
        if args.devices:
            devices = read_devices(args.devices)
            caps = wire_caps(Path(args.wires).read_text()) if args.wires else ()

            def assess(candidate):
                return kit_offsets(fit, candidate, trajectory, devices, args.vdd, reference=design, caps=caps)
        else:
            def assess(candidate):
                return trajectory_offsets(fit, candidate, trajectory, args.vdd)

        result.update(assess(design))
    for name, pair in result["pairs"].items():
        print(f"{name:<9} {1e3 * pair['sigma']:6.2f} mV")
    print(f"total     {1e3 * result['total']:6.2f} mV, worst {result['worst']}, tau {1e9 * result['tau']:.2f} ns")
    if args.table:
        source = Path(args.netlist).resolve().relative_to(ROOT) if ROOT in Path(args.netlist).resolve().parents else args.netlist
        Path(args.table).write_text(pair_table(design, evaluate(fit, design), source))
    if args.optimise:
        sized, best = optimise(fit, design, tau_max=args.tau_max, assess=assess, trust=args.trust)
        if args.write:
            Path(args.write).write_text(resized(Path(args.netlist).read_text(), sized))
        for name in DEVICES:
            print(f"{name:<4} W = {sized[name]['w']:7.2f} um  L = {sized[name]['l']:g} um")
        for name, pair in best["pairs"].items():
            print(f"{name:<9} {1e3 * pair['sigma']:6.2f} mV")
        print(f"optimised total {1e3 * best['total']:.2f} mV, tau {1e9 * best['tau']:.2f} ns")
    return 0


if __name__ == "__main__":
    sys.exit(main())
