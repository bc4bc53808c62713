# Real-number model

`model/preamp.sv` models the whole preamplifier behind the IP's own pins, in real numbers, for
Icarus 13 (`iverilog -g2012`). The phase generator inside it is the RTL itself, instantiated as
`phases`, so every phase output and `settle` and `range_hi` are nets of the model
(`dut.gate_l`, `dut.settle`). The analog path around it is a handful of discrete-time equations
evaluated every 500 ns, whose values come from block simulations at the corner in question.

| Port | Type | Meaning |
|---|---|---|
| `vdd`, `vss`, `vmic` | real, V | supplies; the outputs are clamped to `vss` and `vdd` |
| `micp`, `micn` | real, V | microphone signal behind its 2 pF, open-circuit |
| `outp`, `outn` | real, V | differential output |
| `ibias` | real, A | bias current; at zero or below the outputs sit at `vss` |
| `clk`, `rst_n`, `range` | logic | clock, reset and range pin of the phase generator |
| `trim2`, `trim1`, `trim0` | logic | trim code of the C_F array |

## Equations

With v_s the microphone source (`micp - micn` plus the input-referred noise) and a step of
Δt = 500 ns:

- The microphone node, C_M in series with C_C and its parasitic C_p, leaks to `vmic` through
  R_B: m[n] = m[n-1] exp(-Δt/R_B C_mic) + (C_M/C_mic)(v_s[n] - v_s[n-1]), with
  C_mic = C_M + C_C + C_p.
- The charge q = C_C m reaches the virtual ground, and the charge that it leaves on C_F leaks
  through R_F: q_F[n] = q_F[n-1] exp(-Δt/R_F C_F) + q[n] - q[n-1], and v_F = q_F/C_F.
- The loop takes its share |T/(1+T)| of that, with T the loop gain at 1 kHz scaled by C_F from
  the C_F at which it was taken.
- The compression y = u + Σ c_k u^k acts on that linear output u, which is first held within
  the swing over which the transfer was fitted.
- The output is vdiff = y + the offset of the active path, and `outp`, `outn` are the output
  common mode ± vdiff/2.

In band this gives the gain C_s/C_F |T/(1+T)| with C_s = C_M C_C/(C_M + C_C + C_p), and
high-pass corners at 1/(2π R_B C_mic) and 1/(2π R_F C_F). While `settle` is high (or unknown,
before the first reset) the settle switches short R_B, R_F and R_G, so m and q_F are held at
zero and the output carries the path offset alone. `settle` rises only at reset. `range_hi`
picks C_F of the high or low range at the trim pins' code. The array switches capacitors in
or out from plates held at the input nodes' level, which moves no charge at the virtual
ground, so a range change keeps q_F and the output takes the new gain at once. The path whose gate and drain switches are both on sets the
offset, so the output steps by the difference at each swap. The noise is a white sequence plus
ten first-order low-passed sequences (poles from 2 Hz to 63 kHz), each drawn with
`$dist_normal` from one fixed seed, and sized so that their densities add up to the measured
one. R_G gets no pole of its own, because the level shifter that it hangs from follows the input
node at low frequency.

## Parameters

The model bench writes `model_params.txt` in its run folder: one plusarg a line, each after a
comment that names the deck, the measure and the file it came from. A value that is not given
keeps the specification's design value (C_F 0.5 and 1.5 pF at code 4 in steps of 3.5 %, C_C
6 pF, ideal amplifier, no noise, no offset, no compression). The logic bench runs on those, and
the model says so when it starts.

| Plusarg | Meaning | Source at the corner |
|---|---|---|
| `cf_high_N`, `cf_low_N` | C_F of each range at trim code N | `bench/model_cfb.sp`, array alone, AC current into the held output |
| `cc` | C_C | `bench/model_couple.sp`, block alone, AC current into the held input node |
| `rb`, `rf` | R_B and R_F with their settle switches | `bench/model_res.sp`, in-phase current at 1 mHz at the operating point |
| `cm`, `cp_mic` | C_M and the microphone node's parasitic | cards `cmic` and `cw_micp` of the fixture and top level, and `bench/model_res.sp` at 100 kHz |
| `loop_re`, `loop_im`, `loop_cf` | loop gain at 1 kHz and its C_F | `bench/model_held.sp`, double injection, path R held, high range, code 4 |
| `offset_l`, `offset_r`, `common_mode` | path offsets and output common mode | `bench/model_held.sp`, operating points with path L and path R held |
| `noise_white`, `noise_pole_N`, `noise_level_N` | noise floor and bank | `bench/model_held.sp`, `.noise` of path L, high range, fitted by non-negative least squares |
| `shape_K`, `swing_high`, `swing_low` | compression and its range | `bench/model_thd.sp`, 0.75 ms of a 1 kHz sine at 0.5 V linear peak, path L held |
| `vdd`, `vmic` | supplies of the corner | for the testbench |

