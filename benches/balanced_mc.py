#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# balanced_mc.py : balanced method against per-pair Monte Carlo
# ------------------------------------------------------------------------------

import argparse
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

NODES = ["clki", "sb", "rb", "xcore.xs", "xcore.xr", "xcore.ds", "xcore.dr",
         "cinp", "cinn", "refp", "refn"]


def deck(title, header, netlist, control):
    circuit = CIRCUIT.format(vcm=VCM, vref=VREF)
    return f"Horvik balanced bench, {title}\n.include {header}\n.include {netlist}\n\n{circuit}\n{control}\n.end\n"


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
