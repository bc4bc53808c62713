import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
DELAY_CELL = "sg13g2_dlygate4sd3_1"
DELAY_NS = 0.4


def kit_models():
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        pytest.fail("PDK_ROOT is not set")
    folder = Path(pdk_root) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog"
    if not folder.is_dir():
        pytest.fail(f"no cell models in {folder}")
    return folder


def cell_library(destination):
    """Copy the kit's cell models in a form that Icarus compiles.

    Icarus rejects the specify blocks, which hold zero delays only, so they
    are removed, and the delayed copies of the inputs that their timing checks
    drive become plain wires. The delay cell gets a fixed delay instead,
    because the testbench checks the order of the phases at each clock edge.
    """
    text = (kit_models() / "sg13g2_stdcell.v").read_text()
    text = re.sub(r"\bspecify\b.*?\bendspecify\b", "", text, flags=re.S)

    def plain_wires(match):
        names = re.findall(r"delayed_(\w+)", match.group(0))
        return match.group(0) + "".join(f"\n\tassign delayed_{n} = {n};" for n in names)

    text = re.sub(r"wire delayed_[^;]*;", plain_wires, text)
    pattern = rf"(module {DELAY_CELL}\b.*?)\bbuf \(X, A\);(.*?endmodule)"
    text, count = re.subn(pattern, rf"\1buf #({DELAY_NS}) (X, A);\2", text, flags=re.S)
    assert count == 1, f"{DELAY_CELL} model not found"
    cells = destination / "cells.v"
    cells.write_text(text)
    return [cells, kit_models() / "sg13g2_udp.v"]


def simulate(design, folder):
    iverilog = shutil.which("iverilog")
    vvp = shutil.which("vvp")
    if iverilog is None or vvp is None:
        pytest.fail("iverilog or vvp not found on PATH")

    image = folder / "phasegen_tb.vvp"
    sources = [ROOT / "tests/phasegen_tb.sv", design] + cell_library(folder)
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
