# Output common mode with the C_F plates held

## What failed
With the drawn stage and the unused C_F plates held at vss, `thd` gave 2.24 % at fast_hot
against 1 %, while the other two corners stayed below it. The held-clock operating point at
fast_hot put both outputs at 0.588 V against a `vcm` of 0.66 V and the CMFB tail `xtail_c` at
0.32 uA of its nominal 1 uA, so the negative peaks drove the NMOS cascodes into triode.

## Cause
Each off transmission gate of the C_F array now has the output on one side and a plate held
at vss on the other. Its n-channel half (2/1 um, or 4/1 um for the fixed parts of sub-arrays 2
and 3) leaks 17.4 nA (41.7 nA) at fast_hot with the gate at vss, while the p-channel halves
leak below 1e-19 A. In the high range five small gates and one large one are off on each side,
so each output loses 128 nA to vss (schematic probe of the `thd` operating point, fast_hot).

The PMOS tail delivered 5.96 uA and the fixed NMOS tail, five fingers of `vbn`, took 5.38 uA.
The CMFB amplifier had to cut its share from 1 uA to 0.32 uA, which its gain of about 9.4 uS
at the tail bought with 72 mV of common-mode error.

## Fix
The NMOS tail is four fingers of `vbn` (4 uA) and the CMFB tail a 7/2 um device, 14 times the
amplifier's output diode (1.75 uA nominal). The CMFB share now reaches below its nominal value
as far as above it. We also tried 16 times (2 uA nominal).

| Run (schematic of the stage, no mismatch) | slow_cold | tt | fast_hot |
|---|---|---|---|
| output common mode against `vcm`, 5 uA + 1 uA (drawn stage) | not run | not run | -72 mV |
| output common mode against `vcm`, 4 uA + 2 uA | -17 mV | -4 mV | -7.5 mV |
| output common mode against `vcm`, 4 uA + 1.75 uA | -3 mV | +14 mV | +11 mV |
| `thd`, 5 uA + 1 uA (whole CI run, drawn stage) | below 1 % | below 1 % | 2.24 % |
| `thd`, 4 uA + 2 uA | 1.33 % | 0.38 % | 0.66 % |
| `thd`, 4 uA + 1.75 uA | 0.57 % | 0.58 % | 0.32 % |

The output common mode comes from the end of `bias_startup`. THD falls off quickly on the low
side of `vcm` at slow_cold, where the NMOS cascodes leave the least room, so 1.75 uA was kept.
The `psrr` and `cmfb_sweep` copies of the tails follow the new sizes.

## Open
The leakage grows with temperature and is a fixed DC load, so it costs no linearity. Longer
n-channel halves would cut it, at the cost of the on-resistance at mid-rail, which sets the
C_F switch's pole at slow_cold.
