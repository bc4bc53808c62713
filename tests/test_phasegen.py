import contextlib
import importlib.util
import io
import os
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
MODEL = ROOT / "model" / "preamp.sv"

SPEC = importlib.util.spec_from_file_location("bench_logic", ROOT / "bench" / "logic.py")
logic = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(logic)


def run(*args):
    out, err = io.StringIO(), io.StringIO()
    with contextlib.redirect_stdout(out), contextlib.redirect_stderr(err):
        code = logic.main([str(arg) for arg in args])
    return code, out.getvalue(), err.getvalue()


def synthesise(folder):
    yosys = shutil.which("yosys")
    if yosys is None:
        pytest.fail("yosys not found on PATH")
    folder.mkdir()
    environment = dict(os.environ, TMPDIR="/tmp", PHASEGEN_BUILD=str(folder))
    synthesis = subprocess.run(
        [yosys, "-q", "-c", "rtl/synth.tcl"],
        capture_output=True,
        text=True,
        timeout=600,
        cwd=ROOT,
        env=environment,
    )
    assert synthesis.returncode == 0, synthesis.stdout + synthesis.stderr
    return folder / "phasegen_netlist.v"


# TESTBENCH ON THE RTL AND THE NETLIST

def test_bench_rtl(tmp_path):
    code, out, err = run("--design", ROOT / "rtl/phasegen.sv", "--model", MODEL, "--work", tmp_path)
    assert code == 0, err
    assert out.splitlines() == ["failures = 0"], out


def test_bench_netlist(tmp_path):
    netlist = synthesise(tmp_path / "synth")
    code, out, err = run("--design", netlist, "--model", MODEL, "--work", tmp_path / "run")
    assert code == 0, err
    assert out.splitlines() == ["failures = 0"], out


# SUMMARY LINE

def test_summary_of_a_failing_run():
    assert logic.parse_failures((CASES / "logic_failures.log").read_text()) == 2


def test_summary_of_a_clean_run():
    assert logic.parse_failures((CASES / "logic_pass.log").read_text()) == 0


@pytest.mark.parametrize("case", ["logic_no_summary.log", "logic_garbled.log", "logic_two_summaries.log"])
def test_bad_summary_fails(case):
    with pytest.raises(logic.BenchError):
        logic.parse_failures((CASES / case).read_text())


def test_empty_log_fails():
    with pytest.raises(logic.BenchError):
        logic.parse_failures("")


def test_missing_model_fails(tmp_path):
    code, out, err = run("--model", tmp_path / "absent.sv", "--work", tmp_path)
    assert code != 0
    assert "failures" not in out
    assert "absent.sv" in err


def test_compile_error_fails(tmp_path):
    broken = tmp_path / "broken.sv"
    broken.write_text("module preamp (input logic clk);\n  wire x = ;\nendmodule\n")
    code, out, err = run("--model", broken, "--work", tmp_path / "run")
    assert code != 0
    assert "failures" not in out
    assert "compilation failed" in err