## Model bench

`signoff sim signoff/preamp.toml model --corner CORNER` runs `model/characterise.py` once for
the corner, on the sign-off header and netlist (the input stage extracted from its layout, the
other blocks from their schematics, the phase generator as its netlist of kit cells). It runs
the three block decks, then the two whole-circuit decks above side by side (the transfer driven to
0.5 V of linear peak by the capacitor ratio, since the loop gain comes from the other deck). As
soon as the held deck ends it picks the trim code whose model gain in the high range is nearest
9.6 dB, and starts the whole circuit's AC gain at 1 kHz in both ranges at that code with path L
held (`bench/model_gain.sp`). Once the transfer is fitted it writes the parameter file and runs
the model in Icarus (1 kHz tone of 30 mV in each range after `settle` has fallen, 0.15 s of
noise, 20 clock periods of ripple, the THD at 250 mVrms). The whole-circuit decks drop the
netlist's cells from `bench/fixture.inc` and `spice/preamp.sp` and keep the rest.

With the decks run one after the other (commit 93416b7), the command took 145 s at tt alone on
one core, and 211 s at tt, 218 s at slow_cold and 189 s at fast_hot with the three corners side
by side on the shared machine. Run side by side as above, it took 109 s at tt with the `system`
bench beside it, using two cores at most. The transfer's drive then differs by 1 % from the
earlier one, which moved the model's figures at tt by at most 0.01 dB of gain and 0.011 % of THD
(gain_delta_db 0.058 dB against 0.048 dB); the tables below are those of commit 93416b7.

## Results

From `signoff sim signoff/preamp.toml model --corner CORNER --samples 0` (`make model-runs`),
with the model and bench files of commit 93416b7. The tt run repeated at commit 4c83903 gave the
same figures to the printed digits. The model's figures are the model's own, in Icarus. The transistor gains
are the whole circuit with its input stage extracted, at the model's trim code, path L held.

| Figure | tt | slow_cold | fast_hot |
|---|---|---|---|
| Trim code picked from the model | 3 | 1 | 5 |
| Gain, high range, model (dB) | 9.629 | 9.678 | 9.588 |
| Gain, high range, transistors (dB) | 9.581 | 9.638 | 9.544 |
| Gain, low range, model (dB) | 0.159 | 0.204 | 0.183 |
| Gain, low range, transistors (dB) | 0.141 | 0.187 | 0.173 |
| `gain_delta_db`, worst of both ranges (row `model_gain`, at most 0.3 dB) | 0.048 | 0.039 | 0.044 |
| Noise, A-weighted, input-referred, model (uVrms) | 12.86 | 11.56 | 15.43 |
| THD at 250 mVrms, high range, model (%) | 0.357 | 0.888 | 0.635 |
| Ripple at the clock, peak, model (mV) | 1.7e-6 | 2.3e-6 | 4.2e-6 |

Parameters behind these figures:

| Parameter | tt | slow_cold | fast_hot |
|---|---|---|---|
| C_F high / low at the picked code (pF) | 0.4826 / 1.4476 | 0.4919 / 1.4757 | 0.4681 / 1.3991 |
| C_C (pF) | 6.000 | 6.597 | 5.402 |
| C_s (pF) | 1.480 | 1.516 | 1.439 |
| R_B (Ohm) | 3.3e13 | 7.9e14 | 2.7e11 |
| R_F (Ohm) | 1.0e13 | 3.3e14 | 8.6e10 |
| Loop gain at 1 kHz, code 4 | 93.1 at -7.3 deg | 119.2 at -7.2 deg | 44.8 at -4.8 deg |
| Loss to the loop, high / low range (dB) | 0.095 / 0.032 | 0.080 / 0.027 | 0.185 / 0.062 |
| White noise floor (nV/sqrt(Hz)) | 54.0 | 42.9 | 65.1 |
| Compression: order, fit residual (mV rms) | 10, 0.195 | 11, 0.191 | 5, 2.20 |

