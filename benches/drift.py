#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# drift.py : trip drift from 0 C to 70 C, and residual after a cold trim
# ------------------------------------------------------------------------------

import math
import os
import re
import subprocess
import sys
from pathlib import Path

COLD = 0
HOT = 70
LOW_CODE = 0
MID_CODE = 32
HIGH_CODE = 63
LOW_THRESHOLD = -32
HIGH_THRESHOLD = 31
RESOLUTION = 0.05e-3
GAIN_GUESS = 0.96
WIDENINGS = 4
THRESHOLD_WINDOW = 0.2e-3


class SimulationError(Exception):
    pass


# ------------------------------------------------------------------------------
# Searches
# ------------------------------------------------------------------------------

def bisect(decide, low, high, resolution=RESOLUTION):
    """Trip point inside [low, high] from decisions, with the bracket state.

    decide(vin) is True when DOUT is high, that is vin above the trip point.
    The result is (trip, decisions, side), where side is 0 for a bracketed
    trip, +1 if every decision was low and -1 if every decision was high.
    """
    below, above = low, high
    highs = lows = 0
    steps = max(0, math.ceil(math.log2((high - low) / resolution) - 1e-9))
    for _ in range(steps):
        trial = (below + above) / 2
        if decide(trial):
            above = trial
            highs += 1
        else:
            below = trial
            lows += 1
    side = 0
    if highs == 0:
        side = 1
    elif lows == 0:
        side = -1
    return (below + above) / 2, highs + lows, side


def find_trip(decide, guess, half_width, resolution=RESOLUTION):
    """Bisect around a guess, moving the window while the trip lies outside."""
    decisions = 0
    for _ in range(WIDENINGS + 1):
        low, high = guess - half_width, guess + half_width
        trip, count, side = bisect(decide, low, high, resolution)
        decisions += count
        if side == 0:
            return trip, decisions
        guess = (high if side > 0 else low) + side * 2 * half_width
        half_width *= 3
    raise SimulationError(f"no trip point found near {guess * 1e3:.2f} mV")


def sar(decide_code, bits=6):
    """Code found from the MSB down, one decision a bit, a high keeps the bit."""
    code = 0
    for bit in reversed(range(bits)):
        trial = code | (1 << bit)
        if decide_code(trial):
            code = trial
    return code


def span_change(trips):
    """Larger change of trip(k) - trip(mid) from COLD to HOT, for both ends.

    trips maps (temperature, code) to a trip point in volts.
    """
    changes = []
    for code in (LOW_CODE, HIGH_CODE):
        cold = trips[(COLD, code)] - trips[(COLD, MID_CODE)]
        hot = trips[(HOT, code)] - trips[(HOT, MID_CODE)]
        changes.append(hot - cold)
    return max(abs(change) for change in changes), changes


def threshold_change(trips, thresholds):
    """Change of trip(THR +31) - trip(THR 0) from COLD to HOT, both at the mid code.

    trips maps (temperature, code) to a trip point at THR 0, thresholds maps a
    temperature to the trip point at THR +31.
    """
    cold = thresholds[COLD] - trips[(COLD, MID_CODE)]
    hot = thresholds[HOT] - trips[(HOT, MID_CODE)]
    return hot - cold


# ------------------------------------------------------------------------------
# ngspice output
# ------------------------------------------------------------------------------

FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")


