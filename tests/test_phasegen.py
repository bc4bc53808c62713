import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "rtl"))

from icarus_cells import write_cells  # noqa: E402


def simulate(design, folder):
    iverilog = shutil.which("iverilog")
    vvp = shutil.which("vvp")
    if iverilog is None or vvp is None:
        pytest.fail("iverilog or vvp not found on PATH")

    image = folder / "phasegen_tb.vvp"
    sources = [ROOT / "tests/phasegen_tb.sv", design] + write_cells(folder)
    compile_run = subprocess.run(
        [iverilog, "-g2012", "-o", str(image), "-s", "phasegen_tb"]
        + [str(path) for path in sources],
        capture_output=True,
        text=True,
        timeout=300,
    )
    assert compile_run.returncode == 0, compile_run.stdout + compile_run.stderr

    sim_run = subprocess.run(
        [vvp, "-n", str(image)],
        capture_output=True,
        text=True,
        timeout=600,
        cwd=folder,
    )
    log = sim_run.stdout + sim_run.stderr
    assert sim_run.returncode == 0, log
    errors = [line for line in log.splitlines() if re.search(r"error|fail", line, re.I)]
    assert not errors, "\n".join(errors)
    assert re.search(r"^PASS phasegen_tb$", log, re.M), log


def test_phasegen_rtl(tmp_path):
    simulate(ROOT / "rtl/phasegen.sv", tmp_path)


def test_phasegen_netlist(tmp_path):
    yosys = shutil.which("yosys")
    if yosys is None:
        pytest.fail("yosys not found on PATH")
    environment = dict(os.environ, TMPDIR="/tmp", PHASEGEN_BUILD=str(tmp_path))
    synthesis = subprocess.run(
        [yosys, "-q", "-c", "rtl/synth.tcl"],
        capture_output=True,
        text=True,
        timeout=600,
        cwd=ROOT,
        env=environment,
    )
    assert synthesis.returncode == 0, synthesis.stdout + synthesis.stderr
    simulate(tmp_path / "phasegen_netlist.v", tmp_path)
