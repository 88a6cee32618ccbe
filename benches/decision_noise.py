#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# decision_noise.py : noise of one decision, estimated along the trajectory
# ------------------------------------------------------------------------------

# Every figure here is an estimate: the kit's white and flicker densities of each
# device, taken from its operating-point data along a noiseless trajectory at the
# trip point, weighted by the balanced method's adjoint and referred to the input.
# ngspice's transient itself carries no device noise. The flicker part is a slowly
# drifting offset over 1 Hz to 50 MHz, printed apart and kept out of the error rate.

import argparse
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "sizing"))

import balanced as method  # noqa: E402
import balanced_mc  # noqa: E402
import trajectory_noise as noise  # noqa: E402

# bit of the error rate, against the worst residual after calibration (slow)
BIT = 5e-3
RESIDUAL = 0.78e-3
DENSITY_TOLERANCE = 0.03
GAIN_TOLERANCE = 1e-6
PROBE_FREQUENCIES = tuple(10.0 ** power for power in range(10))

# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

TRAJECTORY = """\
.control
save {nodes} {saved}
alter vinp dc = {plus:.9e}
alter vinn dc = {minus:.9e}
tran 0.01n {stop:.3g}
wrdata trajectory.txt {nodes}
{sums}
wrdata devices.txt {columns}
{noise_sums}
wrdata noise.txt {noise_columns}
.endc
"""

# One device of each kind at a fixed bias, its drain current read through a
# current-controlled source of 1 Ohm, and the sampled nodes with the clock low.
PROBES = """\
VPGN  PGN  0 0.7 ac 1
VPDN  PDN  0 0.6
VPMN  PDN  PDNI 0
XPN   PDNI PGN 0 0 sg13_lv_nmos w=1u l=0.5u
HPN   PON  0 VPMN 1
VPGT  PGT  0 0.7 ac 1
VPDT  PDT  0 0.05
VPMT  PDT  PDTI 0
XPT   PDTI PGT 0 0 sg13_lv_nmos w=1u l=0.5u
HPT   POT  0 VPMT 1
VPGP  PGP  0 0.5 ac 1
VPDP  PDP  0 0.6
VPMP  PDP  PDPI 0
XPP   PDPI PGP VDD VDD sg13_lv_pmos w=2u l=0.5u
HPP   POP  0 VPMP 1
"""

CHECK = """\
.control
op
{prints}
noise v(pon) vpgn dec 1 1 1e9
setplot noise1
print onoise_spectrum
noise v(pot) vpgt dec 1 1 1e9
setplot noise3
print onoise_spectrum
noise v(pop) vpgp dec 1 1 1e9
setplot noise5
print onoise_spectrum
alter vinp ac = 1
noise v(cinp, cinn) vinp dec 10 1 10g
setplot noise8
echo "inputs_rms = $&onoise_total"
noise v(refp, refn) vinp dec 10 1 10g
setplot noise10
echo "references_rms = $&onoise_total"
.endc
"""

PROBE_DEVICES = {"pn": "n.xpn.nsg13_lv_nmos", "pt": "n.xpt.nsg13_lv_nmos", "pp": "n.xpp.nsg13_lv_pmos"}


def check_deck(header, netlist):
    prints = "\n".join(f"print @{device}[{quantity}]" for device in PROBE_DEVICES.values()
                       for quantity in ("sid", "sfl"))
    circuit = balanced_mc.CIRCUIT.format(vcm=balanced_mc.VCM, vref=balanced_mc.VREF)
    return (f"Horvik decision noise, densities and sampled nodes\n.include {header}\n.include {netlist}\n\n"
            f"{circuit}\n{PROBES}\n{CHECK.format(prints=prints)}\n.end\n")


# ------------------------------------------------------------------------------
# Readings
# ------------------------------------------------------------------------------

