import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "model"))

import extract  # noqa: E402
import icarus  # noqa: E402
import spicedeck  # noqa: E402
import sweep  # noqa: E402
from extract import MeasureError  # noqa: E402


# BLOCK READERS

def test_capacitance_of_a_known_capacitor():
    assert extract.capacitance(CASES / "model_cap.txt") == pytest.approx(0.5e-12, rel=1e-6)


def test_capacitance_scales_with_the_drive():
    assert extract.capacitance(CASES / "model_cap.txt", drive=0.5) == pytest.approx(1e-12, rel=1e-6)


def test_capacitance_with_swapped_sign_fails():
    with pytest.raises(MeasureError, match="not positive"):
        extract.capacitance(CASES / "model_cap_swapped.txt")


def test_capacitance_of_a_resistor_fails():
    with pytest.raises(MeasureError):
        extract.capacitance(CASES / "model_conductance.txt")


def test_capacitance_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        extract.capacitance(tmp_path / "absent.txt")


def test_capacitance_garbled_file_fails():
    with pytest.raises(MeasureError, match="not numeric"):
        extract.capacitance(CASES / "model_cap_garbled.txt")


def test_conductance_of_a_known_resistor():
    assert 1 / extract.conductance(CASES / "model_conductance.txt") == pytest.approx(33e12, rel=1e-6)


def test_conductance_with_swapped_sign_fails(tmp_path):
    lines = (CASES / "model_conductance.txt").read_text().splitlines()
    swapped = [lines[0]] + [" ".join([row.split()[0]] + [f"{-float(x):.8e}" for x in row.split()[1:]])
                            for row in lines[1:]]
    (tmp_path / "swapped.txt").write_text("\n".join(swapped) + "\n")
    with pytest.raises(MeasureError, match="not positive"):
        extract.conductance(tmp_path / "swapped.txt")


def test_printed_figures():
    log = (CASES / "model_held.log").read_text()
    found = extract.figures(log, ["offset_l", "loop_re", "loop_im"])
    assert found == {"offset_l": -2.416923328e-10, "loop_re": 92.355731928, "loop_im": -11.86081637}


def test_missing_figure_fails():
    log = (CASES / "model_held.log").read_text()
    with pytest.raises(MeasureError, match="not printed: offset_r"):
        extract.figures(log, ["offset_l", "offset_r"])


def test_garbled_figure_fails():
    log = (CASES / "model_held_garbled.log").read_text()
    with pytest.raises(MeasureError, match="not a number"):
        extract.figures(log, ["offset_l"])


def test_capacitor_card():
    text = "cmic sig micp 2p\ncw_micp micp vss 0.1p\n"
    assert extract.capacitor_card(text, "cmic") == pytest.approx(2e-12)
    assert extract.capacitor_card(text, "cw_micp") == pytest.approx(0.1e-12)
    with pytest.raises(MeasureError):
        extract.capacitor_card(text, "cw_micn")


# FITS

def test_noise_fit_recovers_a_known_bank():
    freq = np.logspace(math.log10(20), math.log10(20e3), 61)
    levels = np.zeros(len(extract.NOISE_POLES))
    levels[2], levels[6] = 4e-12, 2e-14
    density = np.sqrt(extract.bank_density(freq, 3e-15, levels))
    white, fitted, error = extract.fit_noise(freq, density)
    assert white == pytest.approx(3e-15, rel=1e-3)
    assert fitted == pytest.approx(levels, abs=1e-3 * 4e-12)
    assert error < 1e-3


def test_transfer_fit_recovers_known_coefficients():
    freq, gain, lag = 1e3, 2.9, 0.2e-6
    time = np.linspace(0, 0.75e-3, 3000)
    vin = 0.17 * np.sin(2 * np.pi * freq * time)
    u = gain * 0.17 * np.sin(2 * np.pi * freq * (time - lag))
    vout = u - 0.08 * u ** 2 - 0.3 * u ** 3
    order, shape, high, low, residual = extract.fit_transfer(time, vin, vout, freq)
    assert order == 3
    assert shape[2] == pytest.approx(-0.08, rel=0.02)
    assert shape[3] == pytest.approx(-0.3, rel=0.02)
    assert high == pytest.approx(gain * 0.17, rel=1e-3)
    assert low == pytest.approx(-gain * 0.17, rel=1e-3)
    assert residual < 1e-4


