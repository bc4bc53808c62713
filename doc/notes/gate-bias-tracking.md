# Gate bias over corners

## What failed
At slow_cold the NMOS tail node sat at 13 mV and the output common mode at 0.41 V, and at
fast_hot the PMOS input devices' source node fell to 0.95 V. THD in a quick run with ideal
resistors in place of the pseudo-resistors was 1.6 % at slow_cold and 4.3 % at fast_hot, against
0.12 % at tt.

## Cause
The level shifters copy each input node to a gate level with a fixed step of one follower's
gate-source voltage against another's. The gate level that the input devices need is their own
gate-source voltage above a tail drop, and it moves the other way over process, temperature and
supply (NMOS gates need +0.08 V at tt, +0.25 V at slow_cold and -0.09 V at fast_hot above the
input node; PMOS gates -0.13, -0.33 and +0.06 V).

## Status
Fixed by the gate bias from replica servos, which has its own note. The tails keep at least
52.5 mV above PSP's saturation voltage over 20 mismatch samples at every corner (`bias`,
row `tail_margin`).

## Resizing the second followers
We swept the second followers' sizes at equal area and ran the operating point at the three
corners (path L, high range). Each cell gives the NMOS tail node `tn`, the PMOS tail node `tp`
and the PMOS tail current, which is 6 uA by design.

| NMOS-gate follower | PMOS-gate follower | slow_cold | tt | fast_hot |
|---|---|---|---|---|
| 0.3/80 (built) | 2/8 (built) | tn 9 mV, tp 1.07 V, 1.1 uA | tn 92 mV, tp 1.09 V, 5.7 uA | tn 106 mV, tp 0.95 V, 6.0 uA |
| 0.5/48 | 1/16 | tn 55 mV, tp 1.05 V, 3.7 uA | tn 177 mV, tp 0.99 V, 5.9 uA | tn 198 mV, tp 0.82 V, 6.1 uA |
| 1/24 | 0.5/32 | tn 187 mV, tp 1.01 V, 5.3 uA | tn 251 mV, tp 0.84 V, 6.0 uA | tn 284 mV, tp 0.66 V, 6.1 uA |

Sizes alone only move the spread. Where slow_cold gets its tail current back, the output common
mode at tt and fast_hot falls 40 to 120 mV below the CMFB target and the NMOS cascode at
fast_hot is left 80 mV of drain-source voltage, so the built sizes stay. The spread of about
0.3 V between slow_cold and fast_hot needs the replica servo above, with a level-shift actuator
that is linear over that range.

## First cut of the servo
A first cut was built and run outside the project tree. Each side's second followers were made
equal lv NMOS 8/3 devices, followed by 1.7 MOhm of rhigh that carries a servo-set current. A
five-transistor amplifier per side (12 nA tail, 6 pF on its output) compared `tn` with 0.16 V
and `tp` with vdd less 0.15 V, both made by bias copies into rhigh.

| Corner | tn | vdd - tp | PMOS tail | Output CM - vdd/2 | CMFB margin |
|---|---|---|---|---|---|
| slow_cold | 218 mV | 107 mV | 5.62 uA | +13 mV | 92.0 deg |
| tt | 162 mV | 147 mV | 5.81 uA | -24 mV | 89.9 deg |
| fast_hot | 132 mV | 137 mV | 5.80 uA | -82 mV | 94.1 deg |

It gives both tails their headroom at every corner and a CMFB margin at slow_cold, and the gain
at tt stayed at 9.56 / 0.13 dB. It was not taken into `spice/inamp.sp`, for three reasons seen
in those runs.

- `startup` at slow_cold ran to the end with the output common mode stuck at 12 mV, so the
  stage never started. The settle measurement read that as settled at 0 us, and now fails unless
  the final common mode lies between 0.3 and 0.9 V.
- `psrr` at tt over 6 mismatch samples fell to 42 to 58 dB, against 53.8 dB worst over 20
  samples without the servo.
- The servo loop's own stability was not measured, with R_G in place or shorted by the settle
  switches. The 6 pF capacitors rest on a hand estimate.

The output offset over the same 6 samples was 2.5 to 8.8 mV, against 25.2 mV worst over 20
samples without the servo.
