import contextlib
import importlib.util
import io
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "bench" / "measure.py"
CASES = ROOT / "tests" / "cases"

SPEC = importlib.util.spec_from_file_location("bench_measure", SCRIPT)
measure = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(measure)

FIGURE_LINE = re.compile(r"([A-Za-z][A-Za-z0-9_]*) = ([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)")
BOLTZMANN = 1.38064852e-23
ROOM = 300.15


# HELPERS

def run(*args):
    out, err = io.StringIO(), io.StringIO()
    with contextlib.redirect_stdout(out), contextlib.redirect_stderr(err):
        code = measure.main([str(arg) for arg in args])
    return code, out.getvalue(), err.getvalue()


def figures(*args):
    code, out, err = run(*args)
    assert code == 0, err
    assert err == ""
    result = {}
    for line in out.splitlines():
        match = FIGURE_LINE.fullmatch(line)
        assert match, f"bad output line {line!r}"
        result[match.group(1)] = float(match.group(2))
    return result


def assert_fails(*args):
    code, out, err = run(*args)
    assert code != 0
    assert out == ""
    assert len(err.strip().splitlines()) == 1
    return err


def write_wrdata(path, names, *columns):
    # same layout as ngspice 45 with wr_singlescale and wr_vecnames
    lines = ["".join(f" {name:<15}" for name in names)]
    for row in zip(*columns):
        lines.append("".join(f"{value: .8e} " for value in row))
    path.write_text("\n".join(lines) + "\n")
    return path


def write_noise(path, freq, density):
    return write_wrdata(path, ["frequency", "inoise_spectrum"], freq, density)


def write_tran(path, time, signal):
    return write_wrdata(path, ["time", "vout"], time, signal)


def a_weighting_db(freq):
    # IEC 61672 closed form with its 2.00 dB offset, independent of the script
    f2 = np.square(freq)
    gain = 12194**2 * f2**2 / ((f2 + 20.6**2) * np.sqrt((f2 + 107.7**2) * (f2 + 737.9**2)) * (f2 + 12194**2))
    return 20 * np.log10(gain) + 2.00


def dense_integral(function, low=20.0, high=20e3, count=400001):
    freq = np.geomspace(low, high, count)
    value = function(freq) * freq
    return float(np.sum(0.5 * (value[1:] + value[:-1]) * np.diff(np.log(freq))))


def two_pole_ugf_pm(gain, pole1, pole2):
    a, b, c = 1 / (pole1 * pole2) ** 2, 1 / pole1**2 + 1 / pole2**2, 1 - gain**2
    ugf = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    return ugf, 180 - math.degrees(math.atan(ugf / pole1) + math.atan(ugf / pole2))


def jittered_time(stop, step, seed=1):
    # uneven steps, as the transient solver writes them
    rng = np.random.default_rng(seed)
    steps = step * rng.uniform(0.5, 1.5, int(stop / step) + 10)
    time = np.concatenate(([0.0], np.cumsum(steps)))
    time = time[time < stop]
    return np.append(time, stop)


def high_pass_db(freq, corner):
    ratio = freq / corner
    return 10 * np.log10(ratio**2 / (1 + ratio**2))


def high_pass_drop_corner(corner, drop):
    level = 10 ** (high_pass_db(1e3, corner) / 10 - drop / 10)
    return corner * math.sqrt(level / (1 - level))


# NGSPICE FORMAT

def test_case_header_names_complex_vector_twice():
    header = (CASES / "measure_loop.txt").read_text().splitlines()[0].split()
    assert header == ["frequency", "loop_gain", "loop_gain"]


def test_case_tran_thd(monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(CASES))
    result = figures("thd", "measure_tran.txt", "--freq", 1000)
    assert result["thd_pct"] == pytest.approx(1.0, abs=0.003)
    assert result["vout_mvrms"] == pytest.approx(500 / math.sqrt(2), rel=1e-3)


def test_case_loop(monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(CASES))
    ugf, margin = two_pole_ugf_pm(1000, 1e3, 1e6)
    result = figures("loop", "measure_loop.txt")
    assert result["pm_deg"] == pytest.approx(margin, abs=0.02)
    assert result["ugf_hz"] == pytest.approx(ugf, rel=1e-3)


def test_case_gain_corner(monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(CASES))
    result = figures("corner", "measure_gain.txt")
    assert result["corner_hz"] == pytest.approx(high_pass_drop_corner(10, 3), rel=1e-3)


def test_case_noise(monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(CASES))

    def power(freq):
        return 4 * BOLTZMANN * ROOM * (10e3 + (10e3**2 + 1 / (2 * np.pi * freq * 10e-9) ** 2) / 100e3)

    result = figures("noise", "measure_noise.txt")
    flat = dense_integral(power)
    weighted = dense_integral(lambda f: power(f) * 10 ** (a_weighting_db(f) / 10))
    assert result["vn_uv"] == pytest.approx(math.sqrt(flat) * 1e6, rel=1e-3)
    assert result["vn_a_uv"] == pytest.approx(math.sqrt(weighted) * 1e6, rel=1e-3)


# NOISE

def test_noise_flat(tmp_path):
    freq = np.geomspace(20, 20e3, 61)
    path = write_noise(tmp_path / "noise.txt", freq, np.full_like(freq, 10e-9))
    result = figures("noise", path)
    weighted = dense_integral(lambda f: 10 ** (a_weighting_db(f) / 10))
    assert result["vn_uv"] == pytest.approx(10e-3 * math.sqrt(19980), rel=1e-5)
    assert result["vn_a_uv"] == pytest.approx(10e-3 * math.sqrt(weighted), rel=1e-3)


