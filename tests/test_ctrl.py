# ------------------------------------------------------------------------------
# test_ctrl.py : controller benches in Icarus and synthesis in Yosys
# ------------------------------------------------------------------------------

import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CONTROLLER = ROOT / "rtl" / "horvik_ctrl.sv"
SLICER_LOGIC = ROOT / "tb" / "horvik_slicer_logic.sv"
MODEL = ROOT / "model" / "horvik_slicer_model.sv"
CONTROL_BENCH = ROOT / "tb" / "horvik_ctrl_model_tb.sv"
TIMEOUT = 300


class BenchError(Exception):
    pass


# ------------------------------------------------------------------------------
# Running a bench
# ------------------------------------------------------------------------------

def simulate(sources, top, workdir):
    """Compile with Icarus and run; a compile failure raises, a failed check does not."""
    image = Path(workdir) / f"{top}.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-s", top, "-o", str(image), *map(str, sources)],
                              capture_output=True, text=True, timeout=TIMEOUT)
    if compiled.returncode != 0:
        raise BenchError(f"iverilog failed: {compiled.stderr.strip()}")
    run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=TIMEOUT)
    return run.returncode, run.stdout + run.stderr


def summary(output):
    """(passed, failed) from the bench's last summary line."""
    found = re.findall(r"^(\d+) passed, (\d+) failed$", output, re.MULTILINE)
    if not found:
        raise BenchError("no summary line")
    passed, failed = found[-1]
    return int(passed), int(failed)


def figure(output, name):
    found = re.findall(rf"^{name} = (\d+)$", output, re.MULTILINE)
    if len(found) != 1:
        raise BenchError(f"{name} printed {len(found)} times")
    return int(found[0])


def mutant(tmp_path, source, original, replacement):
    """A copy of source with one fragment replaced; the fragment must exist."""
    text = source.read_text()
    assert text.count(original) == 1, f"{original!r} not found once in {source.name}"
    copy = tmp_path / source.name
    copy.write_text(text.replace(original, replacement))
    return copy


# ------------------------------------------------------------------------------
# Controller bench
# ------------------------------------------------------------------------------

def assert_bench_passes(sources, top, tmp_path):
    code, output = simulate(sources, top, tmp_path)
    passed, failed = summary(output)
    assert failed == 0, output
    assert passed >= 100
    assert figure(output, "checks") == passed
    assert figure(output, "failures") == 0
    assert code == 0


def test_controller_bench_passes(tmp_path):
    assert_bench_passes([CONTROLLER, ROOT / "tb" / "horvik_ctrl_tb.sv"], "horvik_ctrl_tb", tmp_path)


@pytest.mark.parametrize("original, replacement", [
    ("code[bit_index] <= keep;", "code[bit_index] <= ~keep;"),
    ("(votes >= 3'd2)", "(votes >= 3'd3)"),
    ("WAIT_CYCLES = 32", "WAIT_CYCLES = 31"),
    ("{~code[5], code[4:0]}", "code"),
    ("assign enable = ~cal_done;", "assign enable = 1'b1;"),
    ("half     <= 1'b0;", "half     <= 1'b1;"),
])
def test_controller_bench_catches_faults(tmp_path, original, replacement):
    broken = mutant(tmp_path, CONTROLLER, original, replacement)
    code, output = simulate([broken, ROOT / "tb" / "horvik_ctrl_tb.sv"], "horvik_ctrl_tb", tmp_path)
    passed, failed = summary(output)
    assert failed > 0
    assert figure(output, "failures") == failed
    assert code != 0


# ------------------------------------------------------------------------------
# Controller bench around the model
# ------------------------------------------------------------------------------

def test_control_bench_passes(tmp_path):
    assert_bench_passes([CONTROLLER, MODEL, CONTROL_BENCH], "horvik_ctrl_model_tb", tmp_path)