def test_transfer_limit_where_it_stops_rising():
    shape = np.zeros(extract.MAX_ORDER + 1)
    shape[3] = -1.0                                 # slope 1 - 3 u^2 falls to zero at 0.577
    assert extract.monotonic_limit(shape, 1.0) == pytest.approx(1 / math.sqrt(3), abs=1e-3)
    assert extract.monotonic_limit(shape, -1.0) == pytest.approx(-1 / math.sqrt(3), abs=1e-3)
    assert extract.monotonic_limit(shape, 0.4) == pytest.approx(0.4)


def test_inverted_transfer_fails():
    time = np.linspace(0, 0.75e-3, 3000)
    vin = 0.1 * np.sin(2 * np.pi * 1e3 * time)
    with pytest.raises(MeasureError, match="not positive"):
        extract.fit_transfer(time, vin, -3 * vin, 1e3)


# GAIN, PICK AND WORST

def test_gain_of_a_capacitor_ratio_of_three():
    assert extract.model_gain_db(1.5e-12, 0.5e-12) == pytest.approx(9.542, abs=1e-3)


def test_series_capacitance():
    assert extract.series_capacitance(2e-12, 6e-12, 0) == pytest.approx(1.5e-12)
    assert extract.series_capacitance(2e-12, 6e-12, 0.1e-12) == pytest.approx(12e-24 / 8.1e-12)


def test_loop_share_scales_with_feedback():
    assert extract.loop_share(100 + 0j, 0.5e-12, 0.5e-12) == pytest.approx(100 / 101)
    assert extract.loop_share(100 + 0j, 1.5e-12, 0.5e-12) == pytest.approx(300 / 301)
    assert extract.loop_share(100 + 0j, 0.5e-12, 0.0) == 1.0


def test_pick_trim():
    gains = {0: 10.9, 1: 10.6, 2: 10.2, 3: 9.85, 4: 9.5, 5: 9.2}
    assert extract.pick_trim(gains, 9.6) == 4
    assert extract.pick_trim(gains, 10.1) == 2
    assert extract.pick_trim({3: 9.7, 4: 9.5}, 9.6) == 3


def test_worst_delta_in_both_orders():
    model = {"high": 9.60, "low": 0.10}
    transistors = {"high": 9.50, "low": 0.40}
    assert extract.worst_delta(model, transistors) == pytest.approx(0.30)
    assert extract.worst_delta(transistors, model) == pytest.approx(0.30)
    swapped = {"high": 9.90, "low": 0.15}
    assert extract.worst_delta(model, swapped) == pytest.approx(0.30)
    assert extract.worst_delta({"high": 9.6, "low": 0.1}, {"high": 9.6, "low": -0.1}) == pytest.approx(0.2)


def test_worst_delta_of_unlike_ranges_fails():
    with pytest.raises(MeasureError):
        extract.worst_delta({"high": 9.6}, {"high": 9.6, "low": 0.1})


# PARAMETER FILE

def test_parameter_file_round_trip(tmp_path):
    path = tmp_path / "params.txt"
    extract.write_parameters(path, ["corner tt"], [("cc", 6e-12, "C_C: a deck"), ("rf", 1e13, "R_F: a deck")])
    text = path.read_text().splitlines()
    assert text == ["// corner tt", "// C_C: a deck", "+cc=6.000000000e-12", "// R_F: a deck",
                    "+rf=1.000000000e+13"]
    assert extract.read_parameters(path) == ["+cc=6.000000000e-12", "+rf=1.000000000e+13"]


def test_garbled_parameter_file_fails(tmp_path):
    path = tmp_path / "params.txt"
    path.write_text("// C_C\ncc 6e-12\n")
    with pytest.raises(MeasureError, match="line 2"):
        extract.read_parameters(path)
    with pytest.raises(MeasureError):
        extract.read_parameters(tmp_path / "absent.txt")


def test_parameter_that_is_not_finite_fails(tmp_path):
    with pytest.raises(MeasureError):
        extract.write_parameters(tmp_path / "p.txt", [], [("cc", float("nan"), "C_C")])


# MEASUREMENTS ON THE MODEL'S OUTPUT

def write_wave(path, time, value):
    rows = "\n".join(f"{t:.12e} {v:.12e}" for t, v in zip(time, value))
    path.write_text("time vdiff\n" + rows + "\n")
    return path


def test_tone_gain_of_a_known_sine(tmp_path):
    time = np.arange(0, 2.2e-3, 1e-6)
    wave = write_wave(tmp_path / "tone.txt", time, 0.09 * np.sin(2 * np.pi * 1e3 * time) + 0.01)
    assert icarus.tone_gain_db(wave, 0.03, 1e3, 2e-4) == pytest.approx(20 * math.log10(3), abs=1e-4)


