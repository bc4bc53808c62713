#!/usr/bin/env python3
import argparse
import csv
import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import extract  # noqa: E402
import icarus  # noqa: E402
from extract import MeasureError  # noqa: E402
from icarus import ModelError  # noqa: E402

RANGES = (("high", 1), ("low", 0))
FIRST_LEVEL = 0.010         # V rms output
LEVEL_STEP_DB = 0.5
THD_STOP = 3.0              # %
OVERLOAD = (1.0, 3.0)       # % THD
TONE_PERIODS = 3
SWITCH_LEVELS = (0.1, 0.25)  # V rms output in the high range
SWITCH_PHASES = 8
SWITCH_BEFORE = 2e-3        # s of tone in the first range
SWITCH_AFTER = 20e-3        # s recorded after the range pin changes
SWITCH_LATE = 5e-3          # s from range_hi to the later offset fit
RECOVERY_DB = 0.1


class Run:
    """A corner's model bench run: its parameter file, trim code and supply."""

    def __init__(self, runs, corner, kind):
        folder = Path(runs) / corner / "spec" / "model" / corner
        self.corner = corner
        self.parameters = extract.read_parameters(folder / "model_params.txt")
        try:
            log = (folder / "command.log").read_text()
        except OSError as error:
            raise MeasureError(f"no model bench run at {corner}: {error}")
        printed = extract.figures(log, ["trim_code", "gain_high_db", "gain_low_db"])
        self.code = int(printed["trim_code"])
        self.gain = {"high": printed["gain_high_db"], "low": printed["gain_low_db"]}
        self.work = Path(runs) / kind / corner
        self.image = icarus.compile_model(self.work)

    def run(self, name, **settings):
        return icarus.run_model(self.image, self.work, name, self.parameters, code=self.code, **settings)


# THD AGAINST LEVEL

def thd_sweep(run, label, level):
    """THD at 1 kHz from FIRST_LEVEL of output upwards in steps of the input, until THD_STOP.
    The noise is left out, because at the lowest levels it would fill the harmonics' bins."""
    gain = 10 ** (run.gain[label] / 20)
    points = []
    output = FIRST_LEVEL
    while True:
        amplitude = output * math.sqrt(2) / gain
        wave, _ = run.run(f"thd_{label}_{len(points)}", range=level, amplitude=f"{amplitude:.9e}", noise=0,
                          tone_at=icarus.SETTLED, stop=icarus.SETTLED + TONE_PERIODS * 1e-3,
                          record_from=icarus.SETTLED, sample_ns=1000)
        thd_pct, vout_mvrms = icarus.thd(wave, 1e3)
        points.append((vout_mvrms, thd_pct))
        if thd_pct > THD_STOP:
            return points
        if len(points) > 200:
            raise MeasureError(f"{run.corner} {label}: THD never reached {THD_STOP} %")
        output *= 10 ** (LEVEL_STEP_DB / 20)


def overload_mvrms(points, target):
    """Output level where THD first reaches target, interpolated in log THD against log level."""
    for (low_level, low_thd), (high_level, high_thd) in zip(points, points[1:]):
        if low_thd < target <= high_thd:
            fraction = math.log(target / low_thd) / math.log(high_thd / low_thd)
            return math.exp(math.log(low_level) + fraction * math.log(high_level / low_level))
    raise MeasureError(f"THD does not cross {target} % in the sweep")


def thd_at(points, level):
    """THD at an output level, interpolated in log THD against log level."""
    for (low_level, low_thd), (high_level, high_thd) in zip(points, points[1:]):
        if low_level <= level <= high_level:
            fraction = math.log(level / low_level) / math.log(high_level / low_level)
            return math.exp(math.log(low_thd) + fraction * math.log(high_thd / low_thd))
    raise MeasureError(f"the sweep does not reach {level} mVrms")


def thd_command(arguments):
    rows, table = [], []
    for corner in arguments.corners:
        run = Run(arguments.runs, corner, "thd")
        for label, level in RANGES:
            points = thd_sweep(run, label, level)
            rows += [(corner, label, f"{level_mv:.4f}", f"{thd_pct:.5f}") for level_mv, thd_pct in points]
            at_250 = thd_at(points, 250.0)
            table.append((corner, label, run.code, points[0][1], at_250,
                          *[overload_mvrms(points, target) for target in OVERLOAD]))
    csv_path = Path(arguments.csv)
    csv_path.parent.mkdir(parents=True, exist_ok=True)
    with open(csv_path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["corner", "range", "output_mvrms", "thd_pct"])
        writer.writerows(rows)
    print("| Corner | Range | Trim code | THD at 10 mVrms (%) | THD at 250 mVrms (%) "
          "| 1 % THD (mVrms) | 3 % THD (mVrms) |")
    print("|---|---|---|---|---|---|---|")
    for corner, label, code, first, at_250, one, three in table:
        print(f"| {corner} | {label} | {code} | {first:.4f} | {at_250:.3f} | {one:.0f} | {three:.0f} |")


# RANGE SWITCHING

def events(log, name):
    """Times of a testbench event ('settle 0 at T') in order, as (level, time)."""
    found = []
    for line in log.splitlines():
        parts = line.split()
        if len(parts) == 4 and parts[0] == name and parts[2] == "at":
            found.append((parts[1], float(parts[3])))
    return found