def test_noise_band_is_clipped(tmp_path):
    freq = np.geomspace(5, 100e3, 91)
    path = write_noise(tmp_path / "noise.txt", freq, np.full_like(freq, 10e-9))
    assert figures("noise", path)["vn_uv"] == pytest.approx(10e-3 * math.sqrt(19980), rel=1e-5)


@pytest.mark.parametrize("shape", ["low_pass", "flicker"])
def test_noise_first_order_shapes(tmp_path, shape):
    freq = np.geomspace(20, 20e3, 31)
    level, corner = 20e-9**2, 2e3
    if shape == "low_pass":
        power = level / (1 + (freq / corner) ** 2)
        exact = level * corner * (math.atan(20e3 / corner) - math.atan(20 / corner))
    else:
        corner = 500.0
        power = level * (1 + corner / freq)
        exact = level * (19980 + corner * math.log(1000))
    path = write_noise(tmp_path / "noise.txt", freq, np.sqrt(power))
    assert figures("noise", path)["vn_uv"] == pytest.approx(math.sqrt(exact) * 1e6, rel=2e-3)


@pytest.mark.parametrize("centre, table_db", [(100.0, -19.1), (10e3, -2.5)])
def test_noise_a_weighting_points(tmp_path, centre, table_db):
    # A 2 % band of noise at one frequency, on a floor far below it
    band = np.geomspace(centre / 1.01, centre * 1.01, 9)
    skirts = [centre / 1.01 / 1.0001, centre * 1.01 * 1.0001]
    freq = np.unique(np.concatenate((np.geomspace(20, 20e3, 61), band, skirts)))
    density = np.where((freq >= band[0]) & (freq <= band[-1]), 1e-8, 1e-14)
    path = write_noise(tmp_path / "noise.txt", freq, density)
    result = figures("noise", path)
    assert 20 * math.log10(result["vn_a_uv"] / result["vn_uv"]) == pytest.approx(table_db, abs=0.1)


def test_a_weighting_table():
    freq = 10 ** np.array([1.5, 2.1, 2.4, 2.7, 3.0, 3.3, 3.6, 3.9])  # exact one-third octaves
    table = np.array([-39.4, -16.1, -8.6, -3.2, 0.0, 1.2, 1.0, -1.1])
    assert 10 * np.log10(measure.a_weighting(freq)) == pytest.approx(table, abs=0.1)
    assert measure.a_weighting(1000.0) == pytest.approx(1.0, abs=1e-12)


@pytest.mark.parametrize("low, high", [(30, 20e3), (20, 15e3)])
def test_noise_band_not_covered(tmp_path, low, high):
    freq = np.geomspace(low, high, 31)
    path = write_noise(tmp_path / "noise.txt", freq, np.full_like(freq, 1e-8))
    assert "cover" in assert_fails("noise", path)


def test_noise_negative_density(tmp_path):
    freq = np.geomspace(20, 20e3, 31)
    density = np.full_like(freq, 1e-8)
    density[7] = -1e-8
    path = write_noise(tmp_path / "noise.txt", freq, density)
    assert_fails("noise", path)


# THD, TONE AND RIPPLE

def test_thd_third_harmonic(tmp_path):
    time = jittered_time(10e-3, 1e-6)
    phase = 2 * np.pi * 1e3 * time
    signal = 0.3 + np.sin(phase + 0.4) + 0.01 * np.sin(3 * phase - 1.1) + 0.2 * np.exp(-time / 1e-3)
    path = write_wrdata(tmp_path / "tran.txt", ["time", "v(outp)-v(outn)"], time, signal)
    result = figures("thd", path, "--freq", 1000)
    assert result["thd_pct"] == pytest.approx(1.0, abs=0.002)
    assert result["vout_mvrms"] == pytest.approx(1e3 / math.sqrt(2), rel=1e-4)


def test_thd_counts_harmonics_two_to_ten(tmp_path):
    time = jittered_time(4e-3, 0.5e-6)
    phase = 2 * np.pi * 1e3 * time
    harmonics = 0.006 * np.cos(2 * phase) + 0.008 * np.sin(10 * phase) + 0.05 * np.sin(11 * phase)
    signal = 0.5 * (np.sin(phase) + harmonics)
    path = write_tran(tmp_path / "tran.txt", time, signal)
    result = figures("thd", path, "--freq", 1000)
    assert result["thd_pct"] == pytest.approx(1.0, abs=0.005)
    assert result["vout_mvrms"] == pytest.approx(500 / math.sqrt(2), rel=1e-4)


@pytest.mark.parametrize("periods, amplitude", [(None, 1.0), (2, 1.0), (4, 0.75)])
def test_thd_uses_last_periods(tmp_path, periods, amplitude):
    # amplitude steps from 0.5 to 1 at a zero crossing two periods before the end
    time = jittered_time(6e-3, 1e-6)
    signal = np.where(time < 4e-3, 0.5, 1.0) * np.sin(2 * np.pi * 1e3 * time)
    path = write_tran(tmp_path / "tran.txt", time, signal)
    extra = [] if periods is None else ["--periods", periods]
    result = figures("thd", path, "--freq", 1000, *extra)
    assert result["vout_mvrms"] == pytest.approx(amplitude * 1e3 / math.sqrt(2), rel=1e-3)


def test_thd_record_too_short(tmp_path):
    time = jittered_time(1.5e-3, 1e-6)
    path = write_tran(tmp_path / "tran.txt", time, np.sin(2 * np.pi * 1e3 * time))
    assert "cover" in assert_fails("thd", path, "--freq", 1000)