def test_tone_gain_without_a_tone_fails(tmp_path):
    time = np.arange(0, 2.2e-3, 1e-6)
    wave = write_wave(tmp_path / "flat.txt", time, np.zeros_like(time))
    with pytest.raises(MeasureError, match="no tone"):
        icarus.tone_gain_db(wave, 0.03, 1e3, 2e-4)


def test_weighted_noise_of_white_noise(tmp_path):
    step, density = icarus.STEP, 1e-14                    # V^2/Hz at the output
    count = int(0.3 / step)
    samples = np.random.default_rng(7).normal(0, math.sqrt(density / (2 * step)), count)
    wave = write_wave(tmp_path / "noise.txt", np.arange(count) * step, samples)
    freq = np.array([20.0, 20e3])
    expected = math.sqrt(icarus.measure.band_power(freq, [density / 4] * 2, 20, 20e3,
                                                   icarus.measure.a_weighting)) * 1e6
    assert icarus.weighted_noise_uv(wave, 20 * math.log10(2)) == pytest.approx(expected, rel=0.05)


def test_weighted_noise_of_a_coarse_record_fails(tmp_path):
    time = np.arange(0, 0.2, 2e-6)
    wave = write_wave(tmp_path / "coarse.txt", time, np.zeros_like(time))
    with pytest.raises(MeasureError, match="not sampled"):
        icarus.weighted_noise_uv(wave, 0.0)


# DECKS ON THE SIGN-OFF NETLIST

def test_compose_drops_the_netlist_cells(tmp_path):
    (tmp_path / "spice").mkdir()
    (tmp_path / "bench").mkdir()
    (tmp_path / "build" / "phasegen").mkdir(parents=True)
    (tmp_path / "spice" / "leaf.sp").write_text(".subckt leaf a b\nr1 a b 1k\n.ends leaf\n")
    (tmp_path / "spice" / "top.sp").write_text(
        ".include leaf.sp\n.include ../build/phasegen/phasegen.sp\n"
        ".subckt top a b\nxleaf a\n+ b leaf\n.ends top\n")
    (tmp_path / "build" / "phasegen" / "phasegen.sp").write_text(".subckt phasegen a\n.ends\n")
    (tmp_path / "bench" / "deck.sp").write_text(
        "deck: title\n.param vdd=1.2 code=4\n.include ../spice/top.sp\nxtop in 0 top\n.end\n")
    (tmp_path / "header.spice").write_text(".temp 27\n.param vdd=1.08\n")
    (tmp_path / "cells.spice").write_text(".subckt leaf a b\nr1 a b 2k\n.ends leaf\n")
    text = spicedeck.compose(tmp_path / "bench" / "deck.sp", tmp_path / "header.spice",
                             tmp_path / "cells.spice", [".param code=3"])
    lines = text.splitlines()
    assert lines[0] == "deck: title"
    assert lines[1] == f".include {tmp_path / 'header.spice'}"
    assert ".subckt leaf a b" not in lines
    assert "r1 a b 1k" not in lines
    assert not any("phasegen" in line for line in lines)
    assert ".subckt top a b" in lines and "xleaf a b leaf" in lines
    assert lines[-3:] == [".param code=3", ".param vdd=1.08", ".end"]


def test_compose_without_end_fails(tmp_path):
    (tmp_path / "deck.sp").write_text("deck: title\nr1 a 0 1k\n")
    (tmp_path / "header.spice").write_text("")
    (tmp_path / "cells.spice").write_text("")
    with pytest.raises(spicedeck.SpiceError, match=".end"):
        spicedeck.compose(tmp_path / "deck.sp", tmp_path / "header.spice", tmp_path / "cells.spice")


def test_command_without_its_environment_fails():
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    done = subprocess.run([sys.executable, str(ROOT / "model" / "characterise.py")], env=environment,
                          capture_output=True, text=True, cwd=ROOT)
    assert done.returncode != 0
    assert "not set: SIGNOFF_DIR" in done.stderr


# THE MODEL IN ICARUS

@pytest.fixture(scope="module")
def model_image(tmp_path_factory):
    try:
        return icarus.compile_model(tmp_path_factory.mktemp("model"))
    except icarus.ModelError as error:
        pytest.fail(str(error))


