#!/usr/bin/env python3
import argparse
import json
import math
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

FLOW = Path(__file__).resolve().parent
CONFIG = FLOW / "config.mk"
STAGE = Path("ihp-sg13g2") / "phasegen" / "base"
CORNERS = ("slow", "fast")
THREADS = 2
FLOW_TIMEOUT = 3600
STA_TIMEOUT = 300

# OpenSTA reports an unconstrained design as a slack of 1e30.
LARGEST_SLACK_NS = 1.0e6


class FlowError(Exception):
    pass


# REPORTS

def route_violations(metrics_text, drc_report_text):
    """Detailed-route DRC count and antenna nets from the route stage's metrics, with the DRC count
    checked against the router's own report."""
    try:
        metrics = json.loads(metrics_text)
    except json.JSONDecodeError as error:
        raise FlowError(f"route metrics unreadable: {error}") from error
    counts = {}
    for key in ("detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets"):
        value = metrics.get(key) if isinstance(metrics, dict) else None
        if type(value) is not int or value < 0:
            raise FlowError(f"route metric {key} missing or not a count: {value!r}")
        counts[key] = value
    drc = counts["detailedroute__route__drc_errors"]
    listed = sum(1 for line in drc_report_text.splitlines() if line.startswith("violation type:"))
    if listed != drc:
        raise FlowError(f"route metrics give {drc} DRC violations, the DRC report lists {listed}")
    return drc, counts["detailedroute__antenna__violating__nets"]


def parse_slack(log):
    """Worst setup and hold slack, in ns, from the output of slack.tcl."""
    slack = {}
    for check in ("setup", "hold"):
        lines = [line for line in log.splitlines() if line.split()[:1] == [f"{check}_ns"]]
        if len(lines) != 1:
            raise FlowError(f"{len(lines)} {check} slack lines in the STA log")
        fields = lines[0].split()
        try:
            value = float(fields[1]) if len(fields) == 2 else math.nan
        except ValueError:
            value = math.nan
        if not math.isfinite(value) or abs(value) >= LARGEST_SLACK_NS:
            raise FlowError(f"no timed {check} path or garbled slack: {lines[0]!r}")
        slack[check] = value
    return slack


def worst_slack(slacks):
    """Least slack over corners and checks, given as {corner: {check: ns}}."""
    values = [value for checks in slacks.values() for value in checks.values()]
    if not values:
        raise FlowError("no slack figures")
    return min(values)


def parse_taps(log):
    """Number of delay cells on the walk down the line, and the tap pins in line order, as
    taps.tcl lists them."""
    counts = re.findall(r"^delay cells (\d+)$", log, re.M)
    taps = [line.split(maxsplit=1)[1] for line in log.splitlines() if line.startswith("tap ")]
    if len(counts) != 1 or len(taps) < 2:
        raise FlowError(f"line walk unreadable: {len(counts)} cell counts and {len(taps)} taps")
    return int(counts[0]), taps


def tap_arrivals(report_text, taps):
    """Arrival at each tap, in ns, from a JSON path report through the last tap."""
    try:
        checks = json.loads(report_text)["checks"]
        points = checks[0]["source_path"] if len(checks) == 1 else None
    except (json.JSONDecodeError, KeyError, TypeError, IndexError) as error:
        raise FlowError(f"path report unreadable: {error}") from error
    if points is None:
        raise FlowError(f"{len(checks)} paths in a tap report")
    arrivals = []
    for tap in taps:
        found = [point["arrival"] for point in points if point.get("pin") == tap]
        if len(found) != 1 or not isinstance(found[0], (int, float)):
            raise FlowError(f"tap {tap} not once on the path")
        arrivals.append(found[0] * 1e9)
    return arrivals


def tap_delays(arrivals):
    delays = [later - earlier for earlier, later in zip(arrivals, arrivals[1:])]
    if min(delays) <= 0:
        raise FlowError(f"taps out of order: {arrivals}")
    return delays


def tap_figures(late, early):
    """Longest tap delays from the slow corner's late arrivals and shortest from the fast corner's
    early ones, worst of both clock edges, and the longest span from the first tap to the last.
    Each argument maps an edge to its tap arrivals in ns."""
    slow = [tap_delays(arrivals) for arrivals in late.values()]
    fast = [tap_delays(arrivals) for arrivals in early.values()]
    if len({len(delays) for delays in slow + fast}) != 1:
        raise FlowError("tap counts differ between reports")
    figures = {}
    for number, delays in enumerate(zip(*slow), start=1):
        figures[f"slow_tap{number}_ns"] = max(delays)
    for number, delays in enumerate(zip(*fast), start=1):
        figures[f"fast_tap{number}_ns"] = min(delays)
    figures["slow_sequence_ns"] = max(sum(delays) for delays in slow)
    return figures


def instances(netlist):
    """Instance name and cell of every kit cell in a Verilog netlist."""
    found = {}
    for cell, name in re.findall(r"^\s*(sg13g2_\w+)\s+(\\\S+|[A-Za-z_][\w$]*)\s*\(", netlist, re.M):
        found[name.lstrip("\\")] = cell
    return found


