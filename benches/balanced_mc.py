#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# balanced_mc.py : balanced method against per-pair Monte Carlo
# ------------------------------------------------------------------------------

import argparse
import copy
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "sizing"))

import balanced as method  # noqa: E402

COMPARATOR = "horvik_comparator"
PAIRS = {"M1/M4": ("M1", "M4"), "M2/M3": ("M2", "M3"), "M5/M6": ("M5", "M6"),
         "M7/M8": ("M7", "M8"), "M10/M11": ("M10", "M11")}
COMPARED = 3
SEEDS = 12
STEPS = 8
HALF_WINDOW = 16e-3
WIDER = 4
STOP = 60e-9
VCM = 0.6
VREF = 0.582
GAIN_STEPS = 14
GAIN_HALF_WINDOW = 8e-3
DELVTO_STEP = 5e-3
FACTUO_STEP = 0.02
GAIN_ROLES = ("M1", "M2", "M5", "M7", "M10")
SUPPLY_ENDS = (1.08, 1.32)
LEAKAGE_CORNER = {"process": "ff", "passives": "bcs", "temp": 70, "vdd": 1.32}
DELAY_CORNER = {"process": "ss", "passives": "wcs", "temp": 0, "vdd": 1.08}
SIZED_GROUPS = {"M5/M6": ("M5", "M6"), "M7/M8": ("M7", "M8"), "M10/M11": ("M10", "M11")}
FINGER_GROUP = 4
FINGER_MAX = 4.0
CLOCK_FINGER_MAX = 1.5
CLOCK_LOADS = ("M7", "M8", "M9", "M12")
CLOCK_WIRE_UM2 = 0.5
LENGTHS = (0.5, 2.0)


class SimulationError(Exception):
    pass


class NetlistError(Exception):
    pass


# ------------------------------------------------------------------------------
# Netlist: pairs found by their terminal nets
# ------------------------------------------------------------------------------

def logical_lines(text):
    """Lines with SPICE continuations joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def mos_kind(fields):
    for word in fields[1:]:
        if word.lower() in ("sg13_lv_nmos", "sg13_lv_pmos"):
            return word.lower()[-4:]
    return None


def classify(text):
    """Role (M1 to M12 or dummy) of every MOS instance of the comparator.

    The roles follow from the nets on drain, gate and source against the
    subcircuit's ports, so extracted fingers with new names are found too.
    """
    ports, devices, inside = None, {}, False
    for line in logical_lines(text):
        fields = line.split("$")[0].split()
        if not fields:
            continue
        if fields[0].lower() == ".subckt":
            inside = len(fields) > 1 and fields[1] == COMPARATOR
            if inside:
                if len(fields) != 11:
                    raise NetlistError(f"{COMPARATOR} has {len(fields) - 2} ports, not 9")
                ports = [name.lower() for name in fields[2:]]
        elif fields[0].lower() == ".ends":
            inside = False
        elif inside and fields[0][0] in "xX" and mos_kind(fields):
            devices[fields[0]] = (mos_kind(fields), [net.lower() for net in fields[1:4]], line)
    if ports is None:
        raise NetlistError(f"no subcircuit {COMPARATOR}")
    if not devices:
        raise NetlistError(f"{COMPARATOR} holds no MOS instance")

    clki, cinp, cinn, refp, refn, sb, rb, vdd, vss = ports
    supplies = {vdd, vss}
    roles = {}
    for name, (kind, (drain, gate, source), _) in devices.items():
        channel = {drain, source}
        if channel | {gate} <= supplies:
            roles[name] = "dummy"
            continue
        inner = channel - supplies
        if kind == "nmos" and vss in channel and gate in (cinp, cinn, refn, refp):
            roles[name] = {cinp: "M1", refn: "M2", refp: "M3", cinn: "M4"}[gate]
        elif kind == "nmos" and gate == rb and not channel & set(ports):
            roles[name] = "M5"
        elif kind == "nmos" and gate == sb and not channel & set(ports):
            roles[name] = "M6"
        elif kind == "nmos" and gate == clki and len(inner & {sb, rb}) == 1:
            roles[name] = "M7" if sb in channel else "M8"
        elif kind == "pmos" and gate == clki and vdd in channel:
            roles[name] = "M9" if sb in channel else "M12"
        elif kind == "pmos" and vdd in channel and {gate} | channel == {rb, sb, vdd}:
            roles[name] = "M10" if gate == rb else "M11"
        else:
            raise NetlistError(f"{name}: no role for drain {drain}, gate {gate}, source {source}")
    check_topology(devices, roles, ports)
    return roles, devices


def check_topology(devices, roles, ports):
    """Inner nets of the two halves must be distinct and joined as drawn."""
    def inner(role):
        nets = set()
        for name, found in roles.items():
            if found == role:
                drain, _, source = devices[name][1]
                nets |= {drain, source} - set(ports)
        return nets

    missing = [f"M{k}" for k in range(1, 13) if f"M{k}" not in roles.values()]
    if missing:
        raise NetlistError("no instance for " + ", ".join(missing))
    for first, second, mirror in (("M1", "M2", "M5"), ("M4", "M3", "M6")):
        if len(inner(first)) != 1 or inner(first) != inner(second) or not inner(first) <= inner(mirror):
            raise NetlistError(f"{first}, {second} and {mirror} do not share one inner source net")
    for cascode, switch in (("M5", "M7"), ("M6", "M8")):
        if len(inner(cascode) & inner(switch)) != 1:
            raise NetlistError(f"{cascode} and {switch} do not share one inner drain net")
    if inner("M5") & inner("M6"):
        raise NetlistError("M5 and M6 share an inner net")


def finger_sizes(devices, roles):
    """Summed width and common length in um of every role."""
    sizes = {}
    for name, role in roles.items():
        if role == "dummy":
            continue
        line = devices[name][2]
        found = dict(word.lower().split("=", 1) for word in line.split("$")[0].split() if "=" in word)
        width, length = method.to_um(found["w"]), method.to_um(found["l"])
        fingers = int(float(found.get("ng", "1")))
        entry = sizes.setdefault(role, {"w": 0.0, "l": length, "fingers": 0})
        if abs(entry["l"] - length) > 1e-6:
            raise NetlistError(f"{role}: fingers of unequal length")
        entry["w"] += width
        entry["fingers"] += fingers
    return sizes


def check_sizes(sizes, design, tolerance=0.01):
    """Extracted roles against the schematic sizes."""
    for role, size in sorted(design.items()):
        found = sizes.get(role)
        if found is None:
            raise NetlistError(f"{role} not found")
        if abs(found["w"] - size["w"]) > tolerance * size["w"] or abs(found["l"] - size["l"]) > 1e-6:
            raise NetlistError(f"{role}: {found['w']:g}/{found['l']:g} um against "
                               f"{size['w']:g}/{size['l']:g} um in the schematic")


def hold_others(text, drawn):
    """The netlist with mm_ok=0 on every MOS instance not named in drawn."""
    result = []
    inside = False
    for line in logical_lines(text):
        fields = line.split("$")[0].split()
        if fields and fields[0].lower() == ".subckt":
            inside = len(fields) > 1 and fields[1] == COMPARATOR
        if fields and fields[0][0] in "xX" and mos_kind(fields):
            if "mm_ok" in line.lower():
                raise NetlistError(f"{fields[0]} already sets mm_ok")
            if not (inside and fields[0] in drawn):
                line = line.split("$")[0].rstrip() + " mm_ok=0"
        result.append(line)
    return "\n".join(result) + "\n"


def mismatch_header(text, process, seed):
    """The corner's header with the low-voltage MOS from its mismatch section."""
    pattern = re.compile(rf"^(\.lib\s+\S*cornerMOSlv\.lib\s+mos_{process})\s*$", re.I | re.M)
    text, count = pattern.subn(r"\1_mismatch", text)
    if count != 1:
        raise NetlistError(f"header: {count} low-voltage MOS sections of mos_{process}")
    text, count = re.subn(r"(?im)^(\.option\b.*\bseed\s*=\s*)\d+", rf"\g<1>{seed}", text)
    if count != 1:
        raise NetlistError(f"header: {count} seed options")
    return text