def read_figures(text, names):
    """Figures printed as name = number, each exactly once."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match and match.group(1) in names:
            if match.group(1) in found:
                raise SimulationError(f"{match.group(1)} printed twice")
            try:
                value = float(match.group(2))
            except ValueError:
                value = math.nan
            if not math.isfinite(value):
                raise SimulationError(f"{match.group(1)} is not a number: {match.group(2)}")
            found[match.group(1)] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise SimulationError("missing " + ", ".join(missing))
    return found


def read_decision(text, stop_time):
    """DOUT at the end of a one-edge transient, True when high."""
    figures = read_figures(text, ["end_time", "dout", "vdd_end"])
    if figures["end_time"] < stop_time * 0.999:
        raise SimulationError(f"transient stopped at {figures['end_time']:.4g} s")
    level = figures["dout"] / figures["vdd_end"]
    if 0.2 < level < 0.8:
        raise SimulationError(f"DOUT undecided at {level:.2f} VDD")
    return level >= 0.8


# name, trim code and THR of each operating point
REFERENCE_POINTS = (("dv_low", LOW_CODE, 0), ("dv_mid", MID_CODE, 0), ("dv_high", HIGH_CODE, 0),
                    ("dv_thr", MID_CODE, HIGH_THRESHOLD))


def read_references(text, points=REFERENCE_POINTS):
    """REFP - REFN from operating points, keyed by (code, THR)."""
    figures = read_figures(text, [name for name, _, _ in points])
    return {(code, thr): figures[name] for name, code, thr in points}


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

STOP = 250e-9

CIRCUIT = """\
.param vcm={vcm}
VSUPPLY VDD   0 {{{supply}}}
VCAL    CAL   0 {{{supply}*{cal}}}
VHALF   HALF  0 {{{supply}*{half}}}
VCODE5  CODE5 0 {{{supply}*{b5}}}
VCODE4  CODE4 0 {{{supply}*{b4}}}
VCODE3  CODE3 0 {{{supply}*{b3}}}
VCODE2  CODE2 0 {{{supply}*{b2}}}
VCODE1  CODE1 0 {{{supply}*{b1}}}
VCODE0  CODE0 0 {{{supply}*{b0}}}
VTHR5   THR5  0 {{{supply}*{t5}}}
VTHR4   THR4  0 {{{supply}*{t4}}}
VTHR3   THR3  0 {{{supply}*{t3}}}
VTHR2   THR2  0 {{{supply}*{t2}}}
VTHR1   THR1  0 {{{supply}*{t1}}}
VTHR0   THR0  0 {{{supply}*{t0}}}

* clock, 5 ns edges through 1 kOhm, one rising edge
VCLK CLKS 0 PULSE(0 {{{supply}}} 100n 5n 5n 4.995u 10u)
RCLK CLKS CLK 1k

* detector, common mode through 20 kOhm and inputs through 100 kOhm
VVCM VCMS 0 {{vcm}}
RVCM VCMS VCM 20k
VINP INPS 0 {{vcm + {vin:.9e}/2}}
VINN INNS 0 {{vcm - {vin:.9e}/2}}
RINP INPS INP 100k
RINN INNS INN 100k

XDUT INP INN VCM CLK CAL HALF CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 THR5 THR4 THR3 THR2 THR1 THR0 DOUT VDD 0 horvik_analog
CDOUT DOUT 0 20f
"""


VCM = 0.6
DAC = "horvik_dac.spice"


def code_bits(code):
    return {f"b{bit}": (code >> bit) & 1 for bit in range(6)}


def threshold_bits(thr):
    """THR[5:0] in two's complement."""
    if not LOW_THRESHOLD <= thr <= HIGH_THRESHOLD:
        raise ValueError(f"threshold {thr} outside {LOW_THRESHOLD} to {HIGH_THRESHOLD}")
    return {f"t{bit}": (thr >> bit) & 1 for bit in range(6)}


def circuit(code, vin, cal=0, half=0, supply=None, vcm=None, thr=0):
    """The bench circuit at a supply and VCM, the corner's vdd and VCM where not given."""
    supply = "vdd" if supply is None else f"{supply:.6g}"
    vcm = VCM if vcm is None else vcm
    return CIRCUIT.format(cal=cal, half=half, vin=vin, supply=supply, vcm=f"{vcm:.6g}",
                          **code_bits(code), **threshold_bits(thr))