# The bench exits 0 with failed checks, because sign-off reads its failures.
@pytest.mark.parametrize("original, replacement", [
    ("if (!calibrating) trip = trip + gain", "trip = trip + gain"),
    ("real'($signed(threshold))", "real'(threshold)"),
    ("trip = trip + gain * step_mv * real'", "trip = trip + 2.0 * gain * step_mv * real'"),
    ("trip = trip + gain * step_mv * real'", "trip = trip - gain * step_mv * real'"),
    ("decision = (vdiff_mv > trip_mv(code, half, cal, thr));",
     "decision = (vdiff_mv > trip_mv(code, half, cal, 6'b000000));"),
    (" || (cal === 1'b0 && (^thr) === 1'bx)", ""),
    ("(cal === 1'b0 && (^thr) === 1'bx)", "((^thr) === 1'bx)"),
])
def test_control_bench_catches_threshold_faults(tmp_path, original, replacement):
    broken = mutant(tmp_path, MODEL, original, replacement)
    code, output = simulate([CONTROLLER, broken, CONTROL_BENCH], "horvik_ctrl_model_tb", tmp_path)
    passed, failed = summary(output)
    assert failed > 0
    assert figure(output, "failures") == failed
    assert figure(output, "checks") == passed + failed


def test_control_bench_catches_a_controller_fault(tmp_path):
    broken = mutant(tmp_path, CONTROLLER, "(votes >= 3'd2)", "(votes >= 3'd3)")
    code, output = simulate([broken, MODEL, CONTROL_BENCH], "horvik_ctrl_model_tb", tmp_path)
    assert summary(output)[1] > 0
    assert figure(output, "failures") > 0


# ------------------------------------------------------------------------------
# Reset test
# ------------------------------------------------------------------------------

def test_reset_leaves_no_unknown(tmp_path):
    code, output = simulate([CONTROLLER, ROOT / "tb" / "horvik_ctrl_reset_tb.sv"], "horvik_ctrl_reset_tb", tmp_path)
    assert figure(output, "unknowns") == 0, output
    assert code == 0


def test_reset_counts_a_flop_without_reset(tmp_path):
    broken = mutant(tmp_path, CONTROLLER, "      cal_done <= 1'b0;\n    end else if (run)", "    end else if (run)")
    code, output = simulate([broken, ROOT / "tb" / "horvik_ctrl_reset_tb.sv"], "horvik_ctrl_reset_tb", tmp_path)
    assert figure(output, "unknowns") == 1
    assert code != 0


# ------------------------------------------------------------------------------
# Slicer bench logic
# ------------------------------------------------------------------------------

def test_slicer_logic_passes(tmp_path):
    sources = [CONTROLLER, SLICER_LOGIC, ROOT / "tb" / "horvik_slicer_logic_tb.sv"]
    code, output = simulate(sources, "horvik_slicer_logic_tb", tmp_path)
    passed, failed = summary(output)
    assert failed == 0, output
    assert passed >= 30
    assert code == 0


def test_slicer_logic_catches_swapped_bisection(tmp_path):
    broken = mutant(tmp_path, SLICER_LOGIC, "diff_code_now <= diff_code_now - step;", "diff_code_now <= diff_code_now + step;")
    code, output = simulate([CONTROLLER, broken, ROOT / "tb" / "horvik_slicer_logic_tb.sv"],
                            "horvik_slicer_logic_tb", tmp_path)
    assert summary(output)[1] > 0
    assert code != 0


def test_slicer_logic_catches_a_move_left_on(tmp_path):
    broken = mutant(tmp_path, SLICER_LOGIC, "                supply_move_now <= 1'b0;\n                vcm_move_now    <= 1'b1;",
                    "                vcm_move_now    <= 1'b1;")
    code, output = simulate([CONTROLLER, broken, ROOT / "tb" / "horvik_slicer_logic_tb.sv"],
                            "horvik_slicer_logic_tb", tmp_path)
    assert "move out of its phases" in output
    assert code != 0


