#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# model.py : model parameters from block runs, model code against transistors
# ------------------------------------------------------------------------------

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import drift

COMPARATOR = "horvik_comparator"
MODEL_IMAGE = Path("build") / "rtl" / "horvik_model_tb.vvp"
OFFSET_WINDOW = 16e-3
GAIN_WINDOW = 2e-3
OVERDRIVE = 1e-3
PERIOD = 10e-6
PROBE_MATCH = 1e-9

# pins of the analog top, before and after THR[5:0], and the field of THR5
# on the XDUT line
OLD_TOP_PINS = 15
TOP_PINS = 21
THR5_FIELD = 13


class ModelError(Exception):
    pass


# ------------------------------------------------------------------------------
# Parameters
# ------------------------------------------------------------------------------

def parameters(references, offset, trip_high, delay, currents):
    """Model parameters in mV, ns and nA from the transistor figures in volts.

    references maps (code, half) to REFP - REFN. The mean of the 63 steps of
    the code sweep is its end-to-end change over 63, and G is the input trip
    change from mid code to the top code over the reference change.
    """
    for key in ((0, 1), (32, 1), (63, 1), (32, 0)):
        if key not in references:
            raise ModelError(f"no reference at code {key[0]}, HALF {key[1]}")
    span = references[(63, 1)] - references[(32, 1)]
    if span <= 0:
        raise ModelError(f"REFP - REFN falls from mid code to the top code ({span:.3g} V)")
    step = (references[(63, 1)] - references[(0, 1)]) / 63
    return {
        "OFFSET_MV": offset * 1e3,
        "STEP_MV":   step * 1e3,
        "GAIN":      (trip_high - offset) / span,
        "HALF_MV":   (references[(32, 0)] - references[(32, 1)]) * 1e3,
        "DELAY_NS":  delay * 1e9,
        "IVDD_NA":   currents["ivdd"] * 1e9,
        "IVCM_NA":   currents["ivcm"] * 1e9,
    }


def model_trip(values, code, half):
    """Trip point of the model in mV, as the model's equation reads."""
    trip = values["OFFSET_MV"] + values["GAIN"] * values["STEP_MV"] * (code - drift.MID_CODE)
    return trip if half else trip + values["GAIN"] * values["HALF_MV"]


def probe_device(netlist_text):
    """ngspice path of the delvto of the first comparator device on CINP."""
    inside = False
    for line in netlist_text.splitlines():
        fields = line.split()
        if not fields:
            continue
        if fields[0].lower() == ".subckt":
            inside = len(fields) > 1 and fields[1] == COMPARATOR
        elif fields[0].lower() == ".ends":
            inside = False
        elif inside and fields[0][0] in "xX" and len(fields) > 5 and fields[2] == "CINP" \
                and fields[5].startswith("sg13_lv_"):
            kind = fields[5].lower()
            return f"@n.xdut.xcmp.{fields[0].lower()}.n{kind}[delvto]"
    raise ModelError(f"no {COMPARATOR} device has its gate on CINP")


# ------------------------------------------------------------------------------
# Model run
# ------------------------------------------------------------------------------

MODEL_FIGURES = ("final_code", "final_trim", "cal_cycles", "residual_mv")


def read_model(text):
    """Figures of the model run, each printed exactly once."""
    try:
        figures = drift.read_figures(text, list(MODEL_FIGURES))
    except drift.SimulationError as error:
        raise ModelError(f"model run: {error}") from None
    code = figures["final_code"]
    if code != int(code) or not 0 <= code <= 63:
        raise ModelError(f"model run: final code {code} is not a 6-bit code")
    figures["final_code"] = int(code)
    return figures


def run_model(values, image=MODEL_IMAGE, vvp="vvp"):
    if not Path(image).is_file():
        raise ModelError(f"{image} is missing; make rtl builds it")
    arguments = [vvp, "-n", str(image)] + [f"+{name}={value:.6g}" for name, value in values.items()]
    result = subprocess.run(arguments, capture_output=True, text=True)
    if result.returncode != 0:
        raise ModelError(f"model run exited with {result.returncode}: {result.stderr.strip()[:200]}")
    return read_model(result.stdout)


# ------------------------------------------------------------------------------
# Transistor runs
# ------------------------------------------------------------------------------

REFERENCES = """\
.control
{points}
.endc"""

POINT = """\
alter vhalf dc = {half_level:.4f}
{codes}
op
let dv_{code}_{half} = v(xdut.refp) - v(xdut.refn)
echo "dv_{code}_{half} = $&dv_{code}_{half}"
{extra}destroy"""