def at_supply(text, vdd):
    """The header with its supply parameter set to vdd."""
    text, count = re.subn(r"(?im)^(\.param\s+vdd\s*=\s*)\S+[ \t]*$", rf"\g<1>{vdd:g}", text)
    if count != 1:
        raise NetlistError(f"header: {count} supply parameters")
    return text


def corner_header(text, process, passives, temp, vdd):
    """The header moved to another process, passive corner, temperature and supply."""
    sections = (("cornerMOSlv", "mos", process), ("cornerMOShv", "mos", process), ("cornerDIO", "dio", process),
                ("cornerRES", "res", passives), ("cornerCAP", "cap", passives), ("cornerHBT", "hbt", passives))
    for library, prefix, corner in sections:
        pattern = rf"(?im)^(\.lib\s+\S*{library}\.lib\s+{prefix}_)\w+[ \t]*$"
        text, count = re.subn(pattern, rf"\g<1>{corner}", text)
        if count != 1:
            raise NetlistError(f"header: {count} sections of {library}")
    text, count = re.subn(r"(?im)^(\.temp[ \t]+)\S+[ \t]*$", rf"\g<1>{temp:g}", text)
    if count != 1:
        raise NetlistError(f"header: {count} temperatures")
    return at_supply(text, vdd)


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

CIRCUIT = """\
VSUPPLY VDD   0 {{vdd}}

* clock, 5 ns edges through 1 kOhm into the clock buffer
VCLK  CLKS  0    PULSE(0 {{vdd}} 5n 5n 5n 1u 2u)
RCLK  CLKS  CLK  1k

* detector through 100 kOhm, references at mid code through the DAC loads
VINP  INPS  0    dc {vcm}
VINN  INNS  0    dc {vcm}
RINP  INPS  CINP 100k
RINN  INNS  CINN 100k
VREFP REFPS 0    dc {vref}
VREFN REFNS 0    dc {vref}
RREFP REFPS REFP 236k
RREFN REFNS REFN 236k

* decoupling and wire loads of the analog top
XDCP  CINP  0 cap_cmim w=26u l=26u
XDCN  CINN  0 cap_cmim w=26u l=26u
XDRP  REFP  0 cap_cmim w=26u l=26u
XDRN  REFN  0 cap_cmim w=26u l=26u
XCW01 CLKI  0 cparasitic c=8f
XCW02 CINP  0 cparasitic c=2f
XCW03 CINN  0 cparasitic c=2f
XCW04 REFP  0 cparasitic c=10f
XCW05 REFN  0 cparasitic c=10f
XCW08 SB    0 cparasitic c=2f
XCW09 RB    0 cparasitic c=2f

XCLOCK CLK CLKI VDD 0 horvik_clock_buffer
XCORE  CLKI CINP CINN REFP REFN SB RB VDD 0 horvik_comparator
XLATCH SB RB DOUT VDD 0 horvik_sr_latch
CDOUT  DOUT 0 20f
"""

