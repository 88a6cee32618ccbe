#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# threshold_ends.py : threshold range and reference pair margin
# ------------------------------------------------------------------------------

import os
import sys
from pathlib import Path

import drift

COMPARATOR = "horvik_comparator"
REFERENCE_GATE = "REFN"
GROUND = "VSS"
AGREEMENT = 1e-4

# trim code and THR of each trip point
HIGH_BASE = (drift.HIGH_CODE, 0)
HIGH_END = (drift.HIGH_CODE, drift.HIGH_THRESHOLD)
LOW_BASE = (drift.LOW_CODE, 0)
LOW_END = (drift.LOW_CODE, drift.LOW_THRESHOLD)
POINTS = (("dv_mid", drift.MID_CODE, 0), ("dv_high_base", *HIGH_BASE),
          ("dv_high_end", *HIGH_END), ("dv_low_base", *LOW_BASE), ("dv_low_end", *LOW_END))

# G measured 0.80 at ss, 0 C and VCM 0.5 V, well below the 0.96 that the drift
# bench guesses at 0.6 V. A search that misses its window only widens it.
GAIN_GUESS = 0.80

# half widths of the searches, V
FIRST_WINDOW = 8e-3
GAIN_WINDOW = 2e-3
FAR_WINDOW = 0.8e-3
LOW_WINDOW = 0.4e-3


class NetlistError(Exception):
    pass


# ------------------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------------------

def reference_drain(text):
    """Drain net of the comparator device whose gate is REFN and source VSS.

    Extraction may rename the net and swap drain and source, so the net is found
    by its connections. Fingers of the device must all share one drain.
    """
    inside = False
    drains = set()
    for line in text.splitlines():
        fields = line.split()
        if not fields:
            continue
        if fields[0].lower() == ".subckt":
            inside = len(fields) > 1 and fields[1] == COMPARATOR
        elif fields[0].lower() == ".ends":
            inside = False
        elif inside and fields[0][0] in "xXmM" and len(fields) > 4 \
                and fields[2].upper() == REFERENCE_GATE:
            ends = [net for net in (fields[1], fields[3]) if net.upper() != GROUND]
            if len(ends) != 1:
                raise NetlistError(f"{fields[0]} on {REFERENCE_GATE} does not have one end on {GROUND}")
            drains.add(ends[0].lower())
    if not drains:
        raise NetlistError(f"no {COMPARATOR} device has its gate on {REFERENCE_GATE}")
    if len(drains) > 1:
        raise NetlistError(f"devices on {REFERENCE_GATE} have drains " + ", ".join(sorted(drains)))
    return drains.pop()


# ------------------------------------------------------------------------------
# ngspice output
# ------------------------------------------------------------------------------

def read_margin(text):
    """VCM source and REFN from the operating point, volts."""
    return drift.read_figures(text, ["vcm_source", "refn"])


def read_device(text, vgs):
    """Threshold and overdrive of the probe device, checked against each other."""
    figures = drift.read_figures(text, ["vth", "vgt"])
    if abs(vgs - figures["vth"] - figures["vgt"]) > AGREEMENT:
        raise drift.SimulationError(f"vgt of {figures['vgt']:.4f} V does not match "
                                    f"VGS {vgs:.4f} V less vth {figures['vth']:.4f} V")
    return figures


def overdrive_ratio(refn, vth, vds):
    """Overdrive of the reference device over its drain voltage."""
    if vds <= 0:
        raise drift.SimulationError(f"drain peak of {vds * 1e3:.3f} mV is not above ground")
    return (refn - vth) / vds


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

DEVICE = """\
{title}
.include {header}
.temp {temp}

VGATE  GATE  0 {gate:.6f}
VDRAIN DRAIN 0 {drain:.6f}
XPROBE DRAIN GATE 0 0 sg13_lv_nmos w=4u l=2u ng=1

.control
op
let vth = @n.xprobe.nsg13_lv_nmos[vth]
let vgt = @n.xprobe.nsg13_lv_nmos[vgt]
echo "vth = $&vth"
echo "vgt = $&vgt"
.endc
.end
"""


