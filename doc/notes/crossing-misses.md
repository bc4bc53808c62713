# Misses at the crossings

The first `make crossings` (commit 8ecbdd8, table in `doc/crossings.md`) met every row at
ss_cold_high, sf_cold_low, fs_hot_high and both passive crossings. The cases below missed a row
or gave no value. Each stands in `signoff/pending` under a `crossings:` key until it is mended.

## Distortion at the low supply
| Crossing | `thd` |
|---|---|
| ss_hot_low (ss, 1.08 V, 85 C) | 3.26 % |
| ff_hot_low (ff, 1.08 V, 85 C) | 2.90 % |
| fs_cold_low (fs, 1.08 V, -40 C) | 3.12 % |

The sign-off corners give 0.30 to 0.54 %, with 1.08 V only at -40 C and 85 C only at 1.32 V.
Each output swings 177 mV peak at 250 mVrms, across a stack of tail, input device and cascode
on each side. At fast_hot and 1.32 V the operating point left the outputs a window of 0.51 to
0.76 V (from the cascodes' saturation voltages), so 85 C at 1.08 V has less room than the
swing needs. We have not yet taken the operating point at these crossings, so the share of the
tails' margin, the input devices' margin and the output common mode is not known.

## Outputs near vdd in one mismatch sample
In sample 1 of `psrr` at ff_cold_high (ff, 1.32 V, -40 C) the held-clock operating point put
both outputs at 1.20 V, the PMOS tail node at 1.22 V (tail margin -1.4 mV) and the supply
rejection at 16.1 dB. At fs_cold_low (fs, 1.08 V, -40 C) the same sample put the outputs at
0.93 V, with 17.8 mV of tail margin and 21.5 dB. The replica tail sat on its target in both
(1.160 V against 1.156 V, 0.916 V against 0.914 V), so the gate-level servo held its loop and
the common-mode loop did not. Sample 2 met every row at both crossings. We have not run the
start-up at these crossings, so it is not known whether the circuit reaches this state from
its ramps or only the operating point finds it.

## No operating point
At sf_hot_high (sf, 1.32 V, 85 C) the held-clock operating point failed in every run without
mismatch (`cmfb_loop`, `diff_loop`, `noise`, `gain` and `thd`), with NaN at the ideal hold switch
of the input node after gmin stepping, source stepping and the transient fallback. Both
mismatch samples of `psrr` converged there and met their rows. `psrr` sample 2 at ss_hot_low
failed the same way. The node shunt that mended the sign-off corners (`fast-hot-operating-point.md`)
is in these runs, at the 1e-15 S of that commit.