ACTIVITY = """\
.tran 20n 20.3u 0 10n
.save v(clk) v(dout) i(vsupply) i(vvcm)
.control
run
meas tran tclk_rise when v(clk) = {mid} rise=2
meas tran tout_rise when v(dout) = {mid} rise=1 from=10u
meas tran tclk_fall when v(clk) = {mid} rise=3
meas tran tout_fall when v(dout) = {mid} fall=1 from=20u
meas tran ivdd avg i(vsupply) from=10.1u to=20.1u
let delay_rise = tout_rise - tclk_rise
let delay_fall = tout_fall - tclk_fall
let ivdd_out = -ivdd
echo "delay_rise = $&delay_rise"
echo "delay_fall = $&delay_fall"
echo "ivdd = $&ivdd_out"
.endc"""


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def tie_threshold(circuit):
    """The bench circuit with the analog top's THR[5:0] pins on ground.

    drift's circuit may still carry the top's old port list without THR, in
    which case the six pins are added after CODE0.
    """
    lines = circuit.splitlines()
    found = [index for index, line in enumerate(lines) if line.split()[:1] == ["XDUT"]]
    if len(found) != 1:
        raise ModelError(f"{len(found)} XDUT lines in the bench circuit, expected one")
    fields = lines[found[0]].split()
    pins = len(fields) - 2
    if fields[-1] != "horvik_analog" or pins not in (OLD_TOP_PINS, TOP_PINS):
        raise ModelError(f"XDUT line not read as the analog top: {lines[found[0]]}")
    end = THR5_FIELD + (6 if pins == TOP_PINS else 0)
    fields[THR5_FIELD:end] = ["0"] * 6
    lines[found[0]] = " ".join(fields)
    return "\n".join(lines) + "\n"


class ModelBench(drift.Bench):
    title = "Horvik model parameters"

    def __init__(self, header, netlist, dac, top, folder, vdd, ngspice="ngspice"):
        super().__init__(header, netlist, top, folder, vdd, ngspice)
        self.dac = dac

    # The DAC composite must come ahead of the analog top that instances it.
    def _deck(self, title, temp, circuit, analysis):
        return (f"{self.title}, {title}\n"
                f".include {self.header}\n.include {self.netlist}\n"
                f".include {self.dac}\n.include {self.top}\n"
                f".temp {temp}\n\n{tie_threshold(circuit)}\n{analysis}\n.end\n")

    def references(self, temp):
        """REFP - REFN at codes 0, 32 and 63 with HALF high, 32 with HALF low,
        the VCM current at code 32 with HALF low, and the probed threshold."""
        circuit = drift.circuit(drift.MID_CODE, 0.0, cal=0, half=1)
        points = []
        for code, half in ((0, 1), (32, 1), (63, 1), (32, 0)):
            codes = "\n".join(f"alter vcode{bit[1]} dc = {value * self.vdd:.4f}"
                              for bit, value in drift.code_bits(code).items())
            extra = ""
            if (code, half) == (32, 0):
                extra = ("let ivcm = i(vvcm)\necho \"ivcm = $&ivcm\"\n"
                         f"let probe = {self.probe}\necho \"probe = $&probe\"\n")
            points.append(POINT.format(half_level=half * self.vdd, codes=codes, code=code,
                                       half=half, extra=extra))
        output = self._run(f"references_{temp:g}",
                           self._deck(f"references at {temp:g} C", temp, circuit,
                                      REFERENCES.format(points="\n".join(points))))
        names = ["dv_0_1", "dv_32_1", "dv_63_1", "dv_32_0", "ivcm", "probe"]
        figures = drift.read_figures(output, names)
        references = {(0, 1): figures["dv_0_1"], (32, 1): figures["dv_32_1"],
                      (63, 1): figures["dv_63_1"], (32, 0): figures["dv_32_0"]}
        return references, figures["ivcm"], figures["probe"]

    def activity(self, temp, trip):
        """Delay at 1 mV of overdrive both ways, and the supply current over
        the clock period that holds the rising decision."""
        low, high = trip - OVERDRIVE, trip + OVERDRIVE
        circuit = drift.circuit(drift.MID_CODE, 0.0)
        circuit = re.sub(r"^VINP .*$", f"VINP INPS 0 PWL(0 {{vcm + {low / 2:.9e}}} 5.1u "
                         f"{{vcm + {low / 2:.9e}}} 5.2u {{vcm + {high / 2:.9e}}} 15.1u "
                         f"{{vcm + {high / 2:.9e}}} 15.2u {{vcm + {low / 2:.9e}}})",
                         circuit, flags=re.M)
        circuit = re.sub(r"^VINN .*$", f"VINN INNS 0 PWL(0 {{vcm - {low / 2:.9e}}} 5.1u "
                         f"{{vcm - {low / 2:.9e}}} 5.2u {{vcm - {high / 2:.9e}}} 15.1u "
                         f"{{vcm - {high / 2:.9e}}} 15.2u {{vcm - {low / 2:.9e}}})",
                         circuit, flags=re.M)
        output = self._run("activity", self._deck("delay and current", temp, circuit,
                                                  ACTIVITY.format(mid=self.vdd / 2)))
        figures = drift.read_figures(output, ["delay_rise", "delay_fall", "ivdd"])
        for name in ("delay_rise", "delay_fall"):
            if not 0 < figures[name] < PERIOD / 2:
                raise drift.SimulationError(f"{name} of {figures[name]:.3g} s is not a decision")
        return max(figures["delay_rise"], figures["delay_fall"]), figures["ivdd"]