def test_thd_too_few_points(tmp_path):
    time = np.linspace(0, 4e-3, 41)
    path = write_tran(tmp_path / "tran.txt", time, np.sin(2 * np.pi * 1e3 * time))
    assert "points" in assert_fails("thd", path, "--freq", 1000)


def test_tone_amplitude_and_name(tmp_path):
    time = jittered_time(3e-3, 1e-6)
    phase = 2 * np.pi * 1e3 * time
    signal = 0.1 + 0.8 * np.sin(phase) + 0.25 * np.cos(3 * phase + 0.3)
    path = write_tran(tmp_path / "tran.txt", time, signal)
    third = figures("tone", path, "--freq", 3000, "--periods", 6)
    assert third == {"amplitude_v": pytest.approx(0.25, rel=1e-4)}
    assert figures("tone", path, "--freq", 1000, "--name", "out_v") == {"out_v": pytest.approx(0.8, rel=1e-4)}


def test_tone_bad_name(tmp_path):
    time = jittered_time(3e-3, 1e-6)
    path = write_tran(tmp_path / "tran.txt", time, np.sin(2 * np.pi * 1e3 * time))
    assert_fails("tone", path, "--freq", 1000, "--name", "a = 1")


@pytest.mark.parametrize("amplitude, expected_db", [(0.03, 9.542), (0.0075, -2.499)])
def test_tone_gain_after_a_start(tmp_path, amplitude, expected_db):
    # a 20 kHz tone from 280 us on a settled offset, with swap ripple, fitted from 290 us
    time = np.linspace(0, 430e-6, 43001)
    tone = np.where(time >= 280e-6, amplitude * np.sin(2 * np.pi * 20e3 * (time - 280e-6)), 0.0)
    ripple = 0.002 * np.sin(2 * np.pi * 140e3 * time + 0.5)
    path = write_tran(tmp_path / "tran.txt", time, 0.004 + tone + ripple)
    result = figures("tone", path, "--freq", 20e3, "--input", 0.01, "--name", "tone_db",
                     "--start", 290e-6, "--clock", 140e3, "--drift")
    assert result["tone_db"] == pytest.approx(expected_db, abs=0.01)
    assert result["tone_db_drift_mv_ms"] == pytest.approx(0, abs=0.1)


@pytest.mark.parametrize("slope", [8.0, -3.0])
def test_tone_drift_sign(tmp_path, slope):
    time = np.linspace(0, 300e-6, 30001)
    path = write_tran(tmp_path / "tran.txt", time, slope * time + 0.03 * np.sin(2 * np.pi * 20e3 * time))
    result = figures("tone", path, "--freq", 20e3, "--start", 50e-6, "--drift")
    assert result["amplitude_v"] == pytest.approx(0.03, rel=1e-3)
    assert result["amplitude_v_drift_mv_ms"] == pytest.approx(slope, rel=1e-3)


@pytest.mark.parametrize("extra", [["--input", "0"], ["--input", "-0.01"], ["--drift"], ["--clock", "140e3"],
                                   ["--input", "100", "--start", "50e-6"]])
def test_tone_option_failures(tmp_path, extra):
    time = np.linspace(0, 300e-6, 30001)
    path = write_tran(tmp_path / "tran.txt", time, 0.03 * np.sin(2 * np.pi * 20e3 * time))
    assert_fails("tone", path, "--freq", 20e3, *extra)


def test_ripple(tmp_path):
    clock = 100e3
    time = jittered_time(400e-6, 20e-9)
    phase = 2 * np.pi * clock * time
    ripple = 1.5e-3 * np.sin(phase + 0.7) + 0.5e-3 * np.sin(3 * phase)
    settling = np.where(time < 150e-6, 20e-3 * np.sin(phase), 0.0)  # outside the last 20 periods
    path = write_wrdata(tmp_path / "tran.txt", ["time", "vdiff"], time, 4e-3 + ripple + settling)
    result = figures("ripple", path, "--freq", clock)

    dense = 2 * np.pi * np.linspace(0, 1, 100001)
    swing = 1.5 * np.sin(dense + 0.7) + 0.5 * np.sin(3 * dense)
    assert result["vpk_mv"] == pytest.approx(1.5, rel=1e-3)
    assert result["vpp_mv"] == pytest.approx(swing.max() - swing.min(), rel=2e-3)


def test_ripple_window_not_covered(tmp_path):
    time = jittered_time(150e-6, 20e-9)
    path = write_tran(tmp_path / "tran.txt", time, 1e-3 * np.sin(2 * np.pi * 100e3 * time))
    assert_fails("ripple", path, "--freq", 100e3)


# LOOP GAIN

def write_loop(path, freq, gain, names=("frequency", "t", "t")):
    return write_wrdata(path, names, freq, gain.real, gain.imag)


def test_loop_two_pole(tmp_path):
    freq = np.geomspace(1, 1e9, 451)
    gain = 1000 / ((1 + 1j * freq / 1e3) * (1 + 1j * freq / 1e6))
    ugf, margin = two_pole_ugf_pm(1000, 1e3, 1e6)
    result = figures("loop", write_loop(tmp_path / "loop.txt", freq, gain))
    assert result["pm_deg"] == pytest.approx(margin, abs=0.01)
    assert result["ugf_hz"] == pytest.approx(ugf, rel=1e-3)


def test_loop_three_pole_unwraps(tmp_path):
    freq = np.geomspace(1, 1e7, 351)
    gain = 100 / (1 + 1j * freq / 1e3) ** 3
    crossing = math.sqrt(100 ** (2 / 3) - 1)
    result = figures("loop", write_loop(tmp_path / "loop.txt", freq, gain))
    assert result["pm_deg"] == pytest.approx(180 - 3 * math.degrees(math.atan(crossing)), abs=0.02)
    assert result["pm_deg"] < 0
    assert result["ugf_hz"] == pytest.approx(1e3 * crossing, rel=1e-3)