PRINTED = re.compile(r"^@(\S+)\[(\w+)\]\s*=\s*(\S+)\s*$", re.M)
SPECTRUM = re.compile(r"^\d+\s+(\S+)\s+(\S+)\s*$", re.M)
ECHOED = re.compile(r"^(inputs_rms|references_rms) = (\S+)\s*$", re.M)


def number(text, what):
    try:
        value = float(text)
    except ValueError as error:
        raise balanced_mc.SimulationError(f"{what}: {text} is not a number") from error
    if not math.isfinite(value):
        raise balanced_mc.SimulationError(f"{what} is not a number")
    return value


def read_check(text):
    """Densities, spectra and sampled-node noise of the check deck's log.

    Returns ({probe: {quantity: value}}, {probe: (frequencies, spectrum)},
    {"inputs_rms": V, "references_rms": V}).
    """
    densities = {probe: {} for probe in PROBE_DEVICES}
    names = {device.lower(): probe for probe, device in PROBE_DEVICES.items()}
    for device, quantity, value in PRINTED.findall(text):
        if device.lower() in names:
            densities[names[device.lower()]][quantity.lower()] = number(value, f"{device} {quantity}")
    for probe, found in densities.items():
        if set(found) != {"sid", "sfl"}:
            raise balanced_mc.SimulationError(f"probe {probe}: densities missing")
    blocks = re.split(r"(?m)^Index\s+frequency\s+onoise_spectrum\s*$", text)[1:]
    if len(blocks) != len(PROBE_DEVICES):
        raise balanced_mc.SimulationError(f"{len(blocks)} of {len(PROBE_DEVICES)} spectra were printed")
    spectra = {}
    for probe, block in zip(PROBE_DEVICES, blocks):
        rows = [(number(first, "frequency"), number(second, "spectrum")) for first, second in SPECTRUM.findall(block)]
        frequencies = np.array([row[0] for row in rows])
        if len(rows) != len(PROBE_FREQUENCIES) or np.any(np.abs(frequencies / PROBE_FREQUENCIES - 1) > 1e-6):
            raise balanced_mc.SimulationError(f"probe {probe}: spectrum lacks the frequencies of the deck")
        spectra[probe] = (frequencies, np.array([row[1] for row in rows]))
    sampled = {name: number(value, name) for name, value in ECHOED.findall(text)}
    if set(sampled) != {"inputs_rms", "references_rms"}:
        raise balanced_mc.SimulationError("sampled-node noise missing")
    return densities, spectra, sampled


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------


class NoiseBench(balanced_mc.Bench):
    def noise_vectors(self):
        """Saved white and flicker densities of every finger, and their sums by role."""
        saved, sums = [], []
        for role in method.KIT_ROLES:
            fingers = sorted(self.instances((role,)))
            if not fingers:
                raise balanced_mc.NetlistError(f"no instance for {role}")
            for quantity in noise.NOISE_QUANTITIES:
                vectors = [f"@n.xcore.{name.lower()}.nsg13_lv_{self.devices[name][0]}[{quantity}]"
                           for name in fingers]
                saved += vectors
                sums.append(f"let {role.lower()}_{quantity} = " + " + ".join(vectors))
        return saved, sums

    def noise_trajectory(self, trip):
        header, netlist = self._files("trajectory", (), 1)
        saved, sums = self.device_vectors()
        noise_saved, noise_sums = self.noise_vectors()
        nodes = " ".join(f"v({node})" for node in balanced_mc.NODES)
        control = TRAJECTORY.format(nodes=nodes, saved=" ".join(saved + noise_saved), sums="\n".join(sums),
                                    columns=" ".join(method.KIT_COLUMNS), noise_sums="\n".join(noise_sums),
                                    noise_columns=" ".join(noise.NOISE_COLUMNS),
                                    plus=balanced_mc.VCM + trip / 2, minus=balanced_mc.VCM - trip / 2, stop=30e-9)
        self._run("trajectory", balanced_mc.deck("trajectory without mismatch", header.name, netlist.name, control))
        return (method.read_trajectory(self.folder / "trajectory.txt"),
                method.read_devices(self.folder / "devices.txt"),
                noise.read_noise(self.folder / "noise.txt"))

    def check(self):
        header, netlist = self._files("check", (), 1)
        return read_check(self._run("check", check_deck(header.name, netlist.name)))