BISECTION = """\
.control
save v(sb) v(rb)
{alters}
let low = {low:.9e}
let high = {high:.9e}
let middle = 0
let vplus = 0
let vminus = 0
let step = 0
while step < {steps}
  let middle = (low + high) / 2
  let vplus = {vcm} + middle / 2
  let vminus = {vcm} - middle / 2
  alter vinp dc = vplus
  alter vinn dc = vminus
  tran 0.05n {stop:.3g}
  let last = length(time) - 1
  let sb_end = v(sb)[last]
  let rb_end = v(rb)[last]
  let t_end = time[last]
  echo "trial = $&step $&middle $&sb_end $&rb_end $&t_end"
  if sb_end < rb_end
    let high = middle
  else
    let low = middle
  end
  destroy all
  let step = step + 1
end
.endc
"""

TRAJECTORY = """\
.control
save {nodes} {saved}
alter vinp dc = {plus:.9e}
alter vinn dc = {minus:.9e}
tran 0.01n {stop:.3g}
wrdata trajectory.txt {nodes}
{sums}
wrdata devices.txt {columns}
.endc
"""

# supply current of the comparator and the clock buffer over one 100 kHz period,
# the second one, with a decided input
LEAKAGE = """\
VSUPPLY VDD   0 {{vdd}}
VACMP   VDD   VDDCMP 0
VACLK   VDD   VDDCLK 0

* clock, 5 ns edges through 1 kOhm, rising at 2.5 and 12.5 us
VCLK  CLKS  0    PULSE(0 {{vdd}} 2.5u 5n 5n 4.995u 10u)
RCLK  CLKS  CLK  1k

* input 5 mV above the references, as after a decision
VINP  INPS  0    dc {plus}
VINN  INNS  0    dc {minus}
RINP  INPS  CINP 100k
RINN  INNS  CINN 100k
VREFP REFPS 0    dc {vref}
VREFN REFNS 0    dc {vref}
RREFP REFPS REFP 236k
RREFN REFNS REFN 236k

* decoupling and wire loads of the analog top
XDCP  CINP  0 cap_cmim w=26u l=26u
XDCN  CINN  0 cap_cmim w=26u l=26u
XDRP  REFP  0 cap_cmim w=26u l=26u
XDRN  REFN  0 cap_cmim w=26u l=26u
XCW01 CLKI  0 cparasitic c=8f
XCW08 SB    0 cparasitic c=2f
XCW09 RB    0 cparasitic c=2f

XCLOCK CLK CLKI VDDCLK 0 horvik_clock_buffer
XCORE  CLKI CINP CINN REFP REFN SB RB VDDCMP 0 horvik_comparator
XLATCH SB RB DOUT VDD 0 horvik_sr_latch
CDOUT  DOUT 0 20f

* Every clock edge is taken in short steps, because a failed Newton step across
* a decision is never recovered with the kit's compiled models. This source
* only sets the breakpoints.
VSTEP EDGES 0 PWL({steps})
RSTEP EDGES 0 1g

.control
save i(vacmp) i(vaclk)
tran 10n 22.6u
let comparator = 1e30
let clock = 1e30
meas tran comparator avg i(vacmp) from=12.5u to=22.5u
meas tran clock avg i(vaclk) from=12.5u to=22.5u
let comparator_na = comparator * 1e9
let clock_na = clock * 1e9
if comparator > 1e29
  echo "comparator_na = failed"
else
  echo "comparator_na = $&comparator_na"
end
if clock > 1e29
  echo "clock_na = failed"
else
  echo "clock_na = $&clock_na"
end
.endc
"""

NODES = ["clki", "sb", "rb", "xcore.xs", "xcore.xr", "xcore.ds", "xcore.dr",
         "cinp", "cinn", "refp", "refn"]


def deck(title, header, netlist, control):
    circuit = CIRCUIT.format(vcm=VCM, vref=VREF)
    return f"Horvik balanced bench, {title}\n.include {header}\n.include {netlist}\n\n{circuit}\n{control}\n.end\n"


def edge_steps(edges, stop):
    """PWL points of zero every 0.25 ns for 10 ns and every 0.5 ns on to 40 ns after each edge."""
    if list(edges) != sorted(edges) or any(later - earlier < 40e-9 for earlier, later in zip(edges, edges[1:])):
        raise ValueError("edges must rise and lie 40 ns apart or more")
    if not edges or edges[0] <= 0 or edges[-1] + 40e-9 >= stop:
        raise ValueError("edges must lie inside the run")
    points = [0.0]
    for edge in edges:
        points += [edge + 0.25e-9 * k for k in range(40)] + [edge + 10e-9 + 0.5e-9 * k for k in range(61)]
    points.append(stop)
    return " ".join(f"{1e9 * point:.2f}n 0" for point in points)


LEAKAGE_EDGES = (2.5e-6, 7.505e-6, 12.5e-6, 17.505e-6)


def leakage_deck(header, netlist):
    circuit = LEAKAGE.format(plus=VCM + 2.5e-3, minus=VCM - 2.5e-3, vref=VREF,
                             steps=edge_steps(LEAKAGE_EDGES, 22.6e-6))
    return f"Horvik balanced bench, supply current\n.include {header}\n.include {netlist}\n\n{circuit}\n.end\n"


def delay_deck(header, netlist, deck_text):
    """The delay bench with its header and cells, as signoff runs it."""
    title, _, body = deck_text.partition("\n")
    if not title.strip() or ".control" not in body:
        raise NetlistError("the delay deck has no title or no control section")
    return f"{title}\n.include {header}\n.include {netlist}\n{body}"


# ------------------------------------------------------------------------------
# Readings
# ------------------------------------------------------------------------------

