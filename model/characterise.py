#!/usr/bin/env python3
import concurrent.futures
import math
import os
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import extract  # noqa: E402
import icarus  # noqa: E402
import spicedeck  # noqa: E402
from extract import MeasureError  # noqa: E402
from icarus import ModelError  # noqa: E402
from spicedeck import SpiceError  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "bench"
TARGET_HIGH = 9.6
TEST_TONE = 0.03            # V peak, as the system bench
THD_LEVEL = 0.25            # V rms differential output
TRANSFER_PEAK = 0.5         # V, linear peak output of the transfer run
LOOP_CODE = 4               # the fixture's trim code, where the held deck takes the loop gain
NOISE_RECORD = 0.15         # s
RIPPLE_PERIODS = 20


def environment():
    names = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_VDD",
             "SIGNOFF_TEMP", "SIGNOFF_VMIC"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise SpiceError(f"not set: {', '.join(missing)}")
    return {name[len("SIGNOFF_"):].lower(): os.environ[name] for name in names}


def characterise_blocks(work, header, netlist):
    """Capacitors and pseudo-resistors from the block decks, with their sources."""
    for deck in ("model_cfb", "model_couple", "model_res"):
        spicedeck.run(BENCH / f"{deck}.sp", work, deck, header, netlist)

    entries = []
    for level, label in ((1, "high"), (0, "low")):
        for code in range(8):
            values = [extract.capacitance(work / f"cfb_{side}_{level}{code}.txt") for side in "pn"]
            entries.append((f"cf_{label}_{code}", sum(values) / 2,
                            f"C_F, {label} range, trim code {code}: bench/model_cfb.sp, AC current of "
                            f"vout_n and vout_p from 1 to 2 kHz (cfb_p_{level}{code}.txt, "
                            f"cfb_n_{level}{code}.txt)"))
    cc = sum(extract.capacitance(work / f"couple_{side}.txt") for side in "pn") / 2
    entries.append(("cc", cc, "C_C: bench/model_couple.sp, AC current of vin_p and vin_n from 1 to 2 kHz "
                              "(couple_p.txt, couple_n.txt)"))
    rb = 1 / extract.conductance(work / "res_b.txt")
    rf = 1 / extract.conductance(work / "res_f.txt")
    entries.append(("rb", rb, "R_B with its settle switch: bench/model_res.sp, in-phase current of "
                              "vmic_source at 1 mHz (res_b.txt)"))
    entries.append(("rf", rf, "R_F with its settle switch: bench/model_res.sp, in-phase current of "
                              "vout_n at 1 mHz (res_f.txt)"))
    mic_block = extract.capacitance(work / "res_mic.txt")
    return entries, mic_block


def top_level_cards():
    """The bench microphone and the wire load of its node, as the whole-circuit decks hold them."""
    try:
        fixture = (BENCH / "fixture.inc").read_text()
        top = (ROOT / "spice" / "preamp.sp").read_text()
    except OSError as error:
        raise MeasureError(str(error))
    return extract.capacitor_card(fixture, "cmic"), extract.capacitor_card(top, "cw_micp")


def block_parameters(work, header, netlist):
    """Parameters of the blocks and of the microphone node, and the values by name."""
    entries, mic_block = characterise_blocks(work, header, netlist)
    cm, mic_wire = top_level_cards()
    entries.append(("cm", cm, "C_M: the bench microphone, card cmic of bench/fixture.inc"))
    entries.append(("cp_mic", mic_wire + mic_block,
                    "microphone node to ground: card cw_micp of spice/preamp.sp "
                    f"({mic_wire:.4g} F) and bench/model_res.sp, AC current of vmic_p from 100 to 200 kHz "
                    f"({mic_block:.4g} F, res_mic.txt)"))
    return entries


