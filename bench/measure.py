#!/usr/bin/env python3

import argparse
import math
import os
import re
import sys

import numpy as np

NOISE_BAND = (20.0, 20e3)
REFERENCE_FREQ = 1e3
EDGE_TOLERANCE = 1e-6  # relative slack on band and window edges for printed round-off
SUBDIVISION = 16  # log steps per data interval for the A-weighting
NAME_PATTERN = re.compile(r"[A-Za-z][A-Za-z0-9_]*\Z")


class MeasureError(Exception):
    pass


class Parser(argparse.ArgumentParser):
    # Usage errors must also leave a single line on stderr.
    def error(self, message):
        raise MeasureError(message)


# INPUT FILES

def resolve(name):
    base = os.environ.get("SIGNOFF_DIR")
    if base and not os.path.isabs(name):
        return os.path.join(base, name)
    return name


def read_table(name, scale, columns, complex_pair=False, min_rows=2):
    """Return the data of a wrdata file as an array of shape (rows, columns)."""
    path = resolve(name)
    try:
        with open(path, encoding="utf-8") as handle:
            lines = [line.split() for line in handle]
    except FileNotFoundError:
        raise MeasureError(f"no such file: {path}")
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"cannot read {path}: {error}")

    lines = [tokens for tokens in lines if tokens]
    if not lines:
        raise MeasureError(f"empty file: {path}")

    header, body = lines[0], lines[1:]
    if header[0].lower() != scale:
        raise MeasureError(f"{path}: header starts with '{header[0]}', expected '{scale}' "
                           "(set wr_vecnames and wr_singlescale)")
    names = header[1:]
    if complex_pair:
        # A complex vector is written as two columns under the same name. Names of
        # expressions can hold blanks, so the two halves of the header are compared.
        half = len(names) // 2
        paired = len(names) % 2 == 0 and half > 0 and names[:half] == names[half:]
        split = (len(names) == 2 and names[0].lower().startswith("real(")
                 and names[1].lower().startswith("imag("))
        if not (paired or split):
            raise MeasureError(f"{path}: header '{' '.join(header)}' does not name one complex vector")
    elif len(names) < columns - 1:
        raise MeasureError(f"{path}: header '{' '.join(header)}' names fewer than {columns} columns")

    rows = []
    for number, tokens in enumerate(body, start=2):
        if len(tokens) != columns:
            raise MeasureError(f"{path}: line {number} has {len(tokens)} columns, expected {columns}")
        try:
            values = [float(token) for token in tokens]
        except ValueError:
            raise MeasureError(f"{path}: line {number} is not numeric")
        if not all(math.isfinite(value) for value in values):
            raise MeasureError(f"{path}: line {number} holds a NaN or infinite value")
        rows.append(values)

    if len(rows) < min_rows:
        raise MeasureError(f"{path}: {len(rows)} data points, at least {min_rows} needed")
    data = np.array(rows)

    steps = np.diff(data[:, 0])
    if scale == "frequency" and not np.all(steps > 0):
        raise MeasureError(f"{path}: frequency is not strictly ascending")
    if scale == "time" and not np.all(steps >= 0):
        raise MeasureError(f"{path}: time runs backwards")
    return data


# PERIODIC SIGNALS

def last_periods(time, value, freq, periods, points_per_period):
    """Resample the last whole periods uniformly, endpoint excluded."""
    if not freq > 0:
        raise MeasureError("--freq must be positive")
    if periods < 1:
        raise MeasureError("--periods must be at least 1")

    stop = time[-1]
    start = stop - periods / freq
    if start < time[0] - EDGE_TOLERANCE * (periods / freq):
        raise MeasureError(f"record of {(stop - time[0]) * 1e6:.6g} us does not cover "
                           f"{periods} periods of {freq:.6g} Hz")
    inside = np.count_nonzero(time >= start)
    if inside < points_per_period * periods:
        raise MeasureError(f"{inside} points in the last {periods} periods, "
                           f"at least {points_per_period * periods} needed")

    count = 1024 * periods
    grid = start + (stop - start) * np.arange(count) / count
    return start, grid, np.interp(grid, time, value)


def harmonic_amplitude(grid, samples, freq):
    """Peak amplitude of the component at freq, by correlation over whole periods."""
    phase = 2 * np.pi * freq * (grid - grid[0])
    return 2 * abs(np.mean(samples * np.exp(-1j * phase)))