@pytest.mark.parametrize("phase_deg, margin", [
    ([-30, -120, -210], 70),         # first crossing has the larger margin
    ([-20, -160, -40], 160 - 140 * 8 / 9),  # first crossing has the smaller margin
])
def test_loop_first_crossing(tmp_path, phase_deg, margin):
    # |T| falls through 1 at 10^(8/3) Hz, rises at 10^3.5 Hz and falls again at 10^(13/3) Hz
    decade = np.linspace(0, 6, 601)
    level_db = np.interp(decade, [0, 2, 3, 4, 5, 6], [20, 20, -10, 10, -20, -20])
    phase = np.radians(np.interp(decade, [0, 3, 6], phase_deg))
    gain = 10 ** (level_db / 20) * np.exp(1j * phase)
    result = figures("loop", write_loop(tmp_path / "loop.txt", 10**decade, gain))
    assert result["ugf_hz"] == pytest.approx(10 ** (8 / 3), rel=1e-5)
    assert result["pm_deg"] == pytest.approx(margin, abs=1e-4)


@pytest.mark.parametrize("names", [("frequency", "real(t)", "imag(t)"),
                                   ("frequency", "v(a)", "-", "v(b)", "v(a)", "-", "v(b)")])
def test_loop_header_names(tmp_path, names):
    freq = np.geomspace(1, 1e9, 451)
    gain = 1000 / ((1 + 1j * freq / 1e3) * (1 + 1j * freq / 1e6))
    assert "pm_deg" in figures("loop", write_loop(tmp_path / "loop.txt", freq, gain, names))


@pytest.mark.parametrize("case", ["below_one", "never_crosses", "negative", "real_vector", "two_vectors"])
def test_loop_failures(tmp_path, case):
    freq = np.geomspace(1, 1e6, 121)
    gain = 1000 / ((1 + 1j * freq / 1e3) * (1 + 1j * freq / 1e6))
    path = tmp_path / "loop.txt"
    if case == "below_one":
        write_loop(path, freq, gain / 2000)
    elif case == "never_crosses":
        write_loop(path, freq, gain * 1e6)
    elif case == "negative":
        write_loop(path, freq, -gain)
    elif case == "real_vector":
        write_wrdata(path, ["frequency", "mag(t)"], freq, np.abs(gain))
    else:
        write_wrdata(path, ["frequency", "t", "t", "u", "u"], freq, gain.real, gain.imag, gain.imag, gain.real)
    assert_fails("loop", path)


# SETTLING

def write_settle(path, time, diff, common):
    return write_wrdata(path, ["time", "vdiff", "vcm"], time, diff, common)


@pytest.mark.parametrize("diff_tau, cm_tau, expected", [
    (100e-6, 50e-6, 100 * math.log(50)),   # differential settles last
    (30e-6, 200e-6, 200 * math.log(30)),   # common mode settles last
])
def test_settle_later_of_both(tmp_path, diff_tau, cm_tau, expected):
    time = np.linspace(0, 5e-3, 20001)
    diff = 0.5 * np.exp(-time / diff_tau)
    common = 0.6 - 0.6 * np.exp(-time / cm_tau)
    path = write_settle(tmp_path / "settle.txt", time, diff, common)
    result = figures("settle", path, "--diff", 0.01, "--cm", 0.02, "--cm-low", 0.3, "--cm-high", 0.9)
    assert result["settle_us"] == pytest.approx(expected, abs=0.2)


@pytest.mark.parametrize("sign", [1, -1])
def test_settle_last_excursion(tmp_path, sign):
    time = np.linspace(0, 2e-3, 20001)
    diff = sign * 0.5 * np.exp(-time / 100e-6) * np.cos(2 * np.pi * 20e3 * time)
    common = 1.2 - 0.6 * (1 - np.exp(-time / 20e-6))  # falls to 0.6 V
    path = write_settle(tmp_path / "settle.txt", time, diff, common)
    outside = np.nonzero(np.abs(diff) > 0.01)[0][-1]
    result = figures("settle", path, "--diff", 0.01, "--cm", 0.02, "--cm-low", 0.3, "--cm-high", 0.9)
    assert result["settle_us"] == pytest.approx(time[outside] * 1e6, abs=0.11)


@pytest.mark.parametrize("tau", [2e-3, 1.25e-3])
def test_settle_too_late(tmp_path, tau):
    # 10 mV is reached after 7.8 ms, and after 4.9 ms inside the last 5 %
    time = np.linspace(0, 5e-3, 5001)
    path = write_settle(tmp_path / "settle.txt", time, 0.5 * np.exp(-time / tau), np.full_like(time, 0.6))
    assert_fails("settle", path, "--diff", 0.01, "--cm", 0.02, "--cm-low", 0.3, "--cm-high", 0.9)


@pytest.mark.parametrize("level", [0.0115, 1.05])
def test_settle_dead_output(tmp_path, level):
    # flat from the start, at a rail: settled at once, but never started
    time = np.linspace(0, 5e-4, 5001)
    path = write_settle(tmp_path / "settle.txt", time, np.zeros_like(time), np.full_like(time, level))
    assert_fails("settle", path, "--diff", 0.01, "--cm", 0.02, "--cm-low", 0.3, "--cm-high", 0.9)