TRIAL = re.compile(r"^trial = (\S+) (\S+) (\S+) (\S+) (\S+)\s*$", re.M)


def read_bisection(text, low, high, steps, vdd, stop=STOP):
    """Trip point from the echoed trials of one bisection.

    Each trial must have run to its stop time and decided by more than half
    the supply, and its input must follow from the decisions before it. A
    decision is high (input above the trip point) when SB ends below RB. The
    result is (trip, side), where side is 0 when the trip lies inside the
    window, +1 when every decision was low and -1 when every one was high.
    """
    trials = TRIAL.findall(text)
    if len(trials) != steps:
        raise SimulationError(f"{len(trials)} of {steps} decisions were printed")
    highs = 0
    for index, fields in enumerate(trials):
        try:
            step, trial, sb, rb, end = (float(value) for value in fields)
        except ValueError as error:
            raise SimulationError(f"garbled decision {index}: {' '.join(fields)}") from error
        if not all(math.isfinite(value) for value in (step, trial, sb, rb, end)):
            raise SimulationError(f"decision {index} is not a number: {' '.join(fields)}")
        if int(step) != index:
            raise SimulationError(f"decision {index} printed as {step:g}")
        if end < stop * 0.999:
            raise SimulationError(f"decision {index} stopped at {end:.4g} s")
        if abs(trial - (low + high) / 2) > 1e-7:
            raise SimulationError(f"decision {index} at {trial:.6g} V off the bisection")
        if abs(sb - rb) < 0.5 * vdd:
            raise SimulationError(f"decision {index} undecided, SB {sb:.3f} V, RB {rb:.3f} V")
        if sb < rb:
            high = trial
            highs += 1
        else:
            low = trial
    side = 1 if highs == 0 else -1 if highs == steps else 0
    return (low + high) / 2, side


FIGURE = re.compile(r"^(\w+) = (\S+)\s*$", re.M)


def read_figures(text, names):
    """Named figures printed once each as name = value."""
    found = {}
    for name, value in FIGURE.findall(text):
        if name in names:
            if name in found:
                raise SimulationError(f"{name} printed twice")
            try:
                found[name] = float(value)
            except ValueError as error:
                raise SimulationError(f"{name} = {value}") from error
            if not math.isfinite(found[name]):
                raise SimulationError(f"{name} = {value}")
    missing = [name for name in names if name not in found]
    if missing:
        raise SimulationError("no figure " + ", ".join(missing))
    return found


def pair_sigma(trips, nominal):
    """RMS of the trip points about the trip point without mismatch."""
    values = np.asarray(trips, dtype=float)
    if values.ndim != 1 or len(values) < 2 or not np.all(np.isfinite(values)) or not math.isfinite(nominal):
        raise ValueError("need two or more finite trip points and a finite nominal")
    return float(np.sqrt(np.mean((values - nominal) ** 2)))


def central_gain(up, down, step):
    """Trip shift per unit of a parameter stepped by +step and -step."""
    if not (math.isfinite(up) and math.isfinite(down) and math.isfinite(step) and step > 0):
        raise ValueError("a gain needs two finite trip points and a positive step")
    return (up - down) / (2 * step)


def compare(predicted, measured, count=COMPARED):
    """Worst error in % of the method over the count largest Monte Carlo pairs.

    Returns (worst_pct, worst_pair, {pair: error_pct}) for the compared pairs.
    """
    if set(predicted) != set(measured):
        raise ValueError("method and Monte Carlo cover different pairs")
    if len(measured) < count:
        raise ValueError(f"fewer than {count} pairs")
    for name in measured:
        if not (math.isfinite(measured[name]) and measured[name] > 0 and math.isfinite(predicted[name])):
            raise ValueError(f"{name}: figures must be finite and the Monte Carlo positive")
    largest = sorted(sorted(measured), key=lambda name: -measured[name])[:count]
    errors = {name: 100 * abs(predicted[name] - measured[name]) / measured[name] for name in largest}
    worst = max(sorted(errors), key=lambda name: errors[name])
    return errors[worst], worst, errors


# ------------------------------------------------------------------------------
# Sizing at both supply ends
# ------------------------------------------------------------------------------

def supply_drift(fit, design, low, high):
    """Trip change between two supplies of a one-sigma threshold mismatch in each pair.

    low and high are the method's results at the two supplies. A pair's
    change is the difference of its threshold gains times the sigma of its
    threshold difference, and the pairs add as root sum of squares, because
    their mismatches are independent.
    """
    models = method.build(fit, design)
    changes = {}
    for first, second in method.PAIRS:
        pair = f"{first}/{second}"
        try:
            gains = (low["pairs"][pair]["gain_vt"], high["pairs"][pair]["gain_vt"])
        except KeyError as error:
            raise ValueError(f"{pair}: no threshold gain at both supplies") from error
        if not all(math.isfinite(gain) for gain in gains):
            raise ValueError(f"{pair}: threshold gain is not a number")
        changes[pair] = abs(gains[1] - gains[0]) * math.sqrt(2) * models[first].sigma_vt
    total = math.sqrt(math.fsum(change ** 2 for change in changes.values()))
    return {"pairs": changes, "total": total}


def violation(figures, limits):
    """Summed relative excess of every constrained figure over its limit."""
    excess = 0.0
    for name, limit in limits.items():
        value = figures.get(name)
        if value is None or not math.isfinite(value):
            raise ValueError(f"no figure {name} for its constraint")
        if not limit > 0:
            raise ValueError(f"{name}: the limit must be positive")
        excess += max(0.0, value / limit - 1)
    return excess