# A-WEIGHTING

def a_weighting(freq):
    """IEC 61672 A-weighting as a power ratio, 1 at 1 kHz."""
    def response(f):
        f2 = np.square(f)
        return (12194.0**2 * f2**2
                / ((f2 + 20.6**2) * np.sqrt((f2 + 107.7**2) * (f2 + 737.9**2)) * (f2 + 12194.0**2)))
    return np.square(response(np.asarray(freq, dtype=float)) / response(REFERENCE_FREQ))


def band_power(freq, density, low, high, weight=None):
    """Integral of a power density from low to high, optionally weighted."""
    freq = np.asarray(freq, dtype=float)
    density = np.asarray(density, dtype=float)

    # refined log grid over the band
    inside = (freq > low) & (freq < high)
    knots = np.concatenate(([low], freq[inside], [high]))
    steps = np.linspace(0.0, 1.0, SUBDIVISION + 1)[:-1]
    log_knots = np.log(knots)
    fine = np.exp(np.append((log_knots[:-1, None] + np.diff(log_knots)[:, None] * steps).ravel(),
                            log_knots[-1]))

    # Interpolate the density as a power law between points, falling back to a
    # straight line where a point is zero.
    index = np.clip(np.searchsorted(freq, fine, side="right"), 1, len(freq) - 1)
    f0, f1 = freq[index - 1], freq[index]
    s0, s1 = density[index - 1], density[index]
    with np.errstate(divide="ignore", invalid="ignore"):
        power_law = s0 * np.exp(np.log(fine / f0) / np.log(f1 / f0) * np.log(s1 / s0))
    straight = s0 + (s1 - s0) * (fine - f0) / (f1 - f0)
    value = np.where((s0 > 0) & (s1 > 0), power_law, straight)
    if weight is not None:
        value = value * weight(fine)

    # power-law segments, exact for flat, 1/f and f^n shapes
    f0, f1, s0, s1 = fine[:-1], fine[1:], value[:-1], value[1:]
    span = np.log(f1 / f0)
    positive = (s0 > 0) & (s1 > 0)
    with np.errstate(divide="ignore", invalid="ignore"):
        exponent = np.where(positive, np.log(s1 / s0) / span + 1, 0.0)
        scaled = exponent * span
        ratio = np.where(np.abs(scaled) > 1e-12, np.expm1(scaled) / exponent, span)
    segments = np.where(positive, s0 * f0 * ratio, 0.5 * (s0 + s1) * (f1 - f0))
    return float(np.sum(segments))


# KINDS

def measure_noise(args):
    data = read_table(args.file, "frequency", 2, min_rows=5)
    freq, density = data[:, 0], data[:, 1]
    if np.any(density < 0):
        raise MeasureError("negative noise density")
    low, high = NOISE_BAND
    if freq[0] > low * (1 + EDGE_TOLERANCE) or freq[-1] < high * (1 - EDGE_TOLERANCE):
        raise MeasureError(f"data cover {freq[0]:.6g} Hz to {freq[-1]:.6g} Hz, "
                           f"not {low:.6g} Hz to {high:.6g} Hz")

    # clamp printed edges into the band
    freq = freq.copy()
    freq[0] = min(freq[0], low)
    freq[-1] = max(freq[-1], high)

    power = np.square(density)
    weighted = band_power(freq, power, low, high, a_weighting)
    flat = band_power(freq, power, low, high)
    return [("vn_a_uv", math.sqrt(weighted) * 1e6), ("vn_uv", math.sqrt(flat) * 1e6)]


def measure_thd(args):
    data = read_table(args.file, "time", 2)
    _, grid, samples = last_periods(data[:, 0], data[:, 1], args.freq, args.periods, 20)
    amplitudes = [harmonic_amplitude(grid, samples, order * args.freq) for order in range(1, 11)]
    fundamental = amplitudes[0]
    if not fundamental > 0:
        raise MeasureError("no fundamental")
    harmonics = math.sqrt(sum(value**2 for value in amplitudes[1:]))
    return [("thd_pct", 100 * harmonics / fundamental),
            ("vout_mvrms", fundamental / math.sqrt(2) * 1e3)]