class Bench:
    title = "Horvik drift"

    def __init__(self, header, netlist, top, folder, vdd, ngspice="ngspice"):
        self.vdd = vdd
        self.header = header
        self.netlist = netlist
        self.top = top
        self.dac = Path(top).with_name(DAC)
        self.folder = Path(folder)
        self.ngspice = ngspice
        self.decisions = 0
        self.repeats = 0
        self.probe = None
        self.probed = None
        self.saves = ()

    # The DAC composite instances leaf cells of the netlist and is instanced by the top.
    def _deck(self, title, temp, circuit, analysis):
        return (f"{self.title}, {title}\n"
                f".include {self.header}\n.include {self.netlist}\n"
                f".include {self.dac}\n.include {self.top}\n"
                f".temp {temp}\n\n{circuit}\n{analysis}\n.end\n")

    def _run(self, name, deck):
        path = self.folder / f"{name}.sp"
        path.write_text(deck)
        result = subprocess.run([self.ngspice, "-b", str(path)], cwd=self.folder,
                                capture_output=True, text=True)
        log = result.stdout + result.stderr
        (self.folder / f"{name}.log").write_text(log)
        if result.returncode != 0:
            stop = "Timestep too small" if "Timestep too small" in log else "an error"
            raise SimulationError(f"ngspice exited with {result.returncode} on {path.name}, {stop}")
        return result.stdout

    def decide(self, temp, code, vin, cal=0, half=0, supply=None, vcm=None, thr=0):
        """One comparator decision on a single rising clock edge, at the corner's supply and
        VCM unless others are given."""
        self.decisions += 1
        circuit_text = circuit(code, vin, cal, half, supply, vcm, thr)
        try:
            return self._decide(temp, circuit_text, 10e-9)
        except SimulationError as error:
            if "Timestep too small" not in str(error):
                raise
        # A clock edge can stop a run with 'timestep too small' at node vcm. The
        # decision is repeated once with half the step, which only moves the
        # time points, and the repeat is counted.
        self.repeats += 1
        return self._decide(temp, circuit_text, 5e-9)

    def _decide(self, temp, circuit_text, step):
        analysis = (f".tran 20n {STOP:.3g} 0 {step:.3g}\n"
                    ".save v(dout) v(vdd)" + "".join(f" {node}" for node in self.saves) + "\n"
                    ".control\nrun\n"
                    "let last = length(time) - 1\n"
                    "let end_time = time[last]\n"
                    "let dout = v(dout)[last]\n"
                    "let vdd_end = v(vdd)[last]\n"
                    "echo \"end_time = $&end_time\"\n"
                    "echo \"dout = $&dout\"\n"
                    "echo \"vdd_end = $&vdd_end\"\n"
                    + (f"let probe = {self.probe}\necho \"probe = $&probe\"\n" if self.probe else "")
                    + ".endc")
        output = self._run("decision", self._deck(f"decision {self.decisions}", temp,
                                                  circuit_text, analysis))
        if self.probe:
            self.probed = read_figures(output, ["probe"])["probe"]
        return read_decision(output, STOP)

    def references(self, temp, points=REFERENCE_POINTS, vcm=None):
        """REFP - REFN from operating points at trim codes and thresholds."""
        circuit_text = circuit(MID_CODE, 0.0, vcm=vcm)
        lines = [".control"]
        for name, code, thr in points:
            for bit, value in code_bits(code).items():
                lines.append(f"alter vcode{bit[1]} dc = {value * self.vdd:.4f}")
            for bit, value in threshold_bits(thr).items():
                lines.append(f"alter vthr{bit[1]} dc = {value * self.vdd:.4f}")
            lines += ["op", f"let {name} = v(xdut.refp) - v(xdut.refn)",
                      f"echo \"{name} = $&{name}\"", "destroy"]
        lines.append(".endc")
        output = self._run(f"references_{temp}", self._deck(f"references at {temp} C", temp,
                                                            circuit_text, "\n".join(lines)))
        return read_references(output, points)



# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def measure_span(bench):
    """Trip points at the low, mid and high codes at both temperatures."""
    trips = {}
    cold = bench.references(COLD)
    hot = bench.references(HOT)

    def at(temp, code):
        return lambda vin: bench.decide(temp, code, vin)

    trips[(COLD, MID_CODE)], _ = find_trip(at(COLD, MID_CODE), 0.0, 8e-3)
    guess = trips[(COLD, MID_CODE)] + GAIN_GUESS * (cold[(HIGH_CODE, 0)] - cold[(MID_CODE, 0)])
    trips[(COLD, HIGH_CODE)], _ = find_trip(at(COLD, HIGH_CODE), guess, 2e-3)
    gain = ((trips[(COLD, HIGH_CODE)] - trips[(COLD, MID_CODE)])
            / (cold[(HIGH_CODE, 0)] - cold[(MID_CODE, 0)]))
    guess = trips[(COLD, MID_CODE)] + gain * (cold[(LOW_CODE, 0)] - cold[(MID_CODE, 0)])
    trips[(COLD, LOW_CODE)], _ = find_trip(at(COLD, LOW_CODE), guess, 0.4e-3)

    trips[(HOT, MID_CODE)], _ = find_trip(at(HOT, MID_CODE), trips[(COLD, MID_CODE)], 1.5e-3)
    # G itself moves by up to 4 % from 0 C to 70 C
    for code in (HIGH_CODE, LOW_CODE):
        guess = trips[(HOT, MID_CODE)] + gain * (hot[(code, 0)] - hot[(MID_CODE, 0)])
        trips[(HOT, code)], _ = find_trip(at(HOT, code), guess, 1.6e-3)
    return trips, gain, cold, hot