def ranked(candidates):
    """Candidates in order of merit: least violation, then least objective."""
    for candidate in candidates:
        if not (math.isfinite(candidate["violation"]) and math.isfinite(candidate["objective"])):
            raise ValueError("a candidate without a finite violation and objective")
    return sorted(candidates, key=lambda candidate: (candidate["violation"], candidate["objective"]))


def finger_count(width, finger_max=FINGER_MAX, group=FINGER_GROUP):
    """Fewest fingers, a multiple of group, that keep each finger at most finger_max wide."""
    if not (math.isfinite(width) and width > 0):
        raise ValueError(f"width {width} um is not positive")
    return group * max(1, math.ceil(width / (group * finger_max) - 1e-9))


def clock_load(design):
    """Gate area in um2 that the clock buffer's last stage drives, with its wire."""
    return sum(design[name]["w"] * design[name]["l"] for name in CLOCK_LOADS) + CLOCK_WIRE_UM2


def sized_comparator(text, design, roles=sum(SIZED_GROUPS.values(), ())):
    """Comparator text with W, L and a finger count of the grouped roles from design."""
    lines = []
    for line in text.split("\n"):
        words = line.split("$")[0].split()
        if words and re.fullmatch(r"XM\d+", words[0], re.I) and words[0][1:].upper() in roles:
            size = design[words[0][1:].upper()]
            for key, value in (("w", f"{size['w']:.2f}u"), ("l", f"{size['l']:.2f}u"),
                               ("ng", str(finger_count(size["w"])))):
                line, count = re.subn(rf"\b{key}=\S+", f"{key}={value}", line, count=1)
                if count != 1:
                    raise NetlistError(f"{words[0]}: no {key}")
        lines.append(line)
    return "\n".join(lines)


def sized_clock(text, scale, stage=("XMN4", "XMP4")):
    """Clock buffer text with the last stage's widths scaled and fingers at most CLOCK_FINGER_MAX wide."""
    if not (math.isfinite(scale) and scale > 0):
        raise ValueError(f"clock scale {scale} is not positive")
    lines, found = [], set()
    for line in text.split("\n"):
        words = line.split("$")[0].split()
        if words and words[0].upper() in stage:
            sizes = dict(word.lower().split("=", 1) for word in words if "=" in word)
            width = method.to_um(sizes["w"]) * scale
            fingers = max(1, math.ceil(width / CLOCK_FINGER_MAX - 1e-9))
            line = re.sub(r"\bw=\S+", f"w={width:.2f}u", line, count=1)
            line = re.sub(r"\bng=\S+", f"ng={fingers}", line, count=1)
            found.add(words[0].upper())
        lines.append(line)
    if found != set(stage):
        raise NetlistError("clock buffer lacks " + ", ".join(sorted(set(stage) - found)))
    return "\n".join(lines)


def subcircuit(text, name):
    start = text.index(f".subckt {name}")
    return text[start:text.index(f".ends {name}", start) + len(f".ends {name}")]


def with_subcircuit(text, name, replacement):
    """Netlist text with one subcircuit replaced."""
    start = text.index(f".subckt {name}")
    end = text.index(f".ends {name}", start) + len(f".ends {name}")
    return text[:start] + replacement + text[end:]


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