def measure_tone(args):
    if not NAME_PATTERN.match(args.name):
        raise MeasureError(f"bad figure name '{args.name}'")
    if args.input is not None and not args.input > 0:
        raise MeasureError("--input must be positive")
    check_fit_options(args)
    data = read_table(args.file, "time", 2)
    if args.start is None:
        _, grid, samples = last_periods(data[:, 0], data[:, 1], args.freq, args.periods, 4)
        amplitude, slope = harmonic_amplitude(grid, samples, args.freq), None
    else:
        amplitude, slope = fitted_tone(data[:, 0], data[:, 1], args.freq, args.start, args.clock, args.drift)
    figures = []
    if args.input is None:
        figures.append((args.name, amplitude))
    elif amplitude > 1e-3 * args.input:
        figures.append((args.name, 20 * math.log10(amplitude / args.input)))
    else:
        raise MeasureError(f"no tone at {args.freq:.6g} Hz")
    if args.drift:
        figures.append((f"{args.name}_drift_mv_ms", slope))
    return figures


def measure_ripple(args):
    data = read_table(args.file, "time", 2)
    time, value = data[:, 0], data[:, 1]
    start, grid, samples = last_periods(time, value, args.freq, args.periods, 4)

    # Take the extremes from the raw points, because resampling can miss a narrow glitch.
    window = np.concatenate(([np.interp(start, time, value)], value[time > start]))
    swing = np.max(window) - np.min(window)
    return [("vpk_mv", harmonic_amplitude(grid, samples, args.freq) * 1e3),
            ("vpp_mv", swing * 1e3)]


def measure_loop(args):
    data = read_table(args.file, "frequency", 3, complex_pair=True, min_rows=5)
    freq = data[:, 0]
    gain = data[:, 1] + 1j * data[:, 2]
    magnitude = np.abs(gain)
    if freq[0] <= 0:
        raise MeasureError("frequency must be positive")

    if magnitude[0] < 1:
        raise MeasureError(f"|T| = {magnitude[0]:.4g} at the first point, below 1")
    if gain[0].real <= 0:
        # A negative T at low frequency means the return ratio has the wrong sign,
        # and 180 + phase would then pass as a healthy margin.
        raise MeasureError(f"T is not positive at the first point (phase "
                           f"{math.degrees(np.angle(gain[0])):.1f} deg)")

    below = np.nonzero((magnitude[:-1] >= 1) & (magnitude[1:] < 1))[0]
    if below.size == 0:
        raise MeasureError("|T| never falls through 1")
    index = below[0]

    # interpolate in log frequency
    phase = np.degrees(np.unwrap(np.angle(gain)))
    level = np.log(magnitude[index: index + 2])
    fraction = level[0] / (level[0] - level[1])
    log_freq = np.log(freq[index: index + 2])
    ugf = math.exp(log_freq[0] + fraction * (log_freq[1] - log_freq[0]))
    crossing_phase = phase[index] + fraction * (phase[index + 1] - phase[index])
    return [("pm_deg", 180 + crossing_phase), ("ugf_hz", ugf)]


def measure_settle(args):
    if not (args.diff > 0 and args.cm > 0):
        raise MeasureError("--diff and --cm must be positive")
    if not args.cm_low < args.cm_high:
        raise MeasureError("--cm-low must lie below --cm-high")
    data = read_table(args.file, "time", 3, min_rows=10)
    if args.stop is not None:
        if not data[0, 0] < args.stop <= data[-1, 0]:
            raise MeasureError(f"--stop {args.stop:.6g} s lies outside the record")
        data = data[data[:, 0] <= args.stop]
        if len(data) < 10:
            raise MeasureError(f"fewer than 10 points before --stop {args.stop:.6g} s")
    time, diff, common = data[:, 0], data[:, 1], data[:, 2]
    if not time[-1] > time[0]:
        raise MeasureError("record has no length")
    origin = time[0]
    if args.clock is not None:
        # The swap glitches are judged as ripple; settling is judged on the clock-period means.
        if not args.clock > 0:
            raise MeasureError("--clock must be positive")
        _, diff = clock_average(time, diff, args.clock, time[0])
        time, common = clock_average(time, common, args.clock, time[0])

    # final common mode, time-weighted over the last 5 %
    tail_start = time[-1] - 0.05 * (time[-1] - time[0])
    tail = time > tail_start
    tail_time = np.concatenate(([tail_start], time[tail]))
    tail_value = np.concatenate(([np.interp(tail_start, time, common)], common[tail]))
    final = np.sum(0.5 * (tail_value[1:] + tail_value[:-1]) * np.diff(tail_time)) / (time[-1] - tail_start)

    # a stage that never starts is settled at once, at the wrong level
    if not args.cm_low <= final <= args.cm_high:
        raise MeasureError(f"final common mode {final:.4g} V lies outside {args.cm_low:g} to {args.cm_high:g} V")

    settled = origin
    for value, target, limit in ((diff, 0.0, args.diff), (common, final, args.cm)):
        outside = np.nonzero(np.abs(value - target) > limit)[0]
        if outside.size == 0:
            continue
        last = outside[-1]
        if last == len(time) - 1:
            raise MeasureError("output is outside its band at the end of the record")
        edge = target + math.copysign(limit, value[last] - target)
        fraction = (edge - value[last]) / (value[last + 1] - value[last])
        settled = max(settled, time[last] + fraction * (time[last + 1] - time[last]))

    if settled > tail_start:
        raise MeasureError("output does not settle before the last 5 % of the record")
    return [("settle_us", (settled - origin) * 1e6)]


