#!/usr/bin/env python3
import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "rtl"))

from icarus_cells import compile_image, tool  # noqa: E402

TESTBENCH = Path(__file__).resolve().parent / "logic_tb.sv"
TOP = "logic_tb"
SHOWN_FAILURES = 20


class BenchError(Exception):
    pass


def parse_failures(log):
    """Failure count from the testbench's one summary line."""
    summaries = [line.strip() for line in log.splitlines() if line.startswith("failures")]
    if not summaries:
        raise BenchError("no summary line in the testbench log")
    if len(summaries) > 1:
        raise BenchError(f"{len(summaries)} summary lines in the testbench log")
    match = re.fullmatch(r"failures = (\d+)", summaries[0])
    if match is None:
        raise BenchError(f"garbled summary line {summaries[0]!r}")
    return int(match.group(1))


def run_bench(design, models, work):
    """Compile the testbench around the model and the phase generator, run it, return the log."""
    sources = [TESTBENCH, *models, design]
    for source in sources:
        if not Path(source).is_file():
            raise BenchError(f"no such source: {source}")

    work = Path(work)
    try:
        image = compile_image(sources, TOP, work)
    except RuntimeError as error:
        raise BenchError(f"compilation failed: {error}") from error
    try:
        vvp = tool("vvp")
    except RuntimeError as error:
        raise BenchError(str(error)) from error

    sim_run = subprocess.run(
        [vvp, "-n", str(image)],
        capture_output=True,
        text=True,
        timeout=600,
        cwd=work,
    )
    log = sim_run.stdout + sim_run.stderr
    (work / "logic_tb.log").write_text(log)
    if sim_run.returncode != 0:
        raise BenchError(f"vvp exited with {sim_run.returncode}:\n{log}")
    return log


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Phase generator testbench in Icarus")
    parser.add_argument("--design", default="rtl/phasegen.sv", help="phase generator, RTL or netlist")
    parser.add_argument("--model", nargs="+", default=["model/preamp.sv"], help="preamp model sources")
    parser.add_argument("--work", default=os.environ.get("SIGNOFF_DIR"), help="run folder")
    options = parser.parse_args(arguments)
    if not options.work:
        print("logic: no run folder (--work or SIGNOFF_DIR)", file=sys.stderr)
        return 1

    try:
        log = run_bench(Path(options.design), [Path(m) for m in options.model], options.work)
        failures = parse_failures(log)
    except (BenchError, subprocess.TimeoutExpired) as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1

    shown = [line for line in log.splitlines() if line.startswith("check failed")]
    for line in shown[:SHOWN_FAILURES]:
        print(line)
    if len(shown) > SHOWN_FAILURES:
        print(f"... {len(shown) - SHOWN_FAILURES} more in logic_tb.log")
    print(f"failures = {failures}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
