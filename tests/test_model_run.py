# ------------------------------------------------------------------------------
# test_model_run.py : calibration run of the controller with the model
# ------------------------------------------------------------------------------

import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SOURCES = [ROOT / "rtl" / "horvik_ctrl.sv", ROOT / "model" / "horvik_slicer_model.sv",
           ROOT / "tb" / "horvik_model_tb.sv"]
TIMEOUT = 120

FIGURES = {"OFFSET_MV": "-7.3", "STEP_MV": "1.32", "GAIN": "0.93", "HALF_MV": "0.66",
           "DELAY_NS": "10", "IVDD_NA": "450", "IVCM_NA": "250"}


@pytest.fixture(scope="module")
def image(tmp_path_factory):
    path = tmp_path_factory.mktemp("model") / "horvik_model_tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-s", "horvik_model_tb", "-o", str(path), *map(str, SOURCES)],
                   check=True, timeout=TIMEOUT)
    return path


def run(image, **changes):
    """Figures of one run; a value of None leaves that argument out."""
    figures = {**FIGURES, **changes}
    arguments = [f"+{name}={value}" for name, value in figures.items() if value is not None]
    done = subprocess.run(["vvp", "-n", str(image), *arguments], capture_output=True, text=True,
                          timeout=TIMEOUT)
    printed = dict(re.findall(r"^(\w+) = (\S+)$", done.stdout, re.MULTILINE))
    return done.returncode, printed, done.stdout + done.stderr


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

# Input step 0.93 x 1.32 = 1.2276 mV. At -7.3 mV the last code below zero is
# 37 (trip -1.162 mV), and the half cell adds 0.6138 mV after CAL_DONE.
def test_negative_offset(image):
    code, printed, output = run(image)
    assert code == 0, output
    assert printed["final_code"] == "37"
    assert printed["final_trim"] == "5"
    assert printed["cal_cycles"] == "58"
    assert float(printed["residual_signed_mv"]) == pytest.approx(-0.5481, abs=0.002)
    assert float(printed["residual_mv"]) == pytest.approx(0.5481, abs=0.002)
    assert float(printed["ivdd_na"]) == pytest.approx(450.0)
    assert float(printed["ivcm_na"]) == pytest.approx(250.0)


def test_positive_offset(image):
    code, printed, output = run(image, OFFSET_MV="7.3")
    assert code == 0, output
    assert printed["final_code"] == "26"
    assert printed["final_trim"] == "-6"
    assert float(printed["residual_signed_mv"]) == pytest.approx(0.5482, abs=0.002)


# Doubling the gain halves the distance in codes from mid scale.
def test_gain_scales_the_step(image):
    code, printed, output = run(image, GAIN="1.86")
    assert code == 0, output
    assert printed["final_code"] == "34"


def test_beyond_the_range(image):
    code, printed, output = run(image, OFFSET_MV="-100")
    assert code == 0, output
    assert printed["final_code"] == "63"
    assert float(printed["residual_signed_mv"]) == pytest.approx(-100 + 31 * 1.2276 + 0.6138, abs=0.002)


# ------------------------------------------------------------------------------
# Inputs that must fail
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("name", sorted(FIGURES))
def test_missing_figure_fails(image, name):
    code, printed, output = run(image, **{name: None})
    assert code != 0
    assert "final_code" not in printed
    assert f"+{name} missing" in output


@pytest.mark.parametrize("changes", [{"OFFSET_MV": "abc"}, {"STEP_MV": "1.3x"}, {"GAIN": ""},
                                     {"GAIN": "-0.9"}, {"DELAY_NS": "6000"}, {"HALF_MV": "nan"}])
def test_garbled_figure_fails(image, changes):
    code, printed, output = run(image, **changes)
    assert code != 0
    assert "final_code" not in printed


def test_trip_out_of_reach_fails(image):
    code, printed, output = run(image, OFFSET_MV="400")
    assert code != 0
    assert "residual_mv" not in printed