def measure_corner(args):
    if not NAME_PATTERN.match(args.name):
        raise MeasureError(f"bad figure name '{args.name}'")
    if not args.drop > 0:
        raise MeasureError("--drop must be positive")
    data = read_table(args.file, "frequency", 2, min_rows=3)
    freq, gain = data[:, 0], data[:, 1]
    if freq[0] <= 0:
        raise MeasureError("frequency must be positive")
    if not freq[0] < REFERENCE_FREQ <= freq[-1]:
        raise MeasureError(f"data cover {freq[0]:.6g} Hz to {freq[-1]:.6g} Hz, "
                           f"which does not reach below and up to {REFERENCE_FREQ:.6g} Hz")

    log_freq = np.log(freq)
    reference = float(np.interp(math.log(REFERENCE_FREQ), log_freq, gain))
    target = reference - args.drop

    # walk down from 1 kHz to the first point at or below the target
    lower = freq < REFERENCE_FREQ
    log_freq = np.append(log_freq[lower], math.log(REFERENCE_FREQ))
    excess = np.append(gain[lower], reference) - target
    reached = np.nonzero(excess <= 0)[0]
    if reached.size == 0:
        raise MeasureError(f"gain never drops {args.drop:.6g} dB below its 1 kHz value")
    index = reached[-1]
    fraction = excess[index + 1] / (excess[index + 1] - excess[index])
    corner = math.exp(log_freq[index + 1] + fraction * (log_freq[index] - log_freq[index + 1]))
    return [(args.name, corner)]


def clock_average(time, value, clock, start):
    """Mean over one clock period, on a uniform grid from start, each point placed at the
    middle of its period; the swap ripple and its harmonics vanish."""
    period = 1 / clock
    per_period = 256
    count = int(math.floor((time[-1] - start) / period * per_period))
    if count < 2 * per_period:
        raise MeasureError(f"the record from {start:.6g} s holds less than two clock periods")
    grid = start + period / per_period * np.arange(count + 1)
    samples = np.interp(grid, time, value)
    steps = np.concatenate(([0.0], np.cumsum(0.5 * (samples[1:] + samples[:-1]))))
    means = (steps[per_period:] - steps[:-per_period]) / per_period
    return grid[:-per_period] + period / 2, means


def fitted_tone(time, value, freq, start, clock=None, drift=False):
    """Peak amplitude of the tone at freq by least squares from start to the end, with an offset
    and optionally a linear drift (V/s), after an optional mean over each clock period."""
    window = time >= start
    if not start >= time[0] or np.count_nonzero(window) < 20:
        raise MeasureError(f"the record does not cover a fit from {start:.6g} s")
    correction = 1.0
    if clock is not None:
        if not clock > 0:
            raise MeasureError("--clock must be positive")
        fit_time, fit_value = clock_average(time, value, clock, start)
        # a mean over one clock period scales the tone by sinc(freq / clock)
        correction = math.pi * freq / clock / math.sin(math.pi * freq / clock)
    else:
        fit_time, fit_value = time[window], value[window]
    if (fit_time[-1] - fit_time[0]) * freq < 0.2:
        raise MeasureError("the fit window is shorter than a fifth of a period")

    phase = 2 * np.pi * freq * fit_time
    columns = [np.sin(phase), np.cos(phase), np.ones_like(phase)]
    if drift:
        columns.append(fit_time - np.mean(fit_time))
    basis = np.column_stack(columns)
    weights, _, rank, _ = np.linalg.lstsq(basis, fit_value, rcond=None)
    if rank < len(columns):
        raise MeasureError("the fit window cannot separate the tone from an offset and a drift")
    slope = float(weights[3]) if drift else 0.0
    return float(math.hypot(weights[0], weights[1])) * correction, slope


