# ------------------------------------------------------------------------------
# test_model_bench.py : known answers for the model bench's figures
# ------------------------------------------------------------------------------

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))

import drift  # noqa: E402
import model  # noqa: E402

REFERENCES = {(0, 1): -0.0400, (32, 1): 0.0, (63, 1): 0.0378, (32, 0): 0.0006}
CURRENTS = {"ivdd": 480e-9, "ivcm": 165e-9}


def known():
    return model.parameters(REFERENCES, -4e-3, -4e-3 + 0.9 * 0.0378, 9.6e-9, CURRENTS)


# ------------------------------------------------------------------------------
# Parameters
# ------------------------------------------------------------------------------

def test_parameters_known_answer():
    values = known()
    assert values["OFFSET_MV"] == pytest.approx(-4.0)
    assert values["STEP_MV"] == pytest.approx(77.8 / 63, rel=1e-6)
    assert values["GAIN"] == pytest.approx(0.9, rel=1e-6)
    assert values["HALF_MV"] == pytest.approx(0.6, rel=1e-6)
    assert values["DELAY_NS"] == pytest.approx(9.6)
    assert values["IVDD_NA"] == pytest.approx(480.0)
    assert values["IVCM_NA"] == pytest.approx(165.0)


def test_parameters_need_every_reference():
    references = dict(REFERENCES)
    del references[(32, 0)]
    with pytest.raises(model.ModelError):
        model.parameters(references, 0.0, 0.03, 1e-9, CURRENTS)


def test_parameters_refuse_a_falling_reference():
    references = dict(REFERENCES)
    references[(63, 1)] = -0.01
    with pytest.raises(model.ModelError):
        model.parameters(references, 0.0, 0.03, 1e-9, CURRENTS)


def test_model_trip_rises_with_code_and_with_half_low():
    values = known()
    step = values["GAIN"] * values["STEP_MV"]
    assert model.model_trip(values, 32, 1) == pytest.approx(-4.0)
    assert model.model_trip(values, 35, 1) == pytest.approx(-4.0 + 3 * step)
    assert model.model_trip(values, 29, 1) == pytest.approx(-4.0 - 3 * step)
    assert model.model_trip(values, 32, 0) == pytest.approx(-4.0 + 0.9 * 0.6)


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

TIED = ("XDUT INP INN VCM CLK CAL HALF CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 "
        "0 0 0 0 0 0 DOUT VDD 0 horvik_analog")


def xdut_lines(text):
    return [line for line in text.splitlines() if line.startswith("XDUT")]


def test_deck_includes_the_dac_ahead_of_the_top(tmp_path):
    bench = model.ModelBench("corner.lib", "sample.spice", "horvik_dac.spice", "horvik_analog.spice",
                             tmp_path, 1.2)
    deck = bench._deck("decision 1", 27, drift.circuit(40, 1e-3, cal=1, half=1), ".op")
    includes = [line.split()[1] for line in deck.splitlines() if line.startswith(".include")]
    assert includes == ["corner.lib", "sample.spice", "horvik_dac.spice", "horvik_analog.spice"]
    assert xdut_lines(deck) == [TIED]
    assert deck.startswith("Horvik model parameters, decision 1\n")
    assert "VCODE3  CODE3 0 {vdd*1}" in deck
    assert ".temp 27\n" in deck and deck.endswith(".op\n.end\n")


OLD_TOP = "XDUT INP INN VCM CLK CAL HALF CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 DOUT VDD 0 horvik_analog"
NEW_TOP = ("XDUT INP INN VCM CLK CAL HALF CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 "
           "THR5 THR4 THR3 THR2 THR1 THR0 DOUT VDD 0 horvik_analog")


@pytest.mark.parametrize("line", [OLD_TOP, NEW_TOP])
def test_tie_threshold_grounds_the_threshold_pins(line):
    circuit = f"VCAL CAL 0 1.2\n{line}\nCDOUT DOUT 0 20f\n"
    assert model.tie_threshold(circuit) == f"VCAL CAL 0 1.2\n{TIED}\nCDOUT DOUT 0 20f\n"


@pytest.mark.parametrize("circuit", [
    "VCAL CAL 0 1.2\n* " + NEW_TOP + "\n",
    NEW_TOP + "\n" + NEW_TOP + "\n",
    NEW_TOP.replace(" CODE0 ", " ") + "\n",
    OLD_TOP.replace(" CODE0 ", " ") + "\n",
    NEW_TOP.replace("horvik_analog", "horvik_top") + "\n",
])
def test_tie_threshold_refuses_an_unread_top(circuit):
    with pytest.raises(model.ModelError):
        model.tie_threshold(circuit)


# ------------------------------------------------------------------------------
# Probed device
# ------------------------------------------------------------------------------

def test_probe_device_is_the_first_comparator_device_on_cinp():
    text = (CASES / "model_comparator.spice").read_text()
    assert model.probe_device(text) == "@n.xdut.xcmp.x4.nsg13_lv_nmos[delvto]"


def test_probe_device_missing_fails():
    text = (CASES / "model_comparator.spice").read_text().replace("CINP XS", "CINN XS")
    with pytest.raises(model.ModelError):
        model.probe_device(text)


# ------------------------------------------------------------------------------
# Model run output
# ------------------------------------------------------------------------------

def test_read_model_known_answer():
    figures = model.read_model((CASES / "model_run_good.log").read_text())
    assert figures["final_code"] == 35
    assert figures["cal_cycles"] == 58
    assert figures["residual_mv"] == pytest.approx(0.172)


def test_read_model_garbled_fails():
    with pytest.raises(model.ModelError):
        model.read_model((CASES / "model_run_garbled.log").read_text())


def test_read_model_missing_figure_fails():
    text = (CASES / "model_run_good.log").read_text().replace("cal_cycles = 58\n", "")
    with pytest.raises(model.ModelError):
        model.read_model(text)


def test_read_model_refuses_a_code_outside_six_bits():
    text = (CASES / "model_run_good.log").read_text().replace("= 35", "= 64")
    with pytest.raises(model.ModelError):
        model.read_model(text)


def test_run_model_without_image_fails(tmp_path):
    with pytest.raises(model.ModelError):
        model.run_model(known(), image=tmp_path / "missing.vvp")