def measure(bench, temp):
    """Model parameters and the transistors' code, on one netlist and seed."""
    references, ivcm, probe_params = bench.references(temp)

    offset, _ = drift.find_trip(
        lambda vin: bench.decide(temp, drift.MID_CODE, vin, cal=0, half=1), 0.0, OFFSET_WINDOW)
    guess = offset + drift.GAIN_GUESS * (references[(63, 1)] - references[(32, 1)])
    trip_high, _ = drift.find_trip(
        lambda vin: bench.decide(temp, drift.HIGH_CODE, vin, cal=0, half=1), guess, GAIN_WINDOW)

    provisional = parameters(references, offset, trip_high, 0.0, {"ivdd": 0.0, "ivcm": ivcm})
    delay, ivdd = bench.activity(temp, model_trip(provisional, drift.MID_CODE, 0) * 1e-3)
    values = parameters(references, offset, trip_high, delay, {"ivdd": ivdd, "ivcm": -ivcm})

    code = drift.sar(lambda trial: bench.decide(temp, trial, 0.0, cal=1, half=1))
    return values, code, probe_params, bench.probed


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    temp = float(os.environ["SIGNOFF_TEMP"])
    spice = Path.cwd() / "spice"
    bench = ModelBench(os.environ["SIGNOFF_HEADER"], netlist, spice / "horvik_dac.spice",
                       spice / "horvik_analog.spice", folder, float(os.environ["SIGNOFF_VDD"]))
    try:
        bench.probe = probe_device(netlist.read_text())
        values, code, probe_params, probe_search = measure(bench, temp)
        if probe_search is None or abs(probe_params - probe_search) > PROBE_MATCH:
            raise ModelError(f"the probed threshold shift differs between the runs: "
                             f"{probe_params} and {probe_search}")
    except (OSError, ModelError, drift.SimulationError) as error:
        print(f"model: {error}", file=sys.stderr)
        print("code_error = failed")
        return 1

    print(f"offset_mv = {values['OFFSET_MV']:.4f}")
    print(f"step_mv = {values['STEP_MV']:.4f}")
    print(f"gain = {values['GAIN']:.4f}")
    print(f"half_mv = {values['HALF_MV']:.4f}")
    print(f"delay_ns = {values['DELAY_NS']:.3f}")
    print(f"ivdd_na = {values['IVDD_NA']:.2f}")
    print(f"ivcm_na = {values['IVCM_NA']:.2f}")
    print(f"vt_shift_params_mv = {probe_params * 1e3:.5f}")
    print(f"vt_shift_search_mv = {probe_search * 1e3:.5f}")
    print(f"code_transistors = {code - drift.MID_CODE}")
    try:
        model = run_model(values)
    except (OSError, ModelError) as error:
        print(f"model: {error}", file=sys.stderr)
        print("code_error = failed")
        return 1
    print(f"code_model = {model['final_code'] - drift.MID_CODE}")
    print(f"code_error = {abs(model['final_code'] - code)}")
    print(f"model_residual_mv = {model['residual_mv']:.4f}")
    print(f"model_cal_cycles = {model['cal_cycles']:.0f}")
    print(f"decisions = {bench.decisions}")
    print(f"repeats = {bench.repeats}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