def check_fit_options(args):
    if args.start is None and (args.clock is not None or args.drift):
        raise MeasureError("--clock and --drift need --start")


def measure_gain(args):
    if not args.input > 0:
        raise MeasureError("--input must be positive")
    check_fit_options(args)
    figures, errors = [], []
    for label, name, target in (("high", args.file_high, args.high), ("low", args.file_low, args.low)):
        data = read_table(name, "time", 2)
        if args.start is None:
            _, grid, samples = last_periods(data[:, 0], data[:, 1], args.freq, args.periods, 4)
            amplitude = harmonic_amplitude(grid, samples, args.freq)
        else:
            amplitude, slope = fitted_tone(data[:, 0], data[:, 1], args.freq, args.start,
                                           args.clock, args.drift)
        # Below -60 dB there is no tone to speak of, only round-off.
        if not amplitude > 1e-3 * args.input:
            raise MeasureError(f"{name}: no tone at {args.freq:.6g} Hz")
        gain = 20 * math.log10(amplitude / args.input)
        figures.append((f"{label}_db", gain))
        if args.drift:
            figures.append((f"{label}_drift_mv_ms", slope))  # 1 V/s is 1 mV/ms
        errors.append(abs(gain - target))
    return figures + [("gain_error_db", max(errors))]


def window_offset(time, value, freq, start, periods):
    """Offset of a tone at freq, fitted with the tone by least squares over whole periods from
    start, on a uniform grid so that the simulator's own steps weigh nothing. Returns the offset
    and the tone's peak amplitude."""
    if not freq > 0:
        raise MeasureError("--freq must be positive")
    if periods < 1:
        raise MeasureError("--periods must be at least 1")
    stop = start + periods / freq
    slack = EDGE_TOLERANCE * (periods / freq)
    if start < time[0] - slack or stop > time[-1] + slack:
        raise MeasureError(f"the record from {time[0]:.6g} to {time[-1]:.6g} s does not cover "
                           f"{periods} periods from {start:.6g} s")
    inside = np.count_nonzero((time >= start) & (time <= stop))
    if inside < 8 * periods:
        raise MeasureError(f"{inside} points in the fit window from {start:.6g} s, "
                           f"at least {8 * periods} needed")
    count = 1024 * periods
    grid = start + (stop - start) * np.arange(count) / count
    phase = 2 * np.pi * freq * grid
    basis = np.column_stack([np.sin(phase), np.cos(phase), np.ones_like(phase)])
    weights = np.linalg.lstsq(basis, np.interp(grid, time, value), rcond=None)[0]
    return float(weights[2]), float(math.hypot(weights[0], weights[1]))


def measure_offset(args):
    if len(args.change) != len(args.label):
        raise MeasureError("give one --label for each --change")
    if not args.change:
        raise MeasureError("no --change given")
    for label in args.label:
        if not NAME_PATTERN.match(label):
            raise MeasureError(f"label {label!r} is no figure name")
    if len(set(args.label)) != len(args.label):
        raise MeasureError("labels repeat")
    if not args.after >= 0:
        raise MeasureError("--after must not be negative")
    data = read_table(args.file, "time", 2)
    time, value = data[:, 0], data[:, 1]
    figures, worst = [], 0.0
    for change, label in zip(args.change, args.label):
        offset, amplitude = window_offset(time, value, args.freq, change + args.after, args.periods)
        figures += [(f"{label}_mv", offset * 1e3), (f"{label}_tone_mv", amplitude * 1e3)]
        worst = max(worst, abs(offset) * 1e3)
    return figures + [("offset_mv", worst)]


# COMMAND LINE

