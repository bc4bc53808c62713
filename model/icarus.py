import argparse
import math
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))
sys.path.insert(0, str(ROOT / "rtl"))

import measure  # noqa: E402
from icarus_cells import compile_image, tool  # noqa: E402
from measure import MeasureError  # noqa: E402

SOURCES = [ROOT / "model" / "preamp_tb.sv", ROOT / "model" / "preamp.sv", ROOT / "rtl" / "phasegen.sv"]
TOP = "preamp_tb"
STEP = 500e-9              # the model's own step (model/preamp.sv)
SETTLED = 2e-4             # settle falls 125 us after the testbench's reset
CLOCK = 140e3
WELCH_SEGMENT = 0.05       # s, 20 Hz resolution


class ModelError(Exception):
    pass


def compile_model(work):
    """Compile the testbench, the model and the phase generator on the kit's cell models."""
    try:
        return compile_image(SOURCES, TOP, work)
    except RuntimeError as error:
        raise ModelError(str(error)) from error


def vvp_path():
    try:
        return tool("vvp")
    except RuntimeError as error:
        raise ModelError(str(error)) from error


def run_model(image, work, name, parameters, **settings):
    """Run the model with the corner's plusargs and the testbench's settings, and return the
    wave file and the log."""
    work = Path(work).resolve()
    wave = work / f"{name}.txt"
    arguments = [f"+{key}={value}" for key, value in settings.items()]
    done = subprocess.run([vvp_path(), "-n", str(image), *parameters, *arguments, f"+wave={wave}"],
                          capture_output=True, text=True, timeout=1200, cwd=work)
    log = done.stdout + done.stderr
    (work / f"{name}.log").write_text(log)
    if done.returncode != 0 or "done at" not in log:
        raise ModelError(f"{name}: the model run did not finish (see {name}.log)")
    if "no corner parameters" in log and parameters:
        raise ModelError(f"{name}: the model did not take the corner's parameters")
    return wave, log


# MEASUREMENTS ON THE MODEL'S OUTPUT

def tone_gain_db(wave, amplitude, freq, start):
    """Gain of a tone of peak `amplitude` by a least-squares fit from start to the end."""
    data = measure.read_table(str(wave), "time", 2)
    level, _ = measure.fitted_tone(data[:, 0], data[:, 1], freq, start)
    if not level > 1e-3 * amplitude:
        raise MeasureError(f"{wave}: no tone at {freq:.6g} Hz")
    return 20 * math.log10(level / amplitude)


def thd(wave, freq, periods=2):
    figures = dict(measure.measure_thd(argparse.Namespace(file=str(wave), freq=freq, periods=periods)))
    return figures["thd_pct"], figures["vout_mvrms"]


def ripple_mv(wave, periods=20):
    figures = dict(measure.measure_ripple(argparse.Namespace(file=str(wave), freq=CLOCK, periods=periods)))
    return figures["vpk_mv"]


def welch(samples, step, segment=WELCH_SEGMENT):
    """One-sided power density by Welch's method, Hann window, half-overlapping segments."""
    length = int(round(segment / step))
    if len(samples) < 2 * length:
        raise MeasureError(f"{len(samples)} samples, fewer than two segments of {length}")
    window = np.hanning(length)
    hop = length // 2
    starts = range(0, len(samples) - length + 1, hop)
    spectra = []
    for first in starts:
        piece = samples[first:first + length]
        piece = (piece - np.mean(piece)) * window
        spectra.append(np.abs(np.fft.rfft(piece)) ** 2)
    density = 2 * step * np.mean(spectra, axis=0) / np.sum(window ** 2)
    freq = np.fft.rfftfreq(length, step)
    return freq, density


def weighted_noise_uv(wave, gain_db, step=STEP):
    """A-weighted input-referred noise from 20 Hz to 20 kHz of an output record sampled at the
    model's step, referred through the gain. Below the first bin the density is taken flat."""
    data = measure.read_table(str(wave), "time", 2, min_rows=100)
    steps = np.diff(data[:, 0])
    if np.max(np.abs(steps - step)) > 1e-3 * step:
        raise MeasureError(f"{wave}: not sampled every {step:.3g} s")
    freq, density = welch(data[:, 1], step)
    density = density / 10 ** (gain_db / 10)
    low, high = measure.NOISE_BAND
    inside = (freq >= low) & (freq <= high * 1.01)
    freq, density = freq[inside], density[inside]
    if freq[0] > low:
        freq = np.concatenate(([low], freq))
        density = np.concatenate(([density[0]], density))
    return math.sqrt(measure.band_power(freq, density, low, high, measure.a_weighting)) * 1e6