def test_slicer_logic_catches_a_hold_row_from_zero(tmp_path):
    broken = mutant(tmp_path, SLICER_LOGIC, "    diff_code_now   <= center;\n    supply_move_now <= 1'b1;",
                    "    diff_code_now   <= '0;\n    supply_move_now <= 1'b1;")
    code, output = simulate([CONTROLLER, broken, ROOT / "tb" / "horvik_slicer_logic_tb.sv"],
                            "horvik_slicer_logic_tb", tmp_path)
    assert "row 0 starts at 0 codes" in output
    assert code != 0


@pytest.mark.parametrize("original, replacement, message", [
    ("if (last_vote_next) thr_now <= THR_ZERO;", "", "THR 31 when CAL falls"),
    ("controller.count[1:0] == 2'd2", "controller.count[1:0] == 2'd1", "2 votes of the search with THR zero"),
    ("#(CLOCK_LOW_NS - SETUP_NS - 1)", "#(CLOCK_LOW_NS - SETUP_NS)", "THR moved 2499.000 ns before the edge"),
    ("if (threshold_cases_level) begin", "if (1'b1) begin", "never wanted"),
    ("thr_now       <= THR_CASE;", "thr_now       <= THR_HIGH;", "reads with another THR than their phase's"),
    ("* SETUP_SCALE / SETUP_DIVISOR", "* (SETUP_SCALE + 1) / SETUP_DIVISOR", "set-up 0: input"),
])
def test_slicer_logic_catches_threshold_faults(tmp_path, original, replacement, message):
    broken = mutant(tmp_path, SLICER_LOGIC, original, replacement)
    code, output = simulate([CONTROLLER, broken, ROOT / "tb" / "horvik_slicer_logic_tb.sv"],
                            "horvik_slicer_logic_tb", tmp_path)
    assert message in output
    assert code != 0


def test_slicer_logic_has_one_root(tmp_path):
    image = tmp_path / "slicer.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(image), str(CONTROLLER), str(SLICER_LOGIC)],
                   check=True, timeout=TIMEOUT)
    roots = re.findall(r'^S_\w+ \.scope module, "(\w+)" "\w+" [\d ]+;$', image.read_text(), re.MULTILINE)
    assert roots == ["horvik_slicer_logic"]


# ------------------------------------------------------------------------------
# Inputs that must fail
# ------------------------------------------------------------------------------

def test_missing_source_fails(tmp_path):
    with pytest.raises(BenchError, match="iverilog failed"):
        simulate([tmp_path / "absent.sv", ROOT / "tb" / "horvik_ctrl_tb.sv"], "horvik_ctrl_tb", tmp_path)


def test_output_without_summary_fails():
    with pytest.raises(BenchError, match="no summary"):
        summary("12 passed\nfailures = 0\n")


def test_figure_printed_twice_fails():
    with pytest.raises(BenchError, match="printed 2 times"):
        figure("unknowns = 0\nunknowns = 0\n", "unknowns")


# ------------------------------------------------------------------------------
# Synthesis
# ------------------------------------------------------------------------------

def test_controller_synthesises(tmp_path):
    script = f"read_slang {CONTROLLER}; synth -top horvik_ctrl; stat"
    done = subprocess.run(["yosys", "-q", "-p", script, "-l", str(tmp_path / "yosys.log")],
                          capture_output=True, text=True, timeout=TIMEOUT)
    assert done.returncode == 0, done.stderr
    log = (tmp_path / "yosys.log").read_text()
    cells = dict((name, int(count)) for count, name in re.findall(r"^\s+(\d+)\s+(\$_\w+_)$", log, re.MULTILINE))
    flops = sum(count for name, count in cells.items() if name.startswith(("$_DFF", "$_SDFF", "$_DFFE")))
    latches = sum(count for name, count in cells.items() if name.startswith("$_DLATCH"))
    assert 18 <= flops <= 30
    assert latches == 1