class Bench(drift.Bench):
    title = "Horvik threshold ends"

    def margin(self, temp, vcm, code, thr):
        """VCM source and REFN from an operating point with CLK low."""
        lines = ["op", "let vcm_source = v(vcms)", "let refn = v(xdut.refn)",
                 "echo \"vcm_source = $&vcm_source\"", "echo \"refn = $&refn\""]
        analysis = ".control\n" + "\n".join(lines) + "\n.endc"
        output = self._run("margin", self._deck("margin", temp,
                                                drift.circuit(code, 0.0, vcm=vcm, thr=thr), analysis))
        return read_margin(output)

    def drain_peak(self, temp, vcm, code, thr, vin, net):
        """Peak of a comparator net through one decision."""
        node = f"v(xdut.xcmp.{net})"
        self.saves = (node,)
        self.probe = f"vecmax({node})"
        try:
            self.decide(temp, code, vin, vcm=vcm, thr=thr)
        finally:
            self.saves = ()
            self.probe = None
        return self.probed

    def device(self, temp, gate, drain):
        """Threshold and overdrive of one reference device at a gate and drain voltage."""
        deck = DEVICE.format(title=f"{self.title}, reference device", header=self.header,
                             temp=temp, gate=gate, drain=drain)
        return read_device(self._run("device", deck), gate)


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def measure_range(bench, temp, vcm):
    """Trip points at both ends of the threshold, each beside its base at THR 0."""
    points = bench.references(temp, POINTS, vcm)

    def search(key, guess, window):
        code, thr = key
        trip, _ = drift.find_trip(lambda vin: bench.decide(temp, code, vin, vcm=vcm, thr=thr),
                                  guess, window)
        return trip

    trips = {}
    gains = {}
    guess = GAIN_GUESS * (points[HIGH_BASE] - points[(drift.MID_CODE, 0)])
    trips[HIGH_BASE] = search(HIGH_BASE, guess, FIRST_WINDOW)
    guess = trips[HIGH_BASE] + GAIN_GUESS * (points[HIGH_END] - points[HIGH_BASE])
    trips[HIGH_END] = search(HIGH_END, guess, GAIN_WINDOW)
    gains["threshold"] = (trips[HIGH_END] - trips[HIGH_BASE]) / (points[HIGH_END] - points[HIGH_BASE])

    guess = trips[HIGH_BASE] + gains["threshold"] * (points[LOW_BASE] - points[HIGH_BASE])
    trips[LOW_BASE] = search(LOW_BASE, guess, FAR_WINDOW)
    gains["trim"] = (trips[HIGH_BASE] - trips[LOW_BASE]) / (points[HIGH_BASE] - points[LOW_BASE])
    guess = trips[LOW_BASE] + gains["trim"] * (points[LOW_END] - points[LOW_BASE])
    trips[LOW_END] = search(LOW_END, guess, LOW_WINDOW)
    return trips, gains


def measure_margin(bench, temp, vcm, net, trip):
    """REFN below the VCM source, and the reference device's overdrive over its
    drain peak, with both arrays at their high ends."""
    code, thr = HIGH_END
    levels = bench.margin(temp, vcm, code, thr)
    peak = bench.drain_peak(temp, vcm, code, thr, trip, net)
    device = bench.device(temp, levels["refn"], peak)
    return {"refn_below_vcm": levels["vcm_source"] - levels["refn"], "refn": levels["refn"],
            "peak": peak, "vth": device["vth"],
            "ratio": overdrive_ratio(levels["refn"], device["vth"], peak)}


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        temp = float(os.environ["SIGNOFF_TEMP"])
        vcm = float(os.environ["SIGNOFF_VCM"])
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
        bench = Bench(os.environ["SIGNOFF_HEADER"], netlist,
                      Path.cwd() / "spice" / "horvik_analog.spice", folder,
                      float(os.environ["SIGNOFF_VDD"]))
    except (KeyError, ValueError) as error:
        print(f"threshold_ends: missing or unreadable setting {error}", file=sys.stderr)
        print("range_pos_mv = failed")
        return 1

    try:
        net = reference_drain(netlist.read_text())
        trips, gains = measure_range(bench, temp, vcm)
        margin = measure_margin(bench, temp, vcm, net, trips[HIGH_END])
    except (OSError, NetlistError, drift.SimulationError) as error:
        print(f"threshold_ends: {error}", file=sys.stderr)
        print("range_pos_mv = failed")
        return 1

    print(f"range_pos_mv = {(trips[HIGH_END] - trips[HIGH_BASE]) * 1e3:.4f}")
    print(f"range_neg_mv = {(trips[LOW_BASE] - trips[LOW_END]) * 1e3:.4f}")
    for name, key in (("high_base", HIGH_BASE), ("high_end", HIGH_END),
                      ("low_base", LOW_BASE), ("low_end", LOW_END)):
        print(f"trip_{name}_mv = {trips[key] * 1e3:.4f}")
    print(f"gain_threshold = {gains['threshold']:.4f}")
    print(f"gain_trim = {gains['trim']:.4f}")
    print(f"refn_below_vcm_mv = {margin['refn_below_vcm'] * 1e3:.4f}")
    print(f"refn_mv = {margin['refn'] * 1e3:.4f}")
    print(f"reference_drain_peak_mv = {margin['peak'] * 1e3:.4f}")
    print(f"reference_vth_mv = {margin['vth'] * 1e3:.4f}")
    print(f"reference_overdrive_ratio = {margin['ratio']:.4f}")
    print(f"decisions = {bench.decisions}")
    print(f"repeats = {bench.repeats}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