class Bench:
    def __init__(self, folder, header, netlist, process, vdd, ngspice="ngspice"):
        self.folder = Path(folder)
        self.header = Path(header).read_text()
        self.text = Path(netlist).read_text()
        self.process = process
        self.vdd = vdd
        self.ngspice = ngspice
        self.roles, self.devices = classify(self.text)
        self.decisions = 0

    def instances(self, roles):
        return {name for name, role in self.roles.items() if role in roles}

    def _run(self, name, text):
        path = self.folder / f"{name}.sp"
        path.write_text(text)
        done = subprocess.run([self.ngspice, "-b", path.name], cwd=self.folder, capture_output=True, text=True)
        log = done.stdout + done.stderr
        (self.folder / f"{name}.log").write_text(log)
        if done.returncode != 0 or re.search(r"(?mi)^\s*error\b|simulation interrupted|timestep too small", log):
            raise SimulationError(f"ngspice failed on {path.name}, see {name}.log")
        return done.stdout

    def _files(self, name, roles, seed):
        header = self.folder / f"{name}_header.spice"
        header.write_text(mismatch_header(self.header, self.process, seed))
        netlist = self.folder / f"{name}_cells.spice"
        netlist.write_text(hold_others(self.text, self.instances(roles)))
        return header, netlist

    def trip(self, name, roles, seed, centre, alters=(), steps=STEPS, half=HALF_WINDOW):
        """Trip point of one sample with only the given roles drawn."""
        for _ in range(2):
            header, netlist = self._files(name, roles, seed)
            low, high = centre - half, centre + half
            control = BISECTION.format(low=low, high=high, steps=steps, vcm=VCM, stop=STOP,
                                       alters="\n".join(alters))
            output = self._run(name, deck(f"{name}, seed {seed}", header.name, netlist.name, control))
            self.decisions += steps
            trip, side = read_bisection(output, low, high, steps, self.vdd)
            if side == 0:
                return trip
            half *= WIDER
        raise SimulationError(f"{name} seed {seed}: no trip within {1e3 * half / WIDER:.0f} mV")

    def shifted(self, role, parameter, value):
        """alter lines that set one instance parameter on every finger of a role."""
        names = sorted(self.instances((role,)))
        if not names:
            raise NetlistError(f"no instance for {role}")
        return [f"alter n.xcore.{name.lower()}.nsg13_lv_{self.devices[name][0]} {parameter} = {value:.9g}"
                for name in names]

    def gains(self, roles=GAIN_ROLES, centre=0.0):
        """Trip shift per threshold shift and per relative current-factor shift of each role.

        Every finger of the role on the SB side is stepped both ways with no
        mismatch drawn, so the quadratic part of the response cancels.
        """
        result = {}
        for role in roles:
            trips = {}
            for parameter, nominal, step in (("delvto", 0.0, DELVTO_STEP), ("factuo", 1.0, FACTUO_STEP)):
                for sign in (1, -1):
                    alters = self.shifted(role, parameter, nominal + sign * step)
                    trips[parameter, sign] = self.trip(f"gain_{role.lower()}", (), 1, centre, alters,
                                                       GAIN_STEPS, GAIN_HALF_WINDOW)
            result[role] = {"vt": central_gain(trips["delvto", 1], trips["delvto", -1], DELVTO_STEP),
                            "beta": central_gain(trips["factuo", 1], trips["factuo", -1], FACTUO_STEP)}
        return result

    def device_vectors(self):
        """Saved operating-point vectors of every finger, and their sums by role."""
        saved, sums = [], []
        for role in method.KIT_ROLES:
            fingers = sorted(self.instances((role,)))
            if not fingers:
                raise NetlistError(f"no instance for {role}")
            for quantity in method.KIT_QUANTITIES:
                vectors = [f"@n.xcore.{name.lower()}.nsg13_lv_{self.devices[name][0]}[{quantity}]"
                           for name in fingers]
                saved += vectors
                sums.append(f"let {role.lower()}_{quantity} = " + " + ".join(vectors))
        return saved, sums

    def trajectory(self, trip):
        """Node voltages and the kit's operating-point data of the SB-side devices, at the trip point."""
        header, netlist = self._files("trajectory", (), 1)
        saved, sums = self.device_vectors()
        control = TRAJECTORY.format(nodes=" ".join(f"v({node})" for node in NODES), saved=" ".join(saved),
                                    sums="\n".join(sums), columns=" ".join(method.KIT_COLUMNS),
                                    plus=VCM + trip / 2, minus=VCM - trip / 2, stop=30e-9)
        self._run("trajectory", deck("trajectory without mismatch", header.name, netlist.name, control))
        return (method.read_trajectory(self.folder / "trajectory.txt"),
                method.read_devices(self.folder / "devices.txt"))


    def moved(self, header, vdd, process=None):
        """A copy of the bench on another header and supply."""
        other = copy.copy(self)
        other.header, other.vdd, other.process = header, vdd, process or self.process
        return other

    def place(self, text):
        self.text = text
        self.roles, self.devices = classify(text)

    def currents(self):
        """Supply current of the comparator and of the clock buffer in nA, from a transient."""
        header, netlist = self._files("leakage", (), 1)
        output = self._run("leakage", leakage_deck(header.name, netlist.name))
        return read_figures(output, ("comparator_na", "clock_na"))

    def delay(self, deck_text):
        """Worse clock-to-DOUT delay in ns of the delay bench."""
        header, netlist = self._files("delay", (), 1)
        output = self._run("delay", delay_deck(header.name, netlist.name, deck_text))
        return read_figures(output, ("delay_ns",))["delay_ns"]


def with_comparator(text, subcircuit):
    """Netlist text with the comparator subcircuit replaced."""
    start = text.index(f".subckt {COMPARATOR}")
    end = text.index(f".ends {COMPARATOR}") + len(f".ends {COMPARATOR}")
    return text[:start] + subcircuit + text[end:]


def size(bench, fit, design, schematic, vdd, trust, rounds):
    """Constant-area sizing with a new trajectory run for every candidate."""
    text = Path(schematic).read_text()
    subcircuit = text[text.index(f".subckt {COMPARATOR}"):text.index(f".ends {COMPARATOR}") + len(f".ends {COMPARATOR}")]
    netlist = bench.text
    bench.text = with_comparator(netlist, subcircuit)
    bench.roles, bench.devices = classify(bench.text)
    nominal = bench.trip("nominal", (), 1, 0.0)

    def assess(candidate):
        bench.text = with_comparator(netlist, method.resized(subcircuit, candidate))
        bench.roles, bench.devices = classify(bench.text)
        trajectory, devices = bench.trajectory(nominal)
        return method.kit_offsets(fit, candidate, trajectory, devices, vdd, caps=method.wire_caps(bench.text))

    start = assess(design)
    sized, best = method.optimise(fit, design, assess=assess, trust=trust, rounds=rounds)
    (bench.folder / "sized_comparator.spice").write_text(method.resized(text, sized))
    return start, sized, best


def moves(design, start, factor, trust):
    """Every candidate one step from design: a group's width or length up or down by factor."""
    for group, names in SIZED_GROUPS.items():
        for key in ("w", "l"):
            for change in (factor, 1 / factor):
                value = design[names[0]][key] * change
                value = round(value / 0.04) * 0.04 if key == "w" else round(value, 2)
                if key == "l" and not LENGTHS[0] - 1e-9 <= value <= LENGTHS[1] + 1e-9:
                    continue
                if not start[names[0]][key] / trust - 1e-9 <= value <= start[names[0]][key] * trust + 1e-9:
                    continue
                if abs(value - design[names[0]][key]) < 1e-6:
                    continue
                candidate = {name: dict(size) for name, size in design.items()}
                for name in names:
                    candidate[name][key] = value
                yield f"{group} {key} {'up' if change > 1 else 'down'}", candidate


