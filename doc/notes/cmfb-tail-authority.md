# CMFB amplifier with the whole NMOS tail

## What failed
At fast_cold (ff, 1.32 V, -40 C, passives bcs) mismatch sample 1 put both outputs at 1.19 V
against a `vcm` of 0.66 V. The CMFB amplifier was fully steered (node `x` at 0.94 V, `y` at
1.25 V, no current in `xload_y`), `psrr` read 35.4 dB and `tail_margin` 8.3 mV. Without mismatch
the amplifier was already about 90 % steered there.

## Cause
The amplifier drove only `xtail_c` (7 um, about 1.75 uA) beside 4 uA fixed on `vbn`, so it had to
make up the difference between the PMOS tail and a second mirror. Its gain to the tail ran through
two ratios of unlike devices in weak inversion: a 0.5/2 um diode into 3.5 um tail fingers, and a
diode of 0.2 um fingers into 0.25 um amplifier tails. In the operating point of sample 1 the
amplifier's four tails carried 180 nA in all (250 nA intended) and `xtail_c` carried 10.2 times
the diode current (14 intended), so the full range of the amplifier reached only 1.8 uA.

## Fix
- The amplifier drives the whole NMOS tail (`xtail_n`, six 4/2 um fingers), so the current that
  it has to supply is the PMOS tail, six copies of `ibias`.
- The diode that the tail copies is eight 4/2 um fingers in series, each a finger of the tail.
  The amplifier's tails are single 1/8 um fingers of the two-finger diode `xbc`, fed by an
  8/20 um copy of `ibias`. Every ratio in the loop is now between like devices.
- The loads and the mirror are 2/4 um (1/2 um before), for their match.
- The tail gate now carries about 110 um2 of gate, and its pole fell below the loop's crossover.
  Each output feeds the tail gate through 0.2 pF (`xff_p`, `xff_n`), which sets a zero near it.

The tails are read in the netlist itself now. `psrr` runs its deck through `bench/psrr.py`, which
finds each tail finger (lv devices between `tn` and `vss`, or `tp` and `vdd`) and the amplifier's
loads by their nets, prints their PSP operating point and takes the worst finger. The copies that
the deck placed before had mismatch draws of their own: in sample 1 at fast_cold they carried
3.95 + 1.88 uA against 5.74 uA in the PMOS tail. The new row `cmfb_balance` is the share of the
amplifier's tail current that reaches its mirror, from the same runs.

## Attempts
All runs are `signoff sim` on the drawn input stage.

| Step | Bench, corner | Figure |
|---|---|---|
| whole tail, `xbc_src` 8/16 um, no feedforward | `psrr`, fast_cold, 2 samples | 52.9 and 64.9 dB, share 0.38 and 0.37 |
| same, no mismatch | operating point of `psrr` | share 0.39 (tt), 0.43 (slow_cold), 0.34 (fast_hot), 0.40 (slow_hot), 0.38 (fast_cold) |
| `xbc_src` 8/20 um, no feedforward | `cmfb_loop` | 25.6 deg (tt), 19.0 deg (fast_cold), 32.0 deg (slow_hot), crossover 0.65 to 1.36 MHz |
| same | `psrr`, fast_cold, 2 samples | 59.9 and 66.2 dB, share 0.47 and 0.48, `tail_margin` 57.4 mV |
| feedforward 0.4 pF a side | `cmfb_loop`, tt | 90.9 deg, crossover 1.5 to 1.9 MHz |
| feedforward 0.2 pF a side (kept) | `cmfb_loop` | 88.5 (tt), 91.2 (slow_cold), 84.5 (fast_hot), 92.2 (slow_hot), 81.5 deg (fast_cold) |

Before the change `cmfb_loop` gave 91.9 deg at fast_cold with a crossover of 0.24 to 0.31 MHz.
The 8/16 um copy gave the amplifier about 290 nA against the 224 nA that centres it, because the
series diode needs about 52 times less current than the tail rather than 48, and the 8/16 um
copy runs 16 % above its length ratio.