def check_kept(synthesised, final):
    """Every cell that synthesis kept under an RTL name, registers included, must reach the routed
    netlist under the same name and as the same cell."""
    named = {
        name: cell
        for name, cell in instances(synthesised).items()
        if not name.startswith(("_", "$")) and not cell.startswith("sg13g2_tie")
    }
    if not any("$_DFF" in name for name in named):
        raise FlowError("no register keeps its RTL name in the synthesised netlist")
    if not any(cell == "sg13g2_dlygate4sd3_1" for cell in named.values()):
        raise FlowError("no delay cell in the synthesised netlist")
    routed = instances(final)
    problems = [
        f"{name} ({cell}) is {routed.get(name, 'missing')}"
        for name, cell in sorted(named.items())
        if routed.get(name) != cell
    ]
    if problems:
        raise FlowError("kept cells changed by the flow: " + ", ".join(problems))
    return len(named)


# RUN

def orfs_environment():
    environment = dict(os.environ)
    for variable in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL"):
        environment.pop(variable, None)
    return environment


def orfs(work, targets, log, timeout):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home:
        raise FlowError("FLOW_HOME is not set")
    command = [
        "make", "--no-print-directory", "-C", flow_home, f"DESIGN_CONFIG={CONFIG}",
        f"WORK_HOME={work}", f"NUM_CORES={THREADS}", *targets,
    ]
    with open(log, "w") as output:
        run = subprocess.run(command, stdout=output, stderr=subprocess.STDOUT,
                             env=orfs_environment(), timeout=timeout)
    if run.returncode != 0:
        raise FlowError(f"{' '.join(targets) or 'flow'} failed with {run.returncode}, see {log}")
    return Path(log).read_text()


def liberty_files(work):
    log = orfs(work, [f"print-{corner.upper()}_LIB_FILES" for corner in CORNERS],
               work / "liberty.log", 120)
    files = {}
    for corner in CORNERS:
        match = re.search(rf"^{corner.upper()}_LIB_FILES: *(\S+) *$", log, re.M)
        if match is None or not Path(match.group(1)).is_file():
            raise FlowError(f"no single {corner} Liberty file in the flow's configuration")
        files[corner] = match.group(1)
    return files


def sta(script, environment, log):
    sta_binary = shutil.which("sta")
    if sta_binary is None:
        raise FlowError("sta not found on PATH")
    run = subprocess.run([sta_binary, "-no_splash", "-exit", str(FLOW / script)],
                         capture_output=True, text=True, timeout=STA_TIMEOUT,
                         env=dict(os.environ, **environment))
    Path(log).write_text(run.stdout + run.stderr)
    # A warning from OpenSTA here is a parasitic or a constraint that did not apply.
    if run.returncode != 0 or re.search(r"^(Error|Warning)", run.stdout + run.stderr, re.M):
        raise FlowError(f"{script} failed or warned, see {log}")
    return run.stdout


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Phase generator through OpenROAD-flow-scripts")
    parser.add_argument("--work", default=os.environ.get("SIGNOFF_DIR"), help="flow's WORK_HOME")
    options = parser.parse_args(arguments)
    if not options.work:
        print("flow: no work folder (--work or SIGNOFF_DIR)", file=sys.stderr)
        return 1
    work = Path(options.work).resolve()
    work.mkdir(parents=True, exist_ok=True)
    for folder in ("logs", "objects", "reports", "results"):
        shutil.rmtree(work / folder, ignore_errors=True)

    started = time.monotonic()
    try:
        orfs(work, [], work / "flow.log", FLOW_TIMEOUT)
        results = work / "results" / STAGE
        reports = work / "reports" / STAGE
        logs = work / "logs" / STAGE

        drc, antenna = route_violations((logs / "5_2_route.json").read_text(),
                                        (reports / "5_route_drc.rpt").read_text())
        final = (results / "6_final.v").read_text()
        kept = check_kept((results / "1_2_yosys.v").read_text(), final)
        delay_cells = sum(cell == "sg13g2_dlygate4sd3_1" for cell in instances(final).values())

        libraries = liberty_files(work)
        slacks, taps = {}, {}
        for corner in CORNERS:
            out = work / f"sta_{corner}"
            out.mkdir(exist_ok=True)
            environment = {
                "FLOW_LIBERTY": libraries[corner],
                "FLOW_NETLIST": str(results / "6_final.v"),
                "FLOW_SPEF": str(results / "6_final.spef"),
                "FLOW_SDC": str(FLOW / "phasegen.sdc"),
                "FLOW_OUT": str(out),
            }
            slacks[corner] = parse_slack(sta("slack.tcl", environment, out / "slack.log"))
            walked, pins = parse_taps(sta("taps.tcl", environment, out / "taps.log"))
            if walked != delay_cells:
                raise FlowError(f"{walked} of {delay_cells} delay cells lie on the line")
            taps[corner] = {
                (edge, delay): tap_arrivals((out / f"taps_{edge}_{delay}.json").read_text(), pins)
                for edge in ("rise", "fall")
                for delay in ("min", "max")
            }
        late = {edge: taps["slow"][edge, "max"] for edge in ("rise", "fall")}
        early = {edge: taps["fast"][edge, "min"] for edge in ("rise", "fall")}
        line = tap_figures(late, early)
    except (FlowError, OSError, subprocess.TimeoutExpired) as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    # FIGURES
    print(f"flow run of {time.monotonic() - started:.0f} s, {kept} kept cells unchanged")
    print(f"route_drc = {drc}")
    print(f"antenna_nets = {antenna}")
    print(f"violations = {drc + antenna}")
    for corner in CORNERS:
        for check in ("setup", "hold"):
            print(f"{corner}_{check}_ns = {slacks[corner][check]:.4f}")
    print(f"slack_ns = {worst_slack(slacks):.4f}")
    for name, value in line.items():
        print(f"{name} = {value:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