def size_ends(bench, fit, design, schematic, trust, rounds, limits, delay_text, supplies=SUPPLY_ENDS):
    """Sizing of M5 to M8, M10 and M11 and the clock buffer's last stage at both supply ends.

    A candidate's objective is its offset sigma at the bench's supply plus the
    rss over pairs of the trip change between the supply ends. Its supply
    current at the leakage corner, and the delay at the delay corner of the
    candidate about to be taken, are held to limits. The step shrinks when no
    candidate improves.
    """
    comparator = subcircuit(Path(schematic).read_text(), COMPARATOR)
    netlist = with_subcircuit(bench.text, COMPARATOR, comparator)
    clock = subcircuit(netlist, "horvik_clock_buffer")
    load = clock_load(design)
    ends = {vdd: bench.moved(at_supply(bench.header, vdd), vdd) for vdd in supplies}
    fast = bench.moved(corner_header(bench.header, **LEAKAGE_CORNER), LEAKAGE_CORNER["vdd"],
                       LEAKAGE_CORNER["process"])
    slow = bench.moved(corner_header(bench.header, **DELAY_CORNER), DELAY_CORNER["vdd"], DELAY_CORNER["process"])
    everywhere = [bench, fast, slow, *ends.values()]

    def place(candidate):
        text = with_subcircuit(netlist, COMPARATOR, sized_comparator(comparator, candidate))
        text = with_subcircuit(text, "horvik_clock_buffer", sized_clock(clock, clock_load(candidate) / load))
        for one in everywhere:
            one.place(text)
        return text

    place(design)
    nominal = {vdd: one.trip(f"nominal_{vdd:g}", (), 1, 0.0) for vdd, one in [(bench.vdd, bench), *ends.items()]}

    def assess(candidate, move):
        place(candidate)
        figures = fast.currents()
        figures["leakage_na"] = figures["comparator_na"] + figures["clock_na"]
        results = {}
        for vdd, one in [(bench.vdd, bench), *ends.items()]:
            trajectory, devices = one.trajectory(nominal[vdd])
            results[vdd] = method.kit_offsets(fit, candidate, trajectory, devices, vdd, caps=method.wire_caps(one.text))
        drift = supply_drift(fit, candidate, results[supplies[0]], results[supplies[-1]])
        return {"move": move, "design": candidate, "figures": figures, "offsets": results[bench.vdd],
                "ends": results, "drift": drift, "objective": results[bench.vdd]["total"] + drift["total"],
                "violation": violation(figures, {"leakage_na": limits["leakage_na"]})}

    def timed(result):
        place(result["design"])
        result["figures"]["delay_ns"] = slow.delay(delay_text)
        result["violation"] = violation(result["figures"], limits)
        return result

    current = timed(assess(design, "start"))
    first, factor = current, trust ** 0.5
    for index in range(rounds):
        trials = []
        for move, candidate in moves(current["design"], design, factor, trust):
            try:
                trials.append(assess(candidate, move))
            except SimulationError as error:
                print(f"round {index + 1}: {move} skipped, {error}", file=sys.stderr)
        trials = ranked(trials)
        taken = None
        for trial in trials:
            if (trial["violation"], trial["objective"]) >= (current["violation"], current["objective"]):
                break
            try:
                timed(trial)
            except SimulationError as error:
                print(f"round {index + 1}: {trial['move']} skipped, {error}", file=sys.stderr)
                continue
            if (trial["violation"], trial["objective"]) < (current["violation"], current["objective"]):
                taken = trial
                break
        if taken is None:
            factor = factor ** 0.5
            if factor < 1.05:
                break
        else:
            current = taken
        print(f"round {index + 1}: {current['move']}, objective {1e3 * current['objective']:.3f} mV, "
              f"violation {current['violation']:.3f}, supply current {current['figures']['leakage_na']:.1f} nA, "
              f"delay {current['figures']['delay_ns']:.2f} ns", file=sys.stderr)
    place(current["design"])
    (bench.folder / "sized_comparator.spice").write_text(sized_comparator(comparator, current["design"]) + "\n")
    (bench.folder / "sized_clock_buffer.spice").write_text(
        sized_clock(clock, clock_load(current["design"]) / load) + "\n")
    return first, current


def print_ends(label, result, supplies=SUPPLY_ENDS):
    for pair in PAIRS:
        print(f"{slug(pair)}_method_{label}_mv = {1e3 * result['offsets']['pairs'][pair]['sigma']:.3f}")
        for vdd in supplies:
            gain = result["ends"][vdd]["pairs"][pair]["gain_vt"]
            print(f"{slug(pair)}_vt_gain_{label}_{1e3 * vdd:.0f}mv = {gain:.4f}")
        print(f"{slug(pair)}_drift_{label}_mv = {1e3 * result['drift']['pairs'][pair]:.3f}")
    print(f"method_total_{label}_mv = {1e3 * result['offsets']['total']:.3f}")
    print(f"drift_{label}_mv = {1e3 * result['drift']['total']:.3f}")
    print(f"objective_{label}_mv = {1e3 * result['objective']:.3f}")
    for name in ("comparator_na", "clock_na", "leakage_na"):
        print(f"{name[:-3]}_{label}_na = {result['figures'][name]:.2f}")
    print(f"delay_{label}_ns = {result['figures']['delay_ns']:.3f}")


def slug(pair):
    return pair.replace("/", "").lower()


