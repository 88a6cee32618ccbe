# ------------------------------------------------------------------------------
# test_threshold_ends.py : known answers for the threshold-ends bench
# ------------------------------------------------------------------------------

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import drift  # noqa: E402
import threshold_ends  # noqa: E402

SCHEMATIC = """\
.subckt horvik_comparator CLKI CINP CINN REFP REFN SB RB VDD VSS
XM1  XS   CINP VSS VSS sg13_lv_nmos w=4u   l=2u   ng=1
XM2  XS   REFN VSS VSS sg13_lv_nmos w=4u   l=2u   ng=1
XM3  XR   REFP VSS VSS sg13_lv_nmos w=4u   l=2u   ng=1
XM4  XR   CINN VSS VSS sg13_lv_nmos w=4u   l=2u   ng=1
.ends horvik_comparator
"""

# as Magic writes it: fingers numbered, drain and source swapped on X41
EXTRACTED = """\
* horvik_comparator, extracted by Magic
.subckt horvik_input_switch INP INN VCM CAL CINP CINN VDD VSS
X3 a_10_20# REFN VSS VSS sg13_lv_nmos w=1u l=0.5u
.ends
.subckt horvik_comparator CLKI CINP CINN REFP REFN SB RB VDD VSS
X28 xr REFP VSS VSS sg13_lv_nmos ad=1.36p w=4u l=2u pre_layout=0
X29 xs CINP VSS VSS sg13_lv_nmos ad=1.36p w=4u l=2u pre_layout=0
X41 VSS REFN xs VSS sg13_lv_nmos ad=1.36p w=4u l=2u pre_layout=0
Cw31 REFN xs 1.4619e-16
.ends
"""


# ------------------------------------------------------------------------------
# Drain net of the reference device
# ------------------------------------------------------------------------------

def test_drain_of_the_schematic():
    assert threshold_ends.reference_drain(SCHEMATIC) == "xs"


def test_drain_of_the_extracted_netlist_with_swapped_ends():
    # the switch's device on REFN lies in another cell and is not taken
    assert threshold_ends.reference_drain(EXTRACTED) == "xs"


def test_drain_renamed_by_extraction_is_found_by_its_connections():
    text = EXTRACTED.replace(" xs ", " a_512_88# ")
    assert threshold_ends.reference_drain(text) == "a_512_88#"


def test_fingers_on_one_drain_are_one_device():
    text = EXTRACTED.replace("Cw31", "X42 a VSS xs VSS sg13_lv_nmos w=4u l=2u\nX43 xs REFN VSS VSS "
                                     "sg13_lv_nmos w=4u l=2u\nCw31")
    assert threshold_ends.reference_drain(text) == "xs"


@pytest.mark.parametrize("text", [
    SCHEMATIC.replace("XM2  XS   REFN", "XM2  XS   REFQ"),
    SCHEMATIC.replace("horvik_comparator", "horvik_other"),
    SCHEMATIC.replace("XM2  XS   REFN VSS", "XM2  XS   REFN XT"),
    SCHEMATIC.replace("XM3  XR   REFP", "XM3  XR   REFN"),
])
def test_unread_reference_device_fails(text):
    with pytest.raises(threshold_ends.NetlistError):
        threshold_ends.reference_drain(text)


# ------------------------------------------------------------------------------
# Margin figures and ngspice output
# ------------------------------------------------------------------------------

DEVICE_LOG = """\
Circuit: horvik threshold ends, reference device

Doing analysis at TEMP = 0.000000 and TNOM = 27.000000

No. of Data Rows : 1
vth = 0.237282
vgt = 0.174718
Note: Simulation executed from .control section
"""

MARGIN_LOG = """\
Circuit: horvik threshold ends, margin

No. of Data Rows : 1
vcm_source = 0.5
refn = 0.4121
"""


def test_overdrive_ratio_known_answer():
    # (0.412 - 0.262) / 0.05
    assert threshold_ends.overdrive_ratio(0.412, 0.262, 0.05) == pytest.approx(3.0)
    assert threshold_ends.overdrive_ratio(0.412, 0.262, 0.1) == pytest.approx(1.5)
    assert threshold_ends.overdrive_ratio(0.262, 0.412, 0.05) == pytest.approx(-3.0)


@pytest.mark.parametrize("vds", [0.0, -0.01])
def test_drain_that_never_rises_fails(vds):
    with pytest.raises(drift.SimulationError):
        threshold_ends.overdrive_ratio(0.412, 0.262, vds)


def test_device_known_answer():
    figures = threshold_ends.read_device(DEVICE_LOG, 0.412)
    assert figures["vth"] == pytest.approx(0.237282)
    assert figures["vgt"] == pytest.approx(0.174718)