def period_amplitudes(time, value, start, freq=1e3, hop=1e-4):
    """Amplitude of the tone in each one-period window from start, with its offset, every hop.
    A linear drift is fitted as well, because an offset left by the change decays within a
    window at fast_hot and would otherwise leak into the tone."""
    result = []
    begin = start
    while begin + 1 / freq <= time[-1]:
        inside = (time >= begin) & (time <= begin + 1 / freq)
        phase = 2 * math.pi * freq * time[inside]
        drift = time[inside] - (begin + 0.5 / freq)
        basis = np.column_stack([np.sin(phase), np.cos(phase), np.ones_like(phase), drift])
        weights = np.linalg.lstsq(basis, value[inside], rcond=None)[0]
        result.append((begin + 1 / freq, math.hypot(weights[0], weights[1]), weights[2]))
        begin += hop
    if not result:
        raise MeasureError("the record holds no whole period after the switch")
    return result


def recovery_ms(amplitudes, reference, switch_at):
    """Time from the switch to the end of the first window after which every window holds the
    reference amplitude within RECOVERY_DB, or None if the last one does not."""
    inside = [abs(20 * math.log10(amplitude / reference)) <= RECOVERY_DB for _, amplitude, _ in amplitudes]
    if not inside[-1]:
        return None
    last_outside = max((index for index, ok in enumerate(inside) if not ok), default=-1)
    return (amplitudes[last_outside + 1][0] - switch_at) * 1e3


def steady_level(run, label, amplitude, cache={}):
    """Amplitude of the tone in a run that stays in one range."""
    key = (run.corner, label, amplitude)
    if key not in cache:
        wave, _ = run.run(f"steady_{label}_{amplitude * 1e6:.0f}", range=dict(RANGES)[label],
                          amplitude=f"{amplitude:.9e}", tone_at=icarus.SETTLED, stop=icarus.SETTLED + 3e-3,
                          record_from=icarus.SETTLED, sample_ns=1000)
        data = icarus.measure.read_table(str(wave), "time", 2)
        cache[key] = icarus.measure.fitted_tone(data[:, 0], data[:, 1], 1e3, icarus.SETTLED + 1e-3)[0]
    return cache[key]


def switching_case(run, start_label, output_level, phase_index):
    start_level = dict(RANGES)[start_label]
    other = "low" if start_label == "high" else "high"
    amplitude = output_level * math.sqrt(2) / 10 ** (run.gain["high"] / 20)
    tone_at = icarus.SETTLED
    switch_at = tone_at + SWITCH_BEFORE + phase_index / SWITCH_PHASES * 1e-3
    stop = switch_at + SWITCH_AFTER
    name = f"switch_{start_label}_{output_level * 1e3:.0f}_{phase_index}"
    wave, log = run.run(name, range=start_level, amplitude=f"{amplitude:.9e}", tone_at=tone_at,
                        switch_at=switch_at, stop=stop, record_from=switch_at - 1e-3, sample_ns=1000)
    data = icarus.measure.read_table(str(wave), "time", 2)
    time, value = data[:, 0], data[:, 1]

    if [event for event in events(log, "settle") if event[1] >= switch_at]:
        raise MeasureError(f"{name}: settle moved after the range pin")
    moves = [(level, at) for level, at in events(log, "range_hi") if at >= switch_at]
    if [level for level, _ in moves] != [str(1 - start_level)]:
        raise MeasureError(f"{name}: range_hi did not move once after the range pin: {moves}")
    change = moves[0][1]

    amplitudes = period_amplitudes(time, value, change)
    late = icarus.measure.window_offset(time, value, 1e3, change + SWITCH_LATE, 1)[0]
    change_phase = (360 * 1e3 * (change - tone_at)) % 360
    return {
        "direction": f"{start_label} to {other}",
        "level": output_level,
        "phase": change_phase,
        "delay_us": (change - switch_at) * 1e6,
        "offset_mv": amplitudes[0][2] * 1e3,
        "late_mv": late * 1e3,
        "recovery_ms": recovery_ms(amplitudes, steady_level(run, other, amplitude), switch_at),
    }


def switching_command(arguments):
    print("| Corner | Direction | Output before (mVrms, high range) | Change phase (deg) "
          "| range_hi moves after (us) | Offset, first period (mV) "
          f"| Offset, {SWITCH_LATE * 1e3:.0f} ms after (mV) | Back within 0.1 dB after (ms) |")
    print("|---|---|---|---|---|---|---|---|")
    for corner in arguments.corners:
        run = Run(arguments.runs, corner, "switching")
        for start_label, _ in RANGES:
            for level in SWITCH_LEVELS:
                for phase_index in range(SWITCH_PHASES):
                    case = switching_case(run, start_label, level, phase_index)
                    recovery = case["recovery_ms"]
                    if recovery is None:
                        recovery = f"not within {SWITCH_AFTER * 1e3:.0f}"
                    else:
                        recovery = f"{recovery:.2f}"
                    print(f"| {corner} | {case['direction']} | {level * 1e3:.0f} | {case['phase']:.0f} "
                          f"| {case['delay_us']:.1f} | {case['offset_mv']:.2f} | {case['late_mv']:.2f} "
                          f"| {recovery} |", flush=True)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Sweeps of the real-number model on a corner's parameters")
    kinds = parser.add_subparsers(dest="kind", required=True)
    for kind in ("thd", "switching"):
        sub = kinds.add_parser(kind)
        sub.add_argument("--runs", required=True, help="folder of the model bench runs, one a corner")
        sub.add_argument("--corners", required=True, type=str.split)
        if kind == "thd":
            sub.add_argument("--csv", required=True)
    arguments = parser.parse_args(argv)
    try:
        if arguments.kind == "thd":
            thd_command(arguments)
        else:
            switching_command(arguments)
    except (MeasureError, ModelError, OSError) as error:
        print(f"sweep: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