def main():
    parser = argparse.ArgumentParser(description="Noise of one decision along the balanced trajectory.")
    parser.add_argument("--schematic", default=str(ROOT / "spice/horvik_comparator.spice"),
                        help="comparator whose sizes the extracted roles must match")
    args = parser.parse_args()

    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    temperature = float(os.environ["SIGNOFF_TEMP"])
    try:
        bench = NoiseBench(folder, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                           os.environ["SIGNOFF_PROCESS"], vdd)
        design = method.read_netlist(args.schematic)
        balanced_mc.check_sizes(balanced_mc.finger_sizes(bench.devices, bench.roles), design)
        fit = method.load_fit(ROOT / "sizing/fit.json")

        # kit densities against .noise of one device, and the sampled nodes
        densities, spectra, sampled = bench.check()
        worst_density = max(noise.density_error(densities[probe]["sid"], densities[probe]["sfl"], *spectra[probe])
                            for probe in PROBE_DEVICES)
        if worst_density > DENSITY_TOLERANCE:
            raise ValueError(f"operating-point densities differ from .noise by {100 * worst_density:.1f} %")

        # trajectory at the trip point, weights and integrals
        nominal = bench.trip("nominal", (), 1, 0.0)
        trajectory, devices, densities_along = bench.noise_trajectory(nominal)
        caps = method.wire_caps(bench.text)
        offsets = method.kit_offsets(fit, design, trajectory, devices, vdd, caps=caps)
        same_window = noise.trajectory_weights(trajectory, devices, vdd, caps)
        if abs(same_window["m1_gain"] - offsets["pairs"]["M1/M4"]["gain_vt"]) > GAIN_TOLERANCE:
            raise ValueError("the weights differ from those of the balanced method")
        result = noise.decision_noise(trajectory, devices, densities_along, vdd, caps=caps)
        gain = offsets["pairs"]["M2/M3"]["gain_vt"]
        kt_c = noise.sampled_noise(sampled["inputs_rms"], sampled["references_rms"], gain)
        total = noise.rss([result["comparator"], kt_c])
        rate = noise.error_rate(BIT, RESIDUAL, total)
        capacitance = noise.sampled_capacitance(sampled["inputs_rms"], temperature)
    except (balanced_mc.SimulationError, balanced_mc.NetlistError, ValueError, KeyError, OSError) as error:
        print(f"decision_noise: {error}", file=sys.stderr)
        print("noise_mv = failed")
        return 1

    print(f"noise_mv = {1e3 * total:.4f}")
    print(f"comparator_mv = {1e3 * result['comparator']:.4f}")
    for pair, value in result["pairs"].items():
        print(f"{pair.replace('/', '').lower()}_mv = {1e3 * value:.4f}")
    print(f"ktc_mv = {1e3 * kt_c:.4f}")
    print(f"ktc_inputs_mv = {1e3 * sampled['inputs_rms']:.4f}")
    print(f"ktc_references_mv = {1e3 * sampled['references_rms']:.4f}")
    print(f"sampled_capacitance_pf = {1e12 * capacitance:.4f}")
    print(f"error_rate = {rate:.3e}")
    print(f"margin_sigma = {(BIT - RESIDUAL) / total:.3f}")
    print(f"flicker_mv = {1e3 * result['flicker']:.4f}")
    print(f"flicker_decade_mv = {1e3 * result['flicker_decade']:.4f}")
    print(f"reference_gain = {gain:.4f}")
    print(f"window_ns = {1e9 * (same_window['end'] - same_window['start']):.4f}")
    print(f"density_error_pct = {100 * worst_density:.3f}")
    print(f"nominal_trip_mv = {1e3 * nominal:.3f}")
    print(f"decisions = {bench.decisions}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