def held_parameters(work, header, netlist, values):
    """Loop gain, offsets and noise of the whole circuit with the clock held."""
    log = spicedeck.run(BENCH / "model_held.sp", work, "model_held", header, netlist)
    held = extract.figures(log, ["offset_l", "common_mode", "offset_r", "loop_re", "loop_im"])
    freq, density = extract.noise_density(work / "noise_density.txt")
    white, levels, noise_error = extract.fit_noise(freq, density)
    entries = [
        ("loop_re", held["loop_re"], "loop gain at 1 kHz, real part: bench/model_held.sp, double injection "
                                     f"with path R held, high range, code {LOOP_CODE} (print loop_re)"),
        ("loop_im", held["loop_im"], "loop gain at 1 kHz, imaginary part: bench/model_held.sp "
                                     "(print loop_im)"),
        ("loop_cf", values[f"cf_high_{LOOP_CODE}"],
         f"C_F at which the loop gain was taken: cf_high_{LOOP_CODE}"),
        ("offset_l", held["offset_l"], "differential output offset, path L held: bench/model_held.sp, "
                                       "operating point of the noise run (print offset_l)"),
        ("offset_r", held["offset_r"], "differential output offset, path R held: bench/model_held.sp, "
                                       "operating point of the loop run (print offset_r)"),
        ("common_mode", held["common_mode"], "output common mode, path L held: bench/model_held.sp "
                                             "(print common_mode)"),
        ("noise_white", white, "input-referred noise, white floor (V^2/Hz): bench/model_held.sp, .noise "
                               "of path L, high range (noise_density.txt), fitted within "
                               f"{100 * noise_error:.1f} %"),
    ]
    for index, (pole, level) in enumerate(zip(extract.NOISE_POLES, levels)):
        entries.append((f"noise_pole_{index}", pole, "noise bank pole (Hz), fixed"))
        entries.append((f"noise_level_{index}", level, f"noise density below the {pole:g} Hz pole "
                                                       "(V^2/Hz): the same fit"))
    return entries


def transfer_parameters(work, header, netlist, linear_gain):
    """Compression from the transfer of the high range, driven to TRANSFER_PEAK of linear output
    by the given gain."""
    amplitude = TRANSFER_PEAK / linear_gain
    spicedeck.run(BENCH / "model_thd.sp", work, "model_thd", header, netlist,
                  [f".param sig_amp={amplitude:.6g}"])
    data = extract.read_table(str(work / "transfer.txt"), "time", 3, min_rows=100)
    order, shape, high, low, residual = extract.fit_transfer(data[:, 0], data[:, 1], data[:, 2], 1e3)
    source = (f"transfer of the high range: bench/model_thd.sp, 1 kHz sine of {amplitude * 1e3:.1f} mV "
              f"over 0.75 ms, path L held (transfer.txt), polynomial of order {order}, "
              f"{residual * 1e3:.3f} mV rms residual")
    entries = [(f"shape_{k}", shape[k], source) for k in range(2, order + 1)]
    entries.append(("swing_high", high, "upper end of the fitted transfer (V, linear output): the same fit"))
    entries.append(("swing_low", low, "lower end of the fitted transfer (V, linear output): the same fit"))
    return entries


def high_range_gains(values, with_loop=True):
    """The model's gain of the high range at each trim code, from its own equations; without the
    loop's share where the held run has not given it yet."""
    cs = extract.series_capacitance(values["cm"], values["cc"], values["cp_mic"])
    loop = complex(values["loop_re"], values["loop_im"]) if with_loop else 0j
    loop_cf = values["loop_cf"] if with_loop else 0.0
    c_mic = values["cm"] + values["cc"] + values["cp_mic"]
    gains = {}
    for code in range(8):
        cf = values[f"cf_high_{code}"]
        poles = [values["rb"] * c_mic, values["rf"] * cf]
        gains[code] = extract.model_gain_db(cs, cf, loop, loop_cf, poles)
    return gains


def model_figures(work, plusargs, code):
    """Gains, noise, ripple and THD of the model in Icarus, each range at the trim code."""
    image = icarus.compile_model(work)
    figures = {}
    for level, label in ((1, "high"), (0, "low")):
        wave, _ = icarus.run_model(image, work, f"model_{label}", plusargs, range=level, code=code,
                                   amplitude=TEST_TONE, tone_at=icarus.SETTLED, stop=icarus.SETTLED + 2e-3,
                                   record_from=icarus.SETTLED - 5e-5, sample_ns=1000)
        figures[f"gain_{label}_db"] = icarus.tone_gain_db(wave, TEST_TONE, 1e3, icarus.SETTLED)

    wave, _ = icarus.run_model(image, work, "model_noise", plusargs, range=1, code=code,
                               stop=icarus.SETTLED + NOISE_RECORD, record_from=icarus.SETTLED,
                               sample_ns=icarus.STEP * 1e9)
    figures["noise_uv"] = icarus.weighted_noise_uv(wave, figures["gain_high_db"])

    # The ripple is taken without noise, which would fill the clock's bin.
    wave, _ = icarus.run_model(image, work, "model_ripple", plusargs, range=1, code=code, noise=0,
                               stop=icarus.SETTLED + (RIPPLE_PERIODS + 1) / icarus.CLOCK,
                               record_from=icarus.SETTLED, sample_ns=50)
    figures["ripple_mv"] = icarus.ripple_mv(wave, RIPPLE_PERIODS)

    figures["thd_pct"] = model_thd(image, work, plusargs, 10 ** (figures["gain_high_db"] / 20), code)
    return figures