def test_model_gain_of_a_capacitor_ratio_of_three(model_image):
    parameters = ["+corner=1", "+cm=2e-12", "+cc=6e-12", "+cf_high_4=0.5e-12", "+cf_low_4=1.5e-12",
                  "+rb=1e20", "+rf=1e20"]
    work = model_image.parent
    gains = {}
    for level, label in ((1, "high"), (0, "low")):
        wave, _ = icarus.run_model(model_image, work, label, parameters, range=level, code=4,
                                   amplitude=0.03, tone_at=icarus.SETTLED, stop=icarus.SETTLED + 2e-3,
                                   record_from=icarus.SETTLED - 5e-5, sample_ns=1000)
        gains[label] = icarus.tone_gain_db(wave, 0.03, 1e3, icarus.SETTLED)
    assert gains["high"] == pytest.approx(20 * math.log10(3), abs=0.01)
    assert gains["low"] == pytest.approx(0.0, abs=0.01)


def test_model_holds_its_output_while_settling(model_image):
    wave, log = icarus.run_model(model_image, model_image.parent, "settling", ["+corner=1"], range=1,
                                 amplitude=0.03, stop=1e-4, sample_ns=1000)
    data = icarus.measure.read_table(str(wave), "time", 2)
    assert "settle 1" in log
    assert np.max(np.abs(data[:, 1])) == 0.0


def test_model_steps_by_the_path_offsets(model_image):
    wave, _ = icarus.run_model(model_image, model_image.parent, "ripple", ["+corner=1", "+offset_l=1e-3",
                               "+offset_r=-1e-3"], range=1, noise=0, stop=icarus.SETTLED + 21 / icarus.CLOCK,
                               record_from=icarus.SETTLED, sample_ns=50)
    # a 2 mV square wave at the clock has 4/pi mV at its fundamental
    assert icarus.ripple_mv(wave, 20) == pytest.approx(4 / math.pi, rel=0.01)


# SWEEPS

def test_overload_level_between_two_points():
    points = [(100.0, 0.1), (200.0, 0.5), (300.0, 2.0), (400.0, 5.0)]
    assert sweep.overload_mvrms(points, 1.0) == pytest.approx(200 * math.sqrt(1.5))
    fraction = math.log(1.5) / math.log(2.5)                # from 2 % to 3 % of the 2 % to 5 % step
    assert sweep.overload_mvrms(points, 3.0) == pytest.approx(300 * (4 / 3) ** fraction)


def test_overload_never_reached_fails():
    with pytest.raises(MeasureError):
        sweep.overload_mvrms([(100.0, 0.1), (200.0, 0.5)], 1.0)


def test_thd_at_a_level():
    points = [(100.0, 0.1), (400.0, 1.6)]
    assert sweep.thd_at(points, 200.0) == pytest.approx(0.4)
    with pytest.raises(MeasureError):
        sweep.thd_at(points, 500.0)


def test_period_amplitudes_of_a_known_tone():
    time = np.arange(0, 3e-3, 1e-6)
    value = 0.2 * np.sin(2 * np.pi * 1e3 * time + 0.3) - 0.05 + 4.0 * (time - 1.5e-3)
    windows = sweep.period_amplitudes(time, value, 1e-3, hop=5e-4)
    assert [round(end * 1e3, 6) for end, _, _ in windows] == [2.0, 2.5]
    for (end, amplitude, offset) in windows:
        assert amplitude == pytest.approx(0.2, rel=1e-3)
        assert offset == pytest.approx(-0.05 + 4.0 * (end - 0.5e-3 - 1.5e-3), abs=1e-4)


def test_recovery_after_the_last_window_outside():
    inside, outside = 0.1, 0.1 * 10 ** (0.2 / 20)
    windows = [(1.0e-3, outside, 0), (1.1e-3, inside, 0), (1.2e-3, outside, 0), (1.3e-3, inside, 0),
               (1.4e-3, inside, 0)]
    assert sweep.recovery_ms(windows, 0.1, 0.2e-3) == pytest.approx(1.1)
    assert sweep.recovery_ms(windows[:3], 0.1, 0.2e-3) is None
    low = [(1.0e-3, 0.1 / 10 ** (0.2 / 20), 0), (1.1e-3, inside, 0)]
    assert sweep.recovery_ms(low, 0.1, 0.0) == pytest.approx(1.1)


def test_testbench_events():
    log = "settle 1 at 1.0e-08\nrange 0 at 2.2e-03\nsettle 0 at 1.25e-04\nsettled 0 at 3\n"
    assert sweep.events(log, "settle") == [("1", 1.0e-08), ("0", 1.25e-04)]
    assert sweep.events(log, "range") == [("0", 2.2e-03)]