def measure_threshold(bench, trips, gain, references):
    """Trip points at THR +31 and mid code, at both temperatures.

    Both arrays are the same circuit, so THR +31 at mid code lies within a few
    tens of uV of trim code 63 at THR 0. Each search is centred on the trip at
    code 63, moved by the DC difference of REFP - REFN between the two.
    references maps a temperature to the operating points of that temperature.
    """
    thresholds = {}
    for temp in (COLD, HOT):
        points = references[temp]
        guess = trips[(temp, HIGH_CODE)] + gain * (points[(MID_CODE, HIGH_THRESHOLD)]
                                                   - points[(HIGH_CODE, 0)])
        thresholds[temp], _ = find_trip(
            lambda vin: bench.decide(temp, MID_CODE, vin, thr=HIGH_THRESHOLD), guess, THRESHOLD_WINDOW)
    return thresholds


def trim(bench, temp, supply=None, vcm=None):
    """Code that the controller finds, inputs shorted and HALF on its calibration side."""
    return sar(lambda trial: bench.decide(temp, trial, 0.0, cal=1, half=1, supply=supply, vcm=vcm))


def operating_trip(bench, temp, code, supply=None, vcm=None):
    """Trip point in operation with the code held, inputs released and HALF moved."""
    trip, _ = find_trip(lambda vin: bench.decide(temp, code, vin, supply=supply, vcm=vcm), 0.0, 3e-3)
    return trip


def measure_residual(bench, trim_temp=COLD, measure_temp=HOT):
    """Trim as the controller does, then the trip in operation with that code."""
    code = trim(bench, trim_temp)
    return code, operating_trip(bench, measure_temp, code)


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    bench = Bench(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                  Path.cwd() / "spice" / "horvik_analog.spice", folder,
                  float(os.environ["SIGNOFF_VDD"]))
    seeded = os.environ.get("SIGNOFF_SEED", "") != ""
    try:
        if seeded:
            code, trip = measure_residual(bench)
            print(f"residual_mv = {abs(trip) * 1e3:.4f}")
            print(f"residual_signed_mv = {trip * 1e3:.4f}")
            print(f"trim_code = {code - MID_CODE}")
        else:
            trips, gain, cold, hot = measure_span(bench)
            thresholds = measure_threshold(bench, trips, gain, {COLD: cold, HOT: hot})
            worst, changes = span_change(trips)
            change = threshold_change(trips, thresholds)
            print(f"span_change_mv = {worst * 1e3:.4f}")
            print(f"span_change_low_mv = {changes[0] * 1e3:.4f}")
            print(f"span_change_high_mv = {changes[1] * 1e3:.4f}")
            print(f"gain = {gain:.4f}")
            for (temp, code), trip in sorted(trips.items()):
                print(f"trip_{temp}c_code{code}_mv = {trip * 1e3:.4f}")
            print(f"thr_change_mv = {abs(change) * 1e3:.4f}")
            print(f"thr_change_signed_mv = {change * 1e3:.4f}")
            for temp, trip in sorted(thresholds.items()):
                print(f"trip_{temp}c_thr{HIGH_THRESHOLD}_mv = {trip * 1e3:.4f}")
        print(f"decisions = {bench.decisions}")
        print(f"repeats = {bench.repeats}")
    except SimulationError as error:
        print(f"drift: {error}", file=sys.stderr)
        if seeded:
            print("residual_mv = failed")
        else:
            print("span_change_mv = failed")
            print("thr_change_mv = failed")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