@pytest.mark.parametrize("low, high", [(0.9, 0.3), (0.6, 0.6)])
def test_settle_window_garbled(tmp_path, low, high):
    time = np.linspace(0, 5e-4, 5001)
    path = write_settle(tmp_path / "settle.txt", time, np.zeros_like(time), np.full_like(time, 0.6))
    assert_fails("settle", path, "--diff", 0.01, "--cm", 0.02, "--cm-low", low, "--cm-high", high)


def test_settle_window_edges(tmp_path):
    time = np.linspace(0, 5e-4, 5001)
    path = write_settle(tmp_path / "settle.txt", time, np.zeros_like(time), np.full_like(time, 0.6))
    assert figures("settle", path, "--diff", 0.01, "--cm", 0.02, "--cm-low", 0.59, "--cm-high", 0.61)["settle_us"] == 0
    assert_fails("settle", path, "--diff", 0.01, "--cm", 0.02, "--cm-low", 0.61, "--cm-high", 0.9)
    assert_fails("settle", path, "--diff", 0.01, "--cm", 0.02, "--cm-low", 0.3, "--cm-high", 0.59)


@pytest.mark.parametrize("stop, expected", [(440e-6, 100 * math.log(50)), (300e-6, 100 * math.log(50))])
def test_settle_stop_leaves_out_a_later_tone(tmp_path, stop, expected):
    # settles after 391 us; a tone from 450 us would otherwise keep it outside the band
    time = np.linspace(0, 600e-6, 6001)
    diff = 0.5 * np.exp(-time / 100e-6) + np.where(time > 450e-6, 0.03 * np.sin(2 * np.pi * 20e3 * time), 0)
    path = write_settle(tmp_path / "settle.txt", time, diff, np.full_like(time, 0.6))
    options = ["--diff", 0.01, "--cm", 0.02, "--cm-low", 0.3, "--cm-high", 0.9]
    assert_fails("settle", path, *options)
    if stop < expected * 1e-6:
        assert_fails("settle", path, *options, "--stop", stop)
    else:
        assert figures("settle", path, *options, "--stop", stop)["settle_us"] == pytest.approx(expected, abs=0.2)


@pytest.mark.parametrize("stop", [0.0, -1e-6, 700e-6, 0.5e-6])
def test_settle_stop_outside_the_record(tmp_path, stop):
    time = np.linspace(0, 600e-6, 6001)
    path = write_settle(tmp_path / "settle.txt", time, np.zeros_like(time), np.full_like(time, 0.6))
    assert_fails("settle", path, "--diff", 0.01, "--cm", 0.02, "--cm-low", 0.3, "--cm-high", 0.9, "--stop", stop)


@pytest.mark.parametrize("sign", [1, -1])
def test_settle_on_clock_period_means(tmp_path, sign):
    # 30 mV glitches at every edge of a 140 kHz clock on an output that settles after 391 us
    time = np.linspace(0, 800e-6, 160001)
    phase = (time * 280e3) % 1
    glitch = sign * 0.03 * np.exp(-phase / 0.02)
    diff = 0.5 * np.exp(-time / 100e-6) + glitch
    common = 0.6 + 2 * glitch
    path = write_settle(tmp_path / "settle.txt", time, diff, common)
    options = ["--diff", 0.01, "--cm", 0.02, "--cm-low", 0.3, "--cm-high", 0.9]
    assert_fails("settle", path, *options)
    # the glitches' mean, 0.6 mV, moves the 10 mV crossing of the means
    settled = figures("settle", path, *options, "--clock", 140e3)["settle_us"]
    assert settled == pytest.approx(100 * math.log(0.5 / (0.01 - sign * 0.0006)), abs=2)


@pytest.mark.parametrize("clock", ["0", "-140e3", "1e3"])
def test_settle_clock_failures(tmp_path, clock):
    time = np.linspace(0, 600e-6, 6001)
    path = write_settle(tmp_path / "settle.txt", time, np.zeros_like(time), np.full_like(time, 0.6))
    assert_fails("settle", path, "--diff", 0.01, "--cm", 0.02, "--cm-low", 0.3, "--cm-high", 0.9,
                 "--clock", clock)


# HIGH-PASS CORNER

@pytest.mark.parametrize("drop", [3.0, 6.0])
def test_corner_first_order(tmp_path, drop):
    freq = np.geomspace(1.3, 77e3, 301)  # no point at 1 kHz
    gain = 9.6 + high_pass_db(freq, 10)
    path = write_wrdata(tmp_path / "gain.txt", ["frequency", "db(v(out))"], freq, gain)
    result = figures("corner", path, "--drop", drop)
    assert result["corner_hz"] == pytest.approx(high_pass_drop_corner(10, drop), rel=1e-3)


def test_corner_default_drop(tmp_path):
    freq = np.geomspace(1, 100e3, 201)
    path = write_wrdata(tmp_path / "gain.txt", ["frequency", "gain_db"], freq, high_pass_db(freq, 10))
    assert figures("corner", path)["corner_hz"] == pytest.approx(high_pass_drop_corner(10, 3), rel=1e-3)


def test_corner_reference_interpolated(tmp_path):
    # gain rises 5 dB per decade through 1 kHz, and no point lies on 1 kHz
    decade = np.linspace(0.05, 4.05, 41)
    gain = np.interp(decade, [0, 2, 4], [-30, 0, 10])
    path = write_wrdata(tmp_path / "gain.txt", ["frequency", "gain_db"], 10**decade, gain)
    assert figures("corner", path)["corner_hz"] == pytest.approx(10**2.4, rel=1e-5)


