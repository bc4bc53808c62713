# Differential loop with settle held

While `settle` is asserted, the settle switches short R_F (`xsf_p`, `xsf_n`) and R_G (`xsg_*`).
The R_F switch then sits across C_F, and with the input node's capacitance it forms a pole and a
zero in the feedback factor, at 1/(2 pi R C_in) and 1/(2 pi R C_F). Below the pole the feedback
factor is one, above the zero it is C_F/C_in as in normal operation. The pair costs phase margin
when the loop's crossover falls between them.

## What failed
The switch alone is an hv NMOS of 0.3/4 um with `vmic` on its gate, 43 to 62 kOhm over the corners
(single-device deck, 2026-12-23). That puts the pole near 0.5 MHz and the zero near 6 MHz in the
high range, around the crossover at 0.8 to 2.1 MHz. `settle_loop` with it gave (no mismatch
samples, schematic, 2026-12-23, gate bias of the present `inamp`):

| Corner | High range | Low range |
|---|---|---|
| tt | 56.8 deg | 72.9 deg |
| slow_cold | 77.9 deg | 76.1 deg |
| fast_hot | 56.2 deg | 71.2 deg |

That meets 55 deg by about a degree at tt and fast_hot.

## Fix
A resistance of about 1.5 MOhm in series with each R_F settle switch, on the output side, moves
the pole and the zero well below the crossover. A wider switch would instead have to push the
pole above the amplifier's unity-gain frequency with the feedback factor at one, some 8 MHz by
hand, which needs under 1 kOhm and a large drain junction on the input node. A longer switch
would dump more channel charge on the input node at the release of settle.

The first series element was the kit's `rhigh` (w = 0.5 um). The same `settle_loop` runs at three
lengths:

| Length | Resistance tt, 27 C | High range tt | High range fast_hot |
|---|---|---|---|
| none | | 56.8 deg | 56.2 deg |
| 360 um | 1.17 MOhm | 78.3 deg | 68.8 deg |
| 500 um | 1.6 MOhm | 81.6 deg | 73.1 deg |
| 800 um | 2.6 MOhm | 85.2 deg | 78.9 deg |

With 500 um, `highpass` at fast_hot and 27 C found no operating point in the high range. The
resistor's model warned that the voltage to its substrate terminal exceeded its limit during gmin
stepping, and the solution went to NaN. The same deck converged in 16 s with an ideal 1.1 MOhm
in its place, and in 18 s with the device now built.

The series element is now an hv NMOS of 0.3/100 um with `vmic` on its gate, 1.24 MOhm at
slow_cold, 1.46 MOhm at tt and 1.63 MOhm at fast_hot (single-device deck at 0.6 V, 2026-12-23).
It never switches, so it adds no charge at the release of settle, and its junctions sit on the
output and on the node between it and the switch, never on the input node. The input node
settles with a time constant of 6 to 15 us against some 5.7 pF, well inside the settle window of
16 clock periods (114 us). The R_G switches were left as they are.

## Results
`settle_loop`, both ranges, no mismatch samples, schematic, 2026-12-23, against the gate bias of
the present `inamp`, which is being redesigned. The loop must be run again on the new gate bias.

| Corner | High range | Low range |
|---|---|---|
| tt | 79.4 deg | 88.9 deg |
| slow_cold | 66.0 deg | 88.8 deg |
| fast_hot | 76.9 deg | 89.0 deg |

slow_cold is now the lowest, because there the series device is lowest and the crossover too.
With settle released, `diff_loop` gave 90.5 and 89.4 deg at tt, 90.0 and 89.2 deg at slow_cold,
and 91.3 and 89.8 deg at fast_hot (high and low range, same day).