The figures that the model takes from the transistors come back close to the transistor benches
themselves.

- Noise: the `noise` bench reads 13.11, 11.60 and 15.39 uVrms in the CI run of a72b4cf. The model
  is 2 % low at tt. Four records of 0.15 s spread from 12.67 to 13.03 uVrms there, and one of
  0.6 s gives 13.02 uVrms, so the gap is mostly the spread of the bench's short record.
- High-pass corner: the model's R_F with C_F gives 0.0327 Hz (high) and 0.0109 Hz (low) at tt and
  code 3, against 0.0342 and 0.0116 Hz from `signoff sim signoff/preamp.toml highpass --corner
  tt` at 27 C and code 4 (commit 8831bef). At fast_hot it gives 3.96 and 1.32 Hz at code 5,
  against 3.93 and 1.44 Hz at code 4 in the CI run of a72b4cf. The R_B corner lies some fifty
  times lower.
- THD: the model's 0.357 % at tt compares with 0.431 % from `signoff sim signoff/preamp.toml thd
  --corner tt` (commit 8831bef, 201 s wall, transistor transient, input stage extracted). At
  slow_cold and fast_hot the `thd` bench read 0.75 and 0.37 % in the CI run of a72b4cf, against
  the model's 0.89 and 0.64 %. The fit at fast_hot is poor (note "Compression of the
  real-number model").
- Ripple: without mismatch the two paths are alike, so the path offsets are below 10 nV and the
  model's ripple is nil. The transistor `ripple` row (0.42 to 8.99 mV over 20 mismatch samples)
  comes from mismatch and switching charge, neither of which a nominal model holds.

## THD against level

`make model-thd` sweeps a 1 kHz tone in 0.5 dB steps from 10 mVrms of output until the THD
passes 3 %, in both ranges at the picked trim code, with the noise turned off so that the low
levels show distortion alone. It writes `build/model/thd_sweep.csv` (corner, range,
output_mvrms, thd_pct) for the datasheet's plot. Each overload point is interpolated in log THD
against log level; so is the THD at 250 mVrms, which is why it differs a little from the bench's
direct figure. Made with the files of commit 0d3472c, on the parameters of that commit's own
`model` bench runs at the three corners, not on those of the table above.

| Corner | Range | Trim code | THD at 10 mVrms (%) | THD at 250 mVrms (%) | Output at 1 % THD (mVrms) | Output at 3 % THD (mVrms) |
|---|---|---|---|---|---|---|
| tt | high | 3 | 0.0113 | 0.156 | 307 | 347 |
| tt | low | 3 | 0.0112 | 0.156 | 307 | 347 |
| slow_cold | high | 1 | 0.0018 | 0.101 | 310 | 344 |
| slow_cold | low | 1 | 0.0018 | 0.101 | 310 | 344 |
| fast_hot | high | 5 | 0.0031 | 0.384 | 328 | 354 |
| fast_hot | low | 5 | 0.0022 | 0.384 | 327 | 354 |

The compression is taken from the high range and applied to the output in both ranges, so both
ranges overload at the same output level, and the low range takes 9.6 dB more input for it. The
low range's own transfer has not been simulated on transistors. The `thd` bench read 0.19, 0.10
and 0.70 % at 250 mVrms at the same three corners in the clean-clone CI run of 0d3472c, so the
model reads low at fast_hot. The sweep does not reach the crossings at 1.08 V and 85 C where
the transistor rows miss. The THD at 10 mVrms is that of the fitted polynomial near zero, and
its digits below 0.01 % mean little.

## Range switching

`make model-switching` runs a 1 kHz tone for 2 ms in one range and then toggles the range pin,
at eight points of the tone's period, in both directions, with the input set for 100 and
250 mVrms of output in the high range. The output is recorded for 20 ms after the toggle. Each
case gives the delay from the range pin to the move of `range_hi`, the offset fitted with the
tone over the first period after that move and over the period that starts 5 ms after it, and
the time from the toggle until every one-period window of the tone holds its steady level in
the new range within 0.1 dB. That steady level comes from a run that stays in the new range,
and the one-period window puts a floor of about 1.01 ms on the last column. The sweep fails a
case in which `settle` moves after the pin.

Made with `make model-switching MODEL_CORNERS=tt`, on the parameters of the `model` bench run at
tt with the mid-rail hold of the C_F plates (trim code 3, rows `model_gain` 0.059 dB,
`model_gain_high` 9.641 dB and `model_gain_low` 0.160 dB, all met). Each row gives the range over
the eight cases. slow_cold and fast_hot were not run.

| Corner | Direction | Output (mVrms, high range) | `range_hi` moves after (us) | Offset, first period (mV) | Offset, 5 ms after (mV) | Back within 0.1 dB after (ms) |
|---|---|---|---|---|---|---|
| tt | high to low | 100 | 7.1 to 10.7 | -0.02 to -0.01 | -0.02 to -0.01 | 1.01 |
| tt | high to low | 250 | 7.1 to 10.7 | -0.04 to -0.03 | -0.04 to -0.03 | 1.01 |
| tt | low to high | 100 | 7.1 to 10.7 | -0.08 to -0.05 | -0.07 to -0.04 | 1.01 |
| tt | low to high | 250 | 7.1 to 10.7 | 0.37 to 0.40 | 0.37 to 0.40 | 1.01 |

`range_hi` moves one or one and a half clock periods after the pin, at the synchroniser's second
edge. The offset is the same at every phase of the change, so it is no charge left by the
change. At 250 mVrms in the high range it is the DC term of the fitted compression, which a run
that stays in the high range shows as well. Before the mid-rail hold, a change restarted the
settle window and left an offset of up to 0.3 V, with the tone more than 0.1 dB low for the
whole record in 6 of 8 cases at tt (note "Offset after a range change under a tone").

## Planted fault

`tests/faults/cfb_low_fixed_size.patch` (`fault_model`) draws the fixed capacitor of C_F
sub-array 3 on the inp side 16.88 um by 6.88 um instead of square. The high range never
connects that sub-array. From `signoff sim signoff/preamp.toml model --corner tt` on a patched
copy of commit 12cf784:

| Figure at tt | Clean | With the fault |
|---|---|---|
| C_F, low range, code 3, mean of both halves (pF) | 1.4476 | 1.3206 |
| Gain, low range, model (dB), row `model_gain_low` at most 0.5 | 0.159 | 0.954, missed |
| Gain, high range, model (dB) | 9.629 | 9.631 |
| Gain, high and low range, transistors (dB) | 9.581, 0.141 | 9.848, 1.286 |
| `gain_delta_db`, row `model_gain` at most 0.3 | 0.048 | 0.332, missed |

The fault moves the model's low-range gain by 0.80 dB. The sign-off's own fault check
(`signoff run signoff/preamp.toml --only faults` at commit 503b979) ran the row on its patched
copy at the three corners and failed it at each: 0.954 dB at tt, 1.064 dB at slow_cold and
0.920 dB at fast_hot. We stopped that run in its clean half, which reruns every row of the
configuration, so the check's verdict was not reached.

The transistors' high range moves as well, by 0.27 dB, although it never uses the sub-array. A
hand analysis accounts for most of it: the microphone drives inp alone and the CMFB holds the
two outputs symmetric, so the differential gain depends on how the input node capacitances of
the two halves compare, and the smaller capacitor leaves inp with about 0.25 pF less (0.23 dB by
that analysis). The model takes the mean C_F of the two halves and assumes them alike, so it
misses that term, and the fault also fails `model_gain`. The configuration names
`model_gain_low`.

## Limits

- The compression is static, fitted on the high range only, and applied to the output in both
  ranges.
- The two halves are taken as alike. C_F is the mean of both halves, and the single-ended
  drive's dependence on unequal input nodes is not held.
- Without mismatch there is no ripple, and no swap charge is modelled.
- The noise is the `.noise` estimate of path L held, so it takes no credit for the flicker reset
  that the switching relies on, as the transistor `noise` row.
- The loop gain is taken on path R at code 4 and scaled with C_F. The model has no closed-loop
  bandwidth, so its noise is white up to 1 MHz, and no supply rejection.