@pytest.mark.parametrize("dip_db, corner", [(-8, 10**2.4875), (-2, 10**1.35)])
def test_corner_highest_crossing(tmp_path, dip_db, corner):
    decade = np.linspace(0, 4, 401)
    gain = np.interp(decade, [0, 1.5, 2, 2.3, 2.6, 2.8, 3, 4], [-30, 0, 0, dip_db, 0, 1, 0, 0])
    path = write_wrdata(tmp_path / "gain.txt", ["frequency", "gain_db"], 10**decade, gain)
    assert figures("corner", path)["corner_hz"] == pytest.approx(corner, rel=1e-3)


@pytest.mark.parametrize("case", ["flat", "short"])
def test_corner_failures(tmp_path, case):
    freq = np.geomspace(1, 100e3 if case == "flat" else 500, 101)
    gain = np.zeros_like(freq) if case == "flat" else high_pass_db(freq, 10)
    path = write_wrdata(tmp_path / "gain.txt", ["frequency", "gain_db"], freq, gain)
    assert_fails("corner", path)


def test_corner_named(tmp_path):
    freq = np.geomspace(1, 100e3, 201)
    path = write_wrdata(tmp_path / "gain.txt", ["frequency", "gain_db"], freq, high_pass_db(freq, 4))
    result = figures("corner", path, "--name", "low_hz")
    assert list(result) == ["low_hz"]
    assert result["low_hz"] == pytest.approx(high_pass_drop_corner(4, 3), rel=1e-3)
    assert_fails("corner", path, "--name", "2bad")


# GAIN OF BOTH RANGES

def write_tone(path, amplitude, freq=1e3, span=1.5e-3, offset=0.02):
    time = np.linspace(0, span, 15001)
    # A decaying start and an offset, which the last whole period must leave out.
    start = 0.3 * np.exp(-time / 50e-6)
    return write_tran(path, time, offset + start + amplitude * np.sin(2 * np.pi * freq * time + 0.4))


def gain_figures(tmp_path, high_amplitude, low_amplitude, *extra):
    high = write_tone(tmp_path / "high.txt", high_amplitude)
    low = write_tone(tmp_path / "low.txt", low_amplitude)
    return figures("gain", high, low, "--freq", 1000, "--input", 0.01, "--high", 9.6, "--low", 0, *extra)


def test_gain_known_amplitudes(tmp_path):
    result = gain_figures(tmp_path, 0.01 * 10 ** (9.6 / 20), 0.01 * 10 ** (-0.2 / 20))
    assert result["high_db"] == pytest.approx(9.6, abs=1e-3)
    assert result["low_db"] == pytest.approx(-0.2, abs=1e-3)
    assert result["gain_error_db"] == pytest.approx(0.2, abs=1e-3)


@pytest.mark.parametrize("high_db, low_db, worst", [(9.0, 0.3, 0.6), (9.8, -0.45, 0.45)])
def test_gain_worst_of_both_ranges(tmp_path, high_db, low_db, worst):
    result = gain_figures(tmp_path, 0.01 * 10 ** (high_db / 20), 0.01 * 10 ** (low_db / 20))
    assert result["gain_error_db"] == pytest.approx(worst, abs=1e-3)


def test_gain_factor_of_two(tmp_path):
    result = gain_figures(tmp_path, 0.06, 0.01)
    assert result["high_db"] == pytest.approx(20 * math.log10(6), abs=1e-3)
    assert result["low_db"] == pytest.approx(0.0, abs=1e-3)


@pytest.mark.parametrize("start", [50e-6, 100e-6])
def test_gain_fitted_over_part_of_a_period(tmp_path, start):
    time = np.linspace(0, 350e-6, 3501)
    high = write_tran(tmp_path / "high.txt", time, 0.6 + 0.03 * np.sin(2 * np.pi * 1e3 * time + 0.3))
    low = write_tran(tmp_path / "low.txt", time, 0.6 + 0.005 * np.sin(2 * np.pi * 1e3 * time + 0.3))
    result = figures("gain", high, low, "--freq", 1000, "--input", 0.01, "--high", 9.6, "--low", 0,
                     "--start", start)
    assert result["high_db"] == pytest.approx(20 * math.log10(3), abs=1e-3)
    assert result["low_db"] == pytest.approx(20 * math.log10(0.5), abs=1e-3)
    assert result["gain_error_db"] == pytest.approx(abs(20 * math.log10(0.5)), abs=1e-3)


@pytest.mark.parametrize("start", [-1e-6, 340e-6, 1e-3])
def test_gain_fit_window_must_fit(tmp_path, start):
    time = np.linspace(0, 350e-6, 3501)
    high = write_tran(tmp_path / "high.txt", time, 0.03 * np.sin(2 * np.pi * 1e3 * time))
    low = write_tran(tmp_path / "low.txt", time, 0.01 * np.sin(2 * np.pi * 1e3 * time))
    assert_fails("gain", high, low, "--freq", 1000, "--input", 0.01, "--high", 9.6, "--low", 0, "--start", start)


def drifting_tone(path, amplitude, slope, ripple=0.0, span=300e-6):
    # 108 degrees of the tone, a linear drift and a swap ripple at 140 kHz with its harmonics
    time = np.linspace(0, span, 20001)
    clock = 2 * np.pi * 140e3 * time
    swap = ripple * (np.sin(clock + 0.7) + 0.5 * np.sin(2 * clock) + 0.3 * np.cos(5 * clock))
    value = 0.6 + slope * time + amplitude * np.sin(2 * np.pi * 1e3 * time + 0.3) + swap
    return write_tran(path, time, value)


def drift_figures(tmp_path, high, low, *extra):
    return figures("gain", high, low, "--freq", 1000, "--input", 0.03, "--high", 9.6, "--low", 0,
                   "--start", 50e-6, *extra)


