import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

DELAY_CELL = "sg13g2_dlygate4sd3_1"
DELAY_NS = 0.4


def kit_models():
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise RuntimeError("PDK_ROOT is not set")
    folder = Path(pdk_root) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog"
    if not folder.is_dir():
        raise RuntimeError(f"no cell models in {folder}")
    return folder


def write_cells(destination):
    """Write the kit's cell models in a form that Icarus compiles, and return their paths.

    Icarus rejects the specify blocks, which hold zero delays only, so they are removed, and the
    delayed copies of the inputs that their timing checks drive become plain wires. The delay
    cell gets a fixed delay instead, because the phase order at each clock edge depends on it.
    """
    text = (kit_models() / "sg13g2_stdcell.v").read_text()
    text = re.sub(r"\bspecify\b.*?\bendspecify\b", "", text, flags=re.S)

    def plain_wires(match):
        names = re.findall(r"delayed_(\w+)", match.group(0))
        return match.group(0) + "".join(f"\n\tassign delayed_{n} = {n};" for n in names)

    text = re.sub(r"wire delayed_[^;]*;", plain_wires, text)
    pattern = rf"(module {DELAY_CELL}\b.*?)\bbuf \(X, A\);(.*?endmodule)"
    text, count = re.subn(pattern, rf"\1buf #({DELAY_NS}) (X, A);\2", text, flags=re.S)
    if count != 1:
        raise RuntimeError(f"{DELAY_CELL} model not found")

    destination = Path(destination)
    destination.mkdir(parents=True, exist_ok=True)
    cells = destination / "cells.v"
    cells.write_text(text)
    return [cells, kit_models() / "sg13g2_udp.v"]


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise RuntimeError(f"{name} not found on PATH")
    return path


def compile_image(sources, top, work):
    """Compile the sources on the kit's cell models into an Icarus image named after the top
    module, keep the compiler's output in iverilog.log, and return the image."""
    work = Path(work).resolve()
    cells = write_cells(work)
    image = work / f"{top}.vvp"
    done = subprocess.run([tool("iverilog"), "-g2012", "-o", str(image), "-s", top]
                          + [str(path) for path in [*sources, *cells]],
                          capture_output=True, text=True, timeout=300)
    (work / "iverilog.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise RuntimeError(f"iverilog failed:\n{done.stdout}{done.stderr}")
    return image


def main():
    parser = argparse.ArgumentParser(description="Kit cell models for Icarus")
    parser.add_argument("folder", help="where cells.v is written")
    arguments = parser.parse_args()
    try:
        paths = write_cells(arguments.folder)
    except RuntimeError as error:
        print(f"icarus_cells: {error}", file=sys.stderr)
        return 1
    print(" ".join(str(path) for path in paths))
    return 0


if __name__ == "__main__":
    sys.exit(main())