def main():
    parser = argparse.ArgumentParser(description="Balanced method against per-pair Monte Carlo.")
    parser.add_argument("--seeds", type=int, default=SEEDS)
    parser.add_argument("--first-seed", type=int, default=1)
    parser.add_argument("--schematic", default=str(ROOT / "spice/horvik_comparator.spice"),
                        help="comparator whose sizes the method takes")
    parser.add_argument("--total", action="store_true", help="also draw every comparator device at once")
    parser.add_argument("--pairs", nargs="+", choices=list(PAIRS), default=list(PAIRS),
                        help="pairs drawn, all five unless a record needs fewer")
    parser.add_argument("--size", type=float, metavar="TRUST",
                        help="size the schematic at constant area instead, each group within TRUST of its area")
    parser.add_argument("--rounds", type=int, default=10, help="rounds of the sizing step")
    parser.add_argument("--ends", action="store_true",
                        help="with --size, size at both supply ends under the supply-current and delay limits")
    parser.add_argument("--current-max", type=float, default=400.0,
                        help="comparator and clock buffer supply current at ff, 1.32 V, 70 C in nA")
    parser.add_argument("--delay-max", type=float, default=15.0, help="delay at ss, 1.08 V, 0 C in ns")
    parser.add_argument("--comparator", help="simulate this comparator subcircuit in place of the netlist's own")
    parser.add_argument("--gains", nargs="+", choices=GAIN_ROLES, metavar="ROLE",
                        help="measure the trip shift per threshold and current-factor step of these roles instead")
    args = parser.parse_args()

    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    try:
        bench = Bench(folder, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                      os.environ["SIGNOFF_PROCESS"], vdd)
        if args.comparator:
            text = Path(args.comparator).read_text()
            start = text.index(f".subckt {COMPARATOR}")
            bench.text = with_comparator(bench.text, text[start:text.index(f".ends {COMPARATOR}", start)
                                                          + len(f".ends {COMPARATOR}")])
            bench.roles, bench.devices = classify(bench.text)
        design = method.read_netlist(args.schematic)
        check_sizes(finger_sizes(bench.devices, bench.roles), design)
        fit = method.load_fit(ROOT / "sizing/fit.json")
        if args.size and args.ends:
            limits = {"leakage_na": args.current_max, "delay_ns": args.delay_max}
            start, best = size_ends(bench, fit, design, args.schematic, args.size, args.rounds, limits,
                                    (ROOT / "benches/delay.sp").read_text())
            for name in ("M5", "M7", "M10"):
                print(f"{name.lower()}_width_um = {best['design'][name]['w']:.2f}")
                print(f"{name.lower()}_length_um = {best['design'][name]['l']:.2f}")
                print(f"{name.lower()}_fingers = {finger_count(best['design'][name]['w'])}")
            print_ends("before", start)
            print_ends("after", best)
            return 0
        if args.size:
            start, sized, best = size(bench, fit, design, args.schematic, vdd, args.size, args.rounds)
            for name in method.DEVICES:
                print(f"{name.lower()}_width_um = {sized[name]['w']:.2f}")
            for pair in PAIRS:
                print(f"{slug(pair)}_method_before_mv = {1e3 * start['pairs'][pair]['sigma']:.3f}")
                print(f"{slug(pair)}_method_after_mv = {1e3 * best['pairs'][pair]['sigma']:.3f}")
            print(f"method_total_before_mv = {1e3 * start['total']:.3f}")
            print(f"method_total_after_mv = {1e3 * best['total']:.3f}")
            return 0

        nominal = bench.trip("nominal", (), 1, 0.0)
        if args.gains:
            gains = bench.gains(args.gains, nominal)
            for role, gain in gains.items():
                print(f"{role.lower()}_vt_gain = {gain['vt']:.4f}")
                print(f"{role.lower()}_beta_gain_v = {gain['beta']:.5f}")
            print(f"decisions = {bench.decisions}")
            return 0
        trajectory, devices = bench.trajectory(nominal)
        predicted = method.kit_offsets(fit, design, trajectory, devices, vdd, caps=method.wire_caps(bench.text))

        seeds = range(args.first_seed, args.first_seed + args.seeds)
        measured, samples = {}, {}
        for pair in args.pairs:
            roles = PAIRS[pair]
            samples[pair] = [bench.trip(slug(pair), roles, seed, nominal) for seed in seeds]
            measured[pair] = pair_sigma(samples[pair], nominal)
        if args.total:
            everything = [f"M{k}" for k in range(1, 13)]
            total = [bench.trip("total", everything, seed, nominal) for seed in seeds]

        worst, worst_pair, errors = compare({pair: predicted["pairs"][pair]["sigma"] for pair in measured}, measured,
                                            min(COMPARED, len(measured)))
    except (SimulationError, NetlistError, ValueError, KeyError, OSError) as error:
        print(f"balanced: {error}", file=sys.stderr)
        print("worst_error_pct = failed")
        return 1

    print(f"worst_error_pct = {worst:.2f}")
    for pair in measured:
        print(f"{slug(pair)}_method_mv = {1e3 * predicted['pairs'][pair]['sigma']:.3f}")
        print(f"{slug(pair)}_method_vt_gain = {predicted['pairs'][pair]['gain_vt']:.4f}")
        print(f"{slug(pair)}_mc_mv = {1e3 * measured[pair]:.3f}")
        if pair in errors:
            print(f"{slug(pair)}_error_pct = {errors[pair]:.2f}")
    print(f"method_total_mv = {1e3 * predicted['total']:.3f}")
    print(f"mc_rss_mv = {1e3 * math.sqrt(sum(value ** 2 for value in measured.values())):.3f}")
    if args.total:
        print(f"mc_total_mv = {1e3 * pair_sigma(total, nominal):.3f}")
    print(f"nominal_trip_mv = {1e3 * nominal:.3f}")
    print(f"seeds = {args.seeds}")
    print(f"decisions = {bench.decisions}")
    for pair in measured:
        print(f"{pair} trips (mV): " + " ".join(f"{1e3 * trip:.3f}" for trip in samples[pair]), file=sys.stderr)
    print(f"worst pair {worst_pair}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
