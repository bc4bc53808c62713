#!/usr/bin/env python3
import concurrent.futures
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))

import spicedeck  # noqa: E402
from spicedeck import SpiceError  # noqa: E402

DECK = ROOT / "bench" / "system.sp"
LOOP = "foreach level 1 0"
RANGES = {"high": 1, "low": 0}
TIMEOUT = 3000  # s, each range at slow_cold on a loaded machine
MEASURE = ["bench/measure.py", "gain", "system_high.txt", "system_low.txt", "--freq", "1000",
           "--start", "5e-5", "--clock", "140000", "--drift", "--input", "0.03", "--high", "9.6",
           "--low", "0"]


def range_decks(text):
    """The composed deck once for each range, each running the trim search and then its own
    tone; the search is repeated so that the two transients can run side by side."""
    if text.count(LOOP) != 1:
        raise SpiceError(f"{DECK.name}: expected the line '{LOOP}' once")
    return {name: text.replace(LOOP, f"foreach level {level}") for name, level in RANGES.items()}


def trim_code(log, name):
    codes = re.findall(r"^trim code (\d)\s*$", log, re.M)
    if len(codes) != 1:
        raise SpiceError(f"system_{name}: {len(codes)} trim codes in its log")
    return int(codes[0])


def main():
    try:
        work, header, netlist = spicedeck.signoff_paths()
        spicedeck.write_spiceinit(work)
        decks = range_decks(spicedeck.compose(DECK, header, netlist))
        with concurrent.futures.ThreadPoolExecutor(max_workers=len(decks)) as pool:
            runs = {name: pool.submit(spicedeck.run_text, text, work, f"system_{name}", TIMEOUT)
                    for name, text in decks.items()}
            logs = {name: run.result() for name, run in runs.items()}
        codes = {name: trim_code(log, name) for name, log in logs.items()}
        if len(set(codes.values())) != 1:
            raise SpiceError(f"the two runs picked different trim codes {codes}")
    except (SpiceError, OSError) as error:
        print(f"system: {error}", file=sys.stderr)
        return 1

    print(f"trim_code = {codes['high']}")
    measure = subprocess.run([sys.executable, str(ROOT / MEASURE[0]), *MEASURE[1:]], cwd=work,
                             capture_output=True, text=True)
    sys.stdout.write(measure.stdout)
    sys.stderr.write(measure.stderr)
    return measure.returncode


if __name__ == "__main__":
    sys.exit(main())