@pytest.mark.parametrize("high_slope, low_slope", [(20.0, -5.0), (-5.0, 20.0)])
def test_gain_drift_and_ripple_removed(tmp_path, high_slope, low_slope):
    high = drifting_tone(tmp_path / "high.txt", 0.09, high_slope, ripple=0.01)
    low = drifting_tone(tmp_path / "low.txt", 0.015, low_slope, ripple=0.01)
    result = drift_figures(tmp_path, high, low, "--clock", 140e3, "--drift")
    assert result["high_db"] == pytest.approx(20 * math.log10(3), abs=0.01)
    assert result["low_db"] == pytest.approx(20 * math.log10(0.5), abs=0.01)
    assert result["high_drift_mv_ms"] == pytest.approx(high_slope, rel=0.01)
    assert result["low_drift_mv_ms"] == pytest.approx(low_slope, rel=0.01)
    assert result["gain_error_db"] == pytest.approx(abs(20 * math.log10(0.5)), abs=0.01)


def test_gain_drift_moves_a_plain_fit(tmp_path):
    # 20 mV/ms against a 30 mV tone over 90 degrees: the plain fit is off, the drift fit is not
    high = drifting_tone(tmp_path / "high.txt", 0.03, 20.0)
    low = drifting_tone(tmp_path / "low.txt", 0.015, 0.0)
    plain = drift_figures(tmp_path, high, low)
    fitted = drift_figures(tmp_path, high, low, "--drift")
    assert abs(plain["high_db"]) > 0.1
    assert fitted["high_db"] == pytest.approx(0, abs=1e-3)


def test_gain_clock_average_keeps_the_tone(tmp_path):
    # a mean over one clock period scales a 10 kHz tone by 0.9966; the correction undoes it
    time = np.linspace(0, 400e-6, 40001)
    high = write_tran(tmp_path / "high.txt", time, 0.09 * np.sin(2 * np.pi * 10e3 * time))
    low = write_tran(tmp_path / "low.txt", time, 0.03 * np.sin(2 * np.pi * 10e3 * time))
    result = figures("gain", high, low, "--freq", 10e3, "--input", 0.03, "--high", 9.6, "--low", 0,
                     "--start", 50e-6, "--clock", 140e3)
    assert result["high_db"] == pytest.approx(20 * math.log10(3), abs=1e-3)
    assert result["low_db"] == pytest.approx(0, abs=1e-3)


@pytest.mark.parametrize("extra", [["--clock", "0"], ["--clock", "-140e3"], ["--clock", "1e3"],
                                   ["--drift", "--no-start"], ["--clock", "140e3", "--no-start"]])
def test_gain_clock_and_drift_failures(tmp_path, extra):
    high = drifting_tone(tmp_path / "high.txt", 0.09, 1.0)
    low = drifting_tone(tmp_path / "low.txt", 0.015, 1.0)
    start = [] if "--no-start" in extra else ["--start", 50e-6]
    options = [item for item in extra if item != "--no-start"]
    assert_fails("gain", high, low, "--freq", 1000, "--input", 0.03, "--high", 9.6, "--low", 0,
                 *start, *options)


@pytest.mark.parametrize("case", ["missing_low", "garbled_high", "no_tone", "bad_input"])
def test_gain_failures(tmp_path, case):
    high = write_tone(tmp_path / "high.txt", 0.03)
    low = write_tone(tmp_path / "low.txt", 0.01)
    amplitude = 0.01
    if case == "missing_low":
        low.unlink()
    elif case == "garbled_high":
        lines = high.read_text().splitlines()
        lines[5] = lines[5].replace("e", "x", 1)
        high.write_text("\n".join(lines) + "\n")
    elif case == "no_tone":
        time = np.linspace(0, 1.5e-3, 15001)
        write_tran(low, time, np.full_like(time, 0.6))
    else:
        amplitude = 0
    assert_fails("gain", high, low, "--freq", 1000, "--input", amplitude, "--high", 9.6, "--low", 0)


# FAILURES COMMON TO EVERY KIND

# OFFSET AFTER A RANGE CHANGE

def write_changes(path, first_offset, second_offset):
    # 0.354 V peak, a third of it after the first change at 0.25 ms, back after the second at
    # 6.25 ms, each change leaving its own offset, on uneven steps with a point at each change
    # as the range pin's breakpoints give
    time = np.unique(np.concatenate([np.linspace(0, 12.25e-3, 4001), np.linspace(0.2e-3, 0.3e-3, 501),
                                     [0.25e-3, 6.25e-3]]))
    tone = 0.354 * np.sin(2 * np.pi * 1e3 * time)
    scale = np.where((time > 0.25e-3) & (time <= 6.25e-3), 1 / 3, 1.0)
    offset = np.where(time <= 0.25e-3, 0.0, np.where(time <= 6.25e-3, first_offset, second_offset))
    return write_tran(path, time, scale * tone + offset)


def offset_figures(path, *extra):
    return figures("offset", path, "--freq", 1000, "--change", 0.25e-3, "--label", "high_to_low",
                   "--change", 6.25e-3, "--label", "low_to_high", "--after", 5e-3, *extra)


def test_offset_known_values(tmp_path):
    result = offset_figures(write_changes(tmp_path / "wave.txt", 0.004, -0.0015))
    assert result["high_to_low_mv"] == pytest.approx(4.0, abs=0.01)
    assert result["low_to_high_mv"] == pytest.approx(-1.5, abs=0.01)
    assert result["high_to_low_tone_mv"] == pytest.approx(118.0, abs=0.1)
    assert result["low_to_high_tone_mv"] == pytest.approx(354.0, abs=0.1)
    assert result["offset_mv"] == pytest.approx(4.0, abs=0.01)


