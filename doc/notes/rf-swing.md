# R_F under the output swing

The output swings across R_F while the input node stays a virtual ground. If R_F conducts more
easily one way, the swing is rectified, and the input node's DC level moves off the output's until
the average current through R_F is zero again. The shift moves every gate level through the level
shifters, and with them the tail nodes of the input stage.

## What failed
R_F was one diode-connected hv PMOS per side with its well on the output. Current into `inp`
flows with the source at the well, where it grows with 1/n of the voltage across the device.
Current out of `inp` flows with the source above the well, where it grows with only 1 - 1/n of
that voltage, plus the forward drain-well junction. `rf_swing` on that R_F (table below) moved
the input node 4 to 28 mV above the output, and needed more than 0.3 s at 85 C to settle. The
hand estimate in the review of the first cut (finding 20, 50 to 80 mV at the THD level and
0.13 V at full scale) had left out the reverse channel and the junction.

## Fix
Each R_F is now two diode-connected hv PMOS in antiparallel, `xrf_p_forward` as before and
`xrf_p_reverse` with its source on `inp` and its gate and drain on the output.

For an exact mirror the reverse device's well would sit on its source, `inp`. That puts the well-
to-substrate junction on the teraohm node. The kit's only n-well to substrate diode (`ddnwpsub`,
the outer diode of its isolation box), sized for one device's well of 3 x 12 um and reverse-biased
by 0.6 V, gives 1.7 fA at 27 C and 2.1 pA at 85 C (single-diode deck, tt, 2026-12-23). With the
swing on, that moved the input node 25 to 44 mV below the output in the block deck, and with no
swing it is tenths of a volt across R_F's small-signal resistance.

The reverse device's well therefore sits on a new node, `quiet`, at vdd/2 from two diode-connected
PMOS, each with its well on its own source, as in the CMFB's vcm divider. It carries no signal and
sits where the output common mode and the input nodes sit. The first divider was two hv PMOS of
0.3/10 um. With it, `cmfb_loop` at fast_hot found no operating point in the high range, while the
same deck with the quiet node removed converged (2026-12-23). The lv pair of 0.15/20 um of the vcm
divider (7 to 78 nA over the corners) converged there too and is built.

An offset d between `quiet` and `inp` scales the reverse device's current by `exp(-d(1-1/n)/U_T)`
at every swing, so it shifts the input node by about an eighth of d. The forward device's
drain-well junction has no mirror. Its share falls with the channel length, so both channels are
5 um long (10 um before).

Block runs with the two devices alone, 4.7 pF on `inp`, the output at vdd/2 with 0.28 V at 1 kHz
and an ideal vdd/2 on the well, 85 C, schematic, 2026-12-23:

| Channel length | tt | slow_cold | fast_hot |
|---|---|---|---|
| 10 um | -3.0 mV | -6.7 mV | -1.3 mV |
| 5 um | -1.5 mV | -3.5 mV | -0.6 mV |
| 3 um | -0.8 mV | -2.0 mV | -0.2 mV |

Both devices connect only `inp` and the output, so R_F has no node of its own, and the DC holders
of the benches, which short each input node to its output, stay valid. Two devices of half the
length conduct about four times as well as the old one at zero bias, which raises the high-pass
corner and lowers the leakage offset of the input node. `highpass` (no mismatch samples,
schematic, 2026-12-23) now gives at most 2.02 and 0.70 Hz at tt, 1.20 and 0.40 Hz at slow_cold and
3.08 and 1.08 Hz at fast_hot (high and low range, all at 85 C), against the 10 Hz limit. The first
whole CI run gave at most 0.41, 0.18 and 0.97 Hz in the high range.

## Bench and limit
`rf_swing` drives both outputs of `pseudo_res` with the full-scale swing, 0.28 V at 1 kHz each
way about vdd/2, which is the output range at 1.08 V. Each output also carries half of the 30 mV
differential offset that the `output_offset` row allows, so one input node sits 15 mV above
`quiet` and the other 15 mV below. Each input node carries its whole capacitance to ground, 4.7 pF
(C_s, C_F, the unused C_F sub-arrays, both C_G branches and the wire load), because the loop
holds it as a virtual ground. The deck runs 0.3 s at 85 C and prints the worst shift of an input
node's mean over the last 10 ms from its output's mean (`rf_shift_mv`), and how far the input
node's mean moved over the 50 ms before (`drift_mv`).

The row `rf_shift` holds the shift to 10 mV at 85 C. The shift moves the input stage's common
sources with it, and the PMOS tail, whose drain is one of them, is to keep 50 mV above saturation
(review of the first cut, finding 15). The gate nodes' leakage offset, held to 20 mV by the row
`gate_offset`, moves the same nodes. A shift of 10 mV leaves the remaining 20 mV to the level
shifters' own error and to the range that the shifters must cover over the corners.

## Results
`rf_swing` at 85 C, no mismatch samples, schematic, 2026-12-23. The old R_F is that of commit
ca71f9c, run for 1.5 s, which it needed to settle. The new one ran for 0.3 s as the deck stands.

| Corner | Old R_F | New R_F | New R_F drift over 50 ms |
|---|---|---|---|
| tt | +16.8 mV | 3.3 mV (-3.3 and +0.3 mV) | 0.6 uV |
| slow_cold | +4.1 mV | 4.8 mV (-4.8 and -2.1 mV) | 45 uV |
| fast_hot | +27.8 mV | 2.7 mV (-2.7 and +1.5 mV) | 0.9 uV |

The old R_F shifted both sides alike, so its two figures are one. With the first quiet divider, a
1.5 s run at slow_cold gave 4.82 mV against 4.78 mV after 0.3 s, so the deck's 0.3 s are settled
to within 0.1 mV. With that divider, lowering abstol from 1e-15 to 1e-18 moved the figures by
under 0.01 mV.