@pytest.mark.parametrize("text, vgs", [
    (DEVICE_LOG, 0.41),
    (DEVICE_LOG.replace("vgt =", "vgt_x ="), 0.412),
    (DEVICE_LOG.replace("0.237282", "nan"), 0.412),
    (DEVICE_LOG.replace("vgt = 0.174718", "vgt = 0.17#4718"), 0.412),
    (DEVICE_LOG + "vth = 0.2\n", 0.412),
    ("Error: no such vector @n.xprobe.nsg13_lv_nmos[vth]\n", 0.412),
])
def test_unread_or_inconsistent_device_fails(text, vgs):
    with pytest.raises(drift.SimulationError):
        threshold_ends.read_device(text, vgs)


def test_margin_known_answer():
    figures = threshold_ends.read_margin(MARGIN_LOG)
    assert figures["vcm_source"] - figures["refn"] == pytest.approx(0.0879)


@pytest.mark.parametrize("text", [
    MARGIN_LOG.replace("refn =", "ref ="),
    MARGIN_LOG.replace("0.4121", "0.41.21"),
    "",
])
def test_unread_margin_fails(text):
    with pytest.raises(drift.SimulationError):
        threshold_ends.read_margin(text)


# ------------------------------------------------------------------------------
# Searches on an ideal comparator
# ------------------------------------------------------------------------------

STEP = 1.3e-3


class IdealBench:
    """REFP - REFN moves by STEP a trim or threshold code, and the trip by gain
    times that, plus an offset. The gain may fall off towards both ends."""

    def __init__(self, offset=1.6e-3, gain=0.80, bow=0.0):
        self.offset = offset
        self.gain = gain
        self.bow = bow
        self.decisions = 0
        self.repeats = 0
        self.calls = []

    def dv(self, code, thr):
        return STEP * (code - 32 + thr)

    def trip(self, code, thr):
        dv = self.dv(code, thr)
        return self.offset + self.gain * dv * (1 - self.bow * (dv / 0.04) ** 2)

    def references(self, temp, points, vcm=None):
        return {(code, thr): self.dv(code, thr) for _, code, thr in points}

    def decide(self, temp, code, vin, cal=0, half=0, supply=None, vcm=None, thr=0):
        self.decisions += 1
        self.calls.append((temp, code, thr, vcm))
        return vin > self.trip(code, thr)


@pytest.mark.parametrize("offset, gain, bow", [(1.6e-3, 0.80, 0.0), (-4.1e-3, 0.95, 0.0),
                                               (6.3e-3, 0.91, 0.0), (0.0, 0.80, 0.05)])
def test_range_known_answer(offset, gain, bow):
    bench = IdealBench(offset, gain, bow)
    trips, _ = threshold_ends.measure_range(bench, 0.0, 0.5)
    for key, trip in trips.items():
        assert trip == pytest.approx(bench.trip(*key), abs=0.03e-3)
    positive = trips[threshold_ends.HIGH_END] - trips[threshold_ends.HIGH_BASE]
    negative = trips[threshold_ends.LOW_BASE] - trips[threshold_ends.LOW_END]
    if bow == 0.0:
        assert positive == pytest.approx(gain * 31 * STEP, abs=0.06e-3)
        assert negative == pytest.approx(gain * 32 * STEP, abs=0.06e-3)
    assert positive > 0 and negative > 0
    assert all(call[3] == 0.5 for call in bench.calls)


def test_range_takes_one_decision_a_step():
    bench = IdealBench()
    threshold_ends.measure_range(bench, 0.0, 0.5)
    # 9 from +/-8 mV, 7 from +/-2 mV, 5 from +/-0.8 mV and 4 from +/-0.4 mV, to 0.05 mV
    assert bench.decisions == 25


def test_range_searches_both_ends_of_both_arrays():
    bench = IdealBench()
    threshold_ends.measure_range(bench, 0.0, 0.5)
    assert {(code, thr) for _, code, thr, _ in bench.calls} == {(63, 0), (63, 31), (0, 0), (0, -32)}


class MarginBench:
    def __init__(self):
        self.calls = []

    def margin(self, temp, vcm, code, thr):
        self.calls.append(("margin", code, thr))
        return {"vcm_source": vcm, "refn": 0.412}

    def drain_peak(self, temp, vcm, code, thr, vin, net):
        self.calls.append(("peak", code, thr, vin, net))
        return 0.05

    def device(self, temp, gate, drain):
        self.calls.append(("device", gate, drain))
        return {"vth": 0.262, "vgt": gate - 0.262}