## Results
Runs of commit 47662ba (`signoff sim`, drawn input stage, one run folder each). The commits after it change comments and notes only.

| Corner | Samples | `psrr` | `output_offset` | `tail_margin` | `cmfb_balance` |
|---|---|---|---|---|---|
| tt | 5 | 52.95 to 60.09 dB | 0.61 to 3.59 mV | 68.7 to 78.0 mV | 0.469 to 0.494 |
| slow_cold | 20 | 52.47 to 72.68 dB | 0.08 to 8.77 mV | 44.97 to 67.3 mV | 0.502 to 0.567 |
| fast_hot | 5 | 51.13 to 66.19 dB | 1.06 to 3.21 mV | 81.8 to 90.3 mV | 0.409 to 0.427 |
| slow_hot | 5 | 53.32 to 70.54 dB | 0.01 to 2.71 mV | 79.0 to 88.2 mV | 0.480 to 0.500 |
| fast_cold | 20 | 51.50 to 77.30 dB | 0.00 to 7.98 mV | 48.26 to 67.0 mV | 0.434 to 0.490 |

The same rows with 20 samples at the other three corners:

| Corner | `psrr` | `output_offset` | `tail_margin` | `cmfb_balance` |
|---|---|---|---|---|
| tt | 52.95 to 67.79 dB | 0.28 to 7.56 mV | 64.0 to 82.4 mV | 0.451 to 0.499 |
| fast_hot | 51.13 to 80.25 dB | 0.01 to 6.48 mV | 78.4 to 93.2 mV | 0.396 to 0.431 |
| slow_hot | 51.70 to 70.54 dB | 0.01 to 7.27 mV | 74.9 to 92.8 mV | 0.463 to 0.506 |

| Bench | tt | slow_cold | fast_hot | slow_hot | fast_cold |
|---|---|---|---|---|---|
| `cmfb_loop`, phase margin | 88.5 deg | 91.2 deg | 84.5 deg | 92.2 deg | 81.5 deg |
| `cmfb_sweep`, sensed error | 6.22 mV | 6.73 mV | 5.82 mV | 6.54 mV | 5.28 mV |

The NMOS and PMOS tail currents that the reader sums from the fingers agree to within 1 nA at
the cold corners. At fast_hot the NMOS tail carries 0.26 uA less, which the off n-channel halves
of the C_F transmission gates take from the outputs, and the amplifier covers it below its middle.

At tt the amplifier's tails carry 229 nA and its mirror 111 nA, 1/17.6 of the 6 uA tail, and
`xbc` about 115 nA. Beside the figures above, at tt: `gain` 9.580 to 9.583 dB high and 0.141 to
0.143 dB low, `thd` 0.344 %, `noise` 13.11 uVrms, `supply` 14.01 uA, `bias_loop` 73.0 deg,
`diff_loop` 89.3 deg. `thd` at slow_hot reads 2.02 %, against 4.20 % before.

## Open
`tail_margin` misses in one sample at each cold corner (sample 11 both times), from the PMOS tail:
`tp` sits 150 mV below vdd at fast_cold against a saturation voltage of 101 to 102 mV in each
of the six fingers. The PMOS tail node follows the PMOS gate-level servo and its target, not the
common-mode loop, and the other PMOS samples spread from 53 to 67 mV at fast_cold.

To see whether the change moved the PMOS tail, we ran the new reader on the design before the
change (commit bf40ceb, slow_cold, 20 samples). Its PMOS margin spread from 52.4 to 73.8 mV (mean
60.1 mV, standard deviation 4.7 mV) against 45.0 to 67.3 mV now (mean 58.6 mV, 5.9 mV). The
samples do not hold the same draws, since the changed netlists order their devices differently,
and the means lie within the sampling error of each other. The same run put the old amplifier's
share between 0.29 and 0.72 (standard deviation 0.097) at slow_cold, against 0.50 to 0.57
(0.018) now.