def main():
    started = time.monotonic()
    try:
        env = environment()
        work = Path(env["dir"])
        header, netlist = Path(env["header"]), Path(env["netlist"])
        vdd, vmic = float(env["vdd"]), float(env["vmic"])
        spicedeck.write_spiceinit(work)

        # BLOCKS
        entries = block_parameters(work, header, netlist)
        values = {name: value for name, value, _ in entries}

        # WHOLE CIRCUIT, CLOCK HELD, AND TRANSFER
        # The two whole-circuit decks run side by side. The transfer's drive comes from the
        # capacitor ratio alone, because the loop gain is not known until the held run ends.
        linear_gain = 10 ** (high_range_gains(values, with_loop=False)[LOOP_CODE] / 20)
        with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
            transfer = pool.submit(transfer_parameters, work, header, netlist, linear_gain)
            entries += held_parameters(work, header, netlist, values)
            values = {name: value for name, value, _ in entries}

            # TRIM
            code = extract.pick_trim(high_range_gains(values), TARGET_HIGH)

            # TRANSISTORS
            # The whole circuit's gain at the picked code runs beside the rest of the transfer
            # and the model.
            gain_run = pool.submit(spicedeck.run, BENCH / "model_gain.sp", work, "model_gain", header,
                                   netlist, [f".param code={code}"])
            entries += transfer.result()

            # PARAMETERS
            parameters = work / "model_params.txt"
            extract.write_parameters(parameters, [
                f"Parameters of model/preamp.sv at {env['corner']} ({vdd} V, {env['temp']} C), "
                "written by model/characterise.py from the corner's sign-off header and netlist.",
            ], entries + [("vdd", vdd, "supply of the corner, for the testbench: SIGNOFF_VDD"),
                          ("vmic", vmic, "microphone bias of the corner, for the testbench: SIGNOFF_VMIC"),
                          ("corner", 1, "marks a corner's parameter file")])
            plusargs = extract.read_parameters(parameters)

            # MODEL IN ICARUS
            model = model_figures(work, plusargs, code)
            transistors = extract.figures(gain_run.result(), ["high_db", "low_db"])
        delta = extract.worst_delta({"high": model["gain_high_db"], "low": model["gain_low_db"]},
                                    {"high": transistors["high_db"], "low": transistors["low_db"]})
    except (SpiceError, MeasureError, ModelError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    printed = [("gain_delta_db", delta), ("gain_high_db", model["gain_high_db"]),
               ("gain_low_db", model["gain_low_db"]), ("trim_code", code), ("noise_uv", model["noise_uv"]),
               ("ripple_mv", model["ripple_mv"]), ("thd_pct", model["thd_pct"]),
               ("transistor_high_db", transistors["high_db"]), ("transistor_low_db", transistors["low_db"]),
               ("elapsed_s", time.monotonic() - started)]
    for name, value in printed:
        print(f"{name} = {value:.6g}")
    return 0


def model_thd(image, work, plusargs, gain, code, level=THD_LEVEL, attempts=4):
    """THD of the high range with the input set, by repeated runs, for `level` V rms output."""
    amplitude = level * math.sqrt(2) / gain
    for attempt in range(attempts):
        wave, _ = icarus.run_model(image, work, f"model_thd_{attempt}", plusargs, range=1, code=code,
                                   amplitude=amplitude, tone_at=icarus.SETTLED, stop=icarus.SETTLED + 3e-3,
                                   record_from=icarus.SETTLED, sample_ns=1000)
        thd_pct, vout_mvrms = icarus.thd(wave, 1e3)
        if abs(vout_mvrms / (level * 1e3) - 1) < 0.005:
            return thd_pct
        amplitude *= level * 1e3 / vout_mvrms
    raise ModelError(f"the output did not reach {level * 1e3:g} mVrms within 0.5 % in {attempts} runs")


if __name__ == "__main__":
    sys.exit(main())