@pytest.mark.parametrize("first, second, worst", [(0.002, -0.007, 7.0), (-0.009, 0.003, 9.0)])
def test_offset_worst_of_both_directions(tmp_path, first, second, worst):
    result = offset_figures(write_changes(tmp_path / "wave.txt", first, second))
    assert result["offset_mv"] == pytest.approx(worst, abs=0.01)


def test_offset_window_of_two_periods(tmp_path):
    path = write_changes(tmp_path / "wave.txt", 0.004, -0.0015)
    result = figures("offset", path, "--freq", 1000, "--change", 0.25e-3, "--label", "first",
                     "--after", 4e-3, "--periods", 2)
    assert result["first_mv"] == pytest.approx(4.0, abs=0.01)


@pytest.mark.parametrize("extra", [
    ["--change", 0.25e-3, "--label", "late", "--after", 12e-3],
    ["--change", -1e-3, "--label", "early", "--after", 0],
    ["--change", 0.25e-3, "--after", 5e-3],
    ["--change", 0.25e-3, "--label", "x", "--change", 6.25e-3, "--label", "x", "--after", 5e-3],
    ["--change", 0.25e-3, "--label", "2bad", "--after", 5e-3],
    ["--after", 5e-3],
    ["--change", 0.25e-3, "--label", "first", "--after", 5e-3, "--periods", 0],
])
def test_offset_failures(tmp_path, extra):
    path = write_changes(tmp_path / "wave.txt", 0.004, -0.0015)
    assert_fails("offset", path, "--freq", 1000, *extra)


def valid_input(kind, path):
    if kind == "noise":
        freq = np.geomspace(20, 20e3, 31)
        return write_noise(path, freq, np.full_like(freq, 1e-8)), []
    if kind in ("thd", "tone", "ripple"):
        time = np.linspace(0, 2e-3, 2001)
        return write_tran(path, time, np.sin(2 * np.pi * 1e3 * time)), ["--freq", 1000, "--periods", 2]
    if kind == "loop":
        freq = np.geomspace(1, 1e8, 141)
        return write_loop(path, freq, 1000 / ((1 + 1j * freq / 1e3) * (1 + 1j * freq / 1e6))), []
    if kind == "offset":
        time = np.linspace(0, 2e-3, 2001)
        return write_tran(path, time, np.sin(2 * np.pi * 1e3 * time)), ["--freq", 1000, "--change", 0,
                                                                        "--label", "only", "--after", 0.5e-3]
    if kind == "settle":
        time = np.linspace(0, 1e-3, 1001)
        diff, common = 0.5 * np.exp(-time / 50e-6), np.full_like(time, 0.6)
        return write_settle(path, time, diff, common), ["--diff", 0.01, "--cm", 0.02, "--cm-low", 0.3, "--cm-high", 0.9]
    freq = np.geomspace(1, 100e3, 101)
    return write_wrdata(path, ["frequency", "gain_db"], freq, high_pass_db(freq, 10)), []


KINDS = ["noise", "thd", "tone", "ripple", "loop", "settle", "corner", "offset"]


@pytest.mark.parametrize("kind", KINDS)
def test_valid_input_passes(tmp_path, kind):
    path, options = valid_input(kind, tmp_path / "data.txt")
    assert figures(kind, path, *options)


@pytest.mark.parametrize("fault", ["missing", "empty", "garbled", "nan", "no_header", "wrong_scale",
                                   "short_row", "one_row"])
@pytest.mark.parametrize("kind", KINDS)
def test_bad_input_fails(tmp_path, kind, fault):
    path, options = valid_input(kind, tmp_path / "data.txt")
    lines = path.read_text().splitlines()
    middle = len(lines) // 2
    if fault == "missing":
        path.unlink()
    elif fault == "empty":
        path.write_text("")
    elif fault == "garbled":
        lines[middle] = lines[middle].replace("e", "x", 1)
    elif fault == "nan":
        tokens = lines[middle].split()
        tokens[1] = "nan"
        lines[middle] = " ".join(tokens)
    elif fault == "no_header":
        lines = lines[1:]
    elif fault == "wrong_scale":
        scale = lines[0].split()[0]
        lines[0] = lines[0].replace(scale, "time" if scale == "frequency" else "frequency")
    elif fault == "short_row":
        lines[middle] = " ".join(lines[middle].split()[:-1])
    elif fault == "one_row":
        lines = lines[:2]
    if fault not in ("missing", "empty"):
        path.write_text("\n".join(lines) + "\n")
    assert_fails(kind, path, *options)


# COMMAND LINE

def test_cli_signoff_dir(tmp_path):
    folder = tmp_path / "run"
    folder.mkdir()
    valid_input("corner", folder / "gain.txt")
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    done = subprocess.run([sys.executable, str(SCRIPT), "corner", "gain.txt"], cwd=ROOT,
                          env=environment, capture_output=True, text=True, check=False)
    assert done.returncode == 0, done.stderr
    assert FIGURE_LINE.fullmatch(done.stdout.strip())


@pytest.mark.parametrize("args", [["thd", "nowhere.txt", "--freq", "1000"],
                                  ["thd", "nowhere.txt"],
                                  ["bogus"]])
def test_cli_failure_is_one_line(tmp_path, args):
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    done = subprocess.run([sys.executable, str(SCRIPT), *args], cwd=tmp_path,
                          env=environment, capture_output=True, text=True, check=False)
    assert done.returncode != 0
    assert done.stdout == ""
    assert len(done.stderr.strip().splitlines()) == 1
