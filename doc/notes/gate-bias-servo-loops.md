# Stability and accuracy of the gate-level servos

## What failed
The first cut of the two servos (5-transistor amplifiers at 100 nA, 1 pF on each output, the
PMOS-gate amplifier with an NMOS input pair from vdd) gave these loops in `bias_loop`
(schematic, no mismatch, 2026-12-23).

| Run | Loop | slow_cold | tt | fast_hot |
|---|---|---|---|---|
| 1 pF, 100 nA tails | NMOS gate | not run | 51.6 deg at 374 kHz | not run |
| 1 pF, 100 nA tails | PMOS gate | not run | -19.7 deg at 296 kHz | not run |
| 2 pF, PMOS pair from vmic | PMOS gate | 42.7 deg at 355 kHz | 31.7 deg at 251 kHz | 42.8 deg at 112 kHz |

The operating point showed two more faults of the PMOS-gate servo. With the NMOS input pair,
the amplifier output had to reach down to 0.62 V at slow_cold, 14 mV above the pair's common
source, so the pair sat in triode and the replica tail missed its target by 16 mV. Once the
output range was mended, the replica tail still missed its target by 11 mV at fast_hot.

## Cause
- The PMOS-gate followers run in strong inversion at slow_cold, where their transconductance is
  a tenth of the weak-inversion sinks' that drive them, so that loop had some ten times the
  gain-bandwidth of the NMOS-gate loop. The second pole, at the diode that the PMOS-gate sinks
  copy, lies at 200 to 600 kHz.
- The two NMOS-input levels near vdd leave the pair's source at 0.57 V at slow_cold, while the
  current source that the output drives needs its gate 0.46 V below vdd there.
- The amplifier's NMOS mirror diode sat at 0.12 V and its output at 0.98 V at fast_hot. At
  that corner the lv NMOS copies 22 % more current at the higher drain voltage, even at 32 um
  length, and the loop balanced that with an input offset of 11 mV.

## Fix
- A PMOS input pair with its tail fed from `vmic`, which takes both levels near vdd and lets the
  output swing from 0.1 V to vdd less 0.15 V.
- The current source that the output drives is a long 4/32 um device, whose low transconductance
  divides the PMOS-gate loop gain by 2 to 5, with 3 pF on the output.
- A cascode on both sides of the NMOS mirror, so that the mirror diode and output see the same
  drain voltage. The tail error at fast_hot fell from 11 mV to 1 mV.
- The NMOS-gate amplifier's tail was cut to 25 nA with 2 pF on its output, and both mirrors were
  made 1/32 um, because a 2/4 um mirror diode sat at 32 mV at fast_hot, below its own
  saturation voltage, and gave 18 mV of error.

The final margins are in the note on the gate bias from replica servos: 61.5 deg worst, for the
PMOS-gate loop at fast_hot, with at least 14 dB of gain margin in every loop.

## Drawn stage with the well junctions
Once the well junctions were written in and the stage was drawn, the PMOS-gate loop gave
39.4 deg at fast_hot in the whole CI run (43 deg on the schematic with the junctions). In weak
inversion the servo pair's transconductance and its slew current scale together, so a larger
output capacitor buys margin only with a slower start, and `bias_startup` has to settle within
250 us. What is left is the gain after the amplifier: the current source that the output drives,
the diode at `level_p` and the sinks that copy it.

| Change (`bias_loop`, `bias_startup`) | PMOS loop, fast_hot | start-up, fast_hot | loop gain at 1 Hz, slow_cold |
|---|---|---|---|
| 3 pF, 25 nA, 4/32 um source (before) | 43 deg | not run | 764 |
| 6 pF | 61.2 deg | 258 us | not read |
| 9 pF | 69.5 deg | 287 us | not read |
| 1/32 um source, 3 pF | 54.7 deg | about 240 us | not read |
| 1/32 um source, 6 pF | 70.7 deg | 261 us | not read |
| 1/32 um source, 6 pF, 50 nA | 60.3 deg | 245 us | 6 |
| 1.5/32 um source, 6 pF, 50 nA | 56.2 deg | not run | 95 |
| 2/32 um source, 6 pF, 50 nA | 53.2 deg | not run | 128 |
| 12/32 um source, 24/16 um diode, 6 pF, 50 nA | 59.4 deg | 232.7 us | 346 |
| 8/32 um source, 24/16 um diode, 6 pF, 50 nA | 60.9 deg | not run | 150 |
| 12/32 um source, 24/16 um diode, 7 pF, 50 nA | 62.3 deg | not run | 346 |
| 12/32 um source, 32/16 um diode, 6 pF, 50 nA (kept) | 63.3 deg | not run | 167 |
| the same, drawn stage | 60.5 deg | 236.0 us | not read |

All rows but the last are schematic runs of the stage without mismatch (2026-12-23). The narrow
source cut the gain at fast_hot, but at slow_cold it needed 1 V of gate drive, which left the
servo output at 70 mV and the loop with a gain of 6. A diode at `level_p` four times as wide as
a sink divides the gain from `level_p` to the sinks by four and puts the pole at `level_p` four
times higher, while a source three times as wide keeps the output in its range at slow_cold.
The 50 nA tail slews the 6 pF from its start near vss to 0.85 V at fast_hot in some 110 us, after
`vmic` has finished its ramp.

On the drawn stage the three corners give 60.5, 73.0 and 77.3 deg (fast_hot, tt, slow_cold) for
the PMOS-gate loop and 79.7 deg or more for the NMOS-gate loop, and `bias_startup` 236.0, 220.5
and 198.4 us (`signoff sim` of `bias_loop` and `bias_startup`, 2026-12-23).