def add_fit_options(sub):
    sub.add_argument("--start", type=float, help="fit the tone by least squares from this time (s) instead")
    sub.add_argument("--clock", type=float, help="average over each period of this clock (Hz) before the fit")
    sub.add_argument("--drift", action="store_true", help="fit a linear drift too and print it (mV/ms)")


def build_parser():
    parser = Parser(prog="measure.py", description="Figures from ngspice wrdata files.")
    kinds = parser.add_subparsers(dest="kind", required=True, parser_class=Parser)

    def add(kind, handler, help_text):
        sub = kinds.add_parser(kind, help=help_text)
        sub.add_argument("file", help="wrdata file, relative to SIGNOFF_DIR when that is set")
        sub.set_defaults(handler=handler)
        return sub

    add("noise", measure_noise, "input-referred noise, A-weighted and flat, 20 Hz to 20 kHz")

    sub = add("thd", measure_thd, "harmonic distortion up to the 10th harmonic")
    sub.add_argument("--freq", type=float, required=True, help="fundamental (Hz)")
    sub.add_argument("--periods", type=int, default=2)

    sub = add("tone", measure_tone, "peak amplitude of one tone")
    sub.add_argument("--freq", type=float, required=True, help="tone frequency (Hz)")
    sub.add_argument("--periods", type=int, default=2)
    sub.add_argument("--name", default="amplitude_v", help="figure name")
    sub.add_argument("--input", type=float, help="print the gain from this peak input (V) in dB instead")
    add_fit_options(sub)

    sub = add("ripple", measure_ripple, "clock ripple, peak at the clock and peak-to-peak")
    sub.add_argument("--freq", type=float, required=True, help="clock frequency (Hz)")
    sub.add_argument("--periods", type=int, default=20)

    add("loop", measure_loop, "phase margin and unity-gain frequency of a return ratio")

    sub = add("settle", measure_settle, "settling time of differential and common-mode outputs")
    sub.add_argument("--diff", type=float, required=True, help="differential band (V)")
    sub.add_argument("--cm", type=float, required=True, help="common-mode band (V)")
    sub.add_argument("--cm-low", type=float, required=True, help="lowest final common mode (V)")
    sub.add_argument("--cm-high", type=float, required=True, help="highest final common mode (V)")
    sub.add_argument("--stop", type=float, help="judge the record up to this time (s) only")
    sub.add_argument("--clock", type=float, help="judge the means over each period of this clock (Hz)")

    sub = add("corner", measure_corner, "high-pass corner below 1 kHz")
    sub.add_argument("--drop", type=float, default=3.0, help="drop from the 1 kHz gain (dB)")
    sub.add_argument("--name", default="corner_hz", help="figure name")

    sub = add("offset", measure_offset, "offset of a tone over whole periods after each range change")
    sub.add_argument("--freq", type=float, required=True, help="tone frequency (Hz)")
    sub.add_argument("--change", type=float, action="append", default=[], help="time of a change (s)")
    sub.add_argument("--label", action="append", default=[], help="figure name of that change")
    sub.add_argument("--after", type=float, required=True, help="start of the fit after each change (s)")
    sub.add_argument("--periods", type=int, default=1)

    sub = kinds.add_parser("gain", help="gain of one tone in both ranges and the worst error from the targets")
    sub.add_argument("file_high", help="wrdata file of the high range")
    sub.add_argument("file_low", help="wrdata file of the low range")
    sub.add_argument("--freq", type=float, required=True, help="tone frequency (Hz)")
    sub.add_argument("--periods", type=int, default=1)
    add_fit_options(sub)
    sub.add_argument("--input", type=float, required=True, help="peak input amplitude (V)")
    sub.add_argument("--high", type=float, required=True, help="target gain of the high range (dB)")
    sub.add_argument("--low", type=float, required=True, help="target gain of the low range (dB)")
    sub.set_defaults(handler=measure_gain)
    return parser


def main(argv=None):
    kind = "measure"
    try:
        args = build_parser().parse_args(argv)
        kind = args.kind
        with np.errstate(all="ignore"):
            figures = args.handler(args)
        for name, value in figures:
            if not math.isfinite(value):
                raise MeasureError(f"{name} is not finite")
    except MeasureError as error:
        print(f"measure.py {kind}: {error}", file=sys.stderr)
        return 1

    for name, value in figures:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