def test_margin_at_both_high_ends():
    bench = MarginBench()
    margin = threshold_ends.measure_margin(bench, 0.0, 0.5, "xs", 38e-3)
    assert margin["refn_below_vcm"] == pytest.approx(0.088)
    assert margin["ratio"] == pytest.approx(3.0)
    assert bench.calls == [("margin", 63, 31), ("peak", 63, 31, 38e-3, "xs"),
                           ("device", 0.412, 0.05)]


# ------------------------------------------------------------------------------
# Simulator runs
# ------------------------------------------------------------------------------

def fake_ngspice(tmp_path, text, code=0):
    """A stand-in for ngspice that prints one text and keeps the last deck."""
    script = tmp_path / "fake_ngspice"
    script.write_text("\n".join([
        "#!/usr/bin/env python3", "import shutil, sys",
        f"shutil.copy(sys.argv[-1], {str(tmp_path / 'last.sp')!r})",
        f"print({text!r})", f"sys.exit({code})"]) + "\n")
    script.chmod(0o755)
    return str(script)


DECISION = "end_time = 2.5e-07\ndout = 1.08\nvdd_end = 1.08\nprobe = 0.0473\n"


def test_drain_peak_saves_and_reads_the_net(tmp_path):
    bench = threshold_ends.Bench("h", "c", "t", tmp_path, 1.08, ngspice=fake_ngspice(tmp_path, DECISION))
    assert bench.drain_peak(0.0, 0.5, 63, 31, 38e-3, "xs") == pytest.approx(0.0473)
    deck = (tmp_path / "last.sp").read_text()
    assert ".save v(dout) v(vdd) v(xdut.xcmp.xs)" in deck
    assert "let probe = vecmax(v(xdut.xcmp.xs))" in deck
    assert "VTHR5   THR5  0 {vdd*0}" in deck and "VTHR0   THR0  0 {vdd*1}" in deck
    assert "VCODE5  CODE5 0 {vdd*1}" in deck and ".param vcm=0.5\n" in deck
    assert bench.probe is None and bench.saves == () and bench.decisions == 1


@pytest.mark.parametrize("text", [DECISION.replace("probe =", "probe_x ="),
                                  DECISION.replace("2.5e-07", "1.2e-07"),
                                  DECISION.replace("0.0473", "nan")])
def test_drain_peak_from_a_failed_run_fails(tmp_path, text):
    bench = threshold_ends.Bench("h", "c", "t", tmp_path, 1.08, ngspice=fake_ngspice(tmp_path, text))
    with pytest.raises(drift.SimulationError):
        bench.drain_peak(0.0, 0.5, 63, 31, 38e-3, "xs")
    assert bench.probe is None and bench.saves == ()


def test_device_deck_biases_one_reference_device(tmp_path):
    bench = threshold_ends.Bench("corner.lib", "c", "t", tmp_path, 1.08,
                                 ngspice=fake_ngspice(tmp_path, DEVICE_LOG))
    assert bench.device(0.0, 0.412, 0.05)["vth"] == pytest.approx(0.237282)
    deck = (tmp_path / "last.sp").read_text()
    assert ".include corner.lib\n" in deck and ".temp 0.0\n" in deck
    assert "VGATE  GATE  0 0.412000" in deck and "VDRAIN DRAIN 0 0.050000" in deck
    assert "XPROBE DRAIN GATE 0 0 sg13_lv_nmos w=4u l=2u" in deck


def test_margin_deck_holds_both_arrays_at_their_high_end(tmp_path):
    bench = threshold_ends.Bench("h", "c", "t", tmp_path, 1.08, ngspice=fake_ngspice(tmp_path, MARGIN_LOG))
    assert bench.margin(0.0, 0.5, 63, 31)["refn"] == pytest.approx(0.4121)
    deck = (tmp_path / "last.sp").read_text()
    assert "VTHR5   THR5  0 {vdd*0}" in deck and "VCODE0  CODE0 0 {vdd*1}" in deck
    assert "let vcm_source = v(vcms)" in deck and "\nop\n" in deck


def test_simulator_exit_fails(tmp_path):
    bench = threshold_ends.Bench("h", "c", "t", tmp_path, 1.08,
                                 ngspice=fake_ngspice(tmp_path, MARGIN_LOG, code=1))
    with pytest.raises(drift.SimulationError):
        bench.margin(0.0, 0.5, 63, 31)


def test_command_fails_without_its_settings(tmp_path):
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "threshold_ends.py")], cwd=ROOT,
                          env={"SIGNOFF_DIR": str(tmp_path), "PATH": "/usr/bin:/bin"},
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert "range_pos_mv = failed" in done.stdout
    assert "threshold_ends:" in done.stderr
