# Output common mode and distortion over the corners

## What failed
With the first tail targets of the replica gate bias, `thd` gave 5.69 % at slow_cold and
3.89 % at fast_hot against 1 % (schematic, 2026-12-23). The operating point (`bias`) showed the
output common mode 74 mV above `vcm` at slow_cold and 112 mV below it at fast_hot, and the
stacks on both sides leaving less than the 177 mV of peak swing that 250 mVrms needs.

## Cause
- The CMFB amplifier's four tails are 0.25/2 um copies of `vbn`, which sits in weak inversion.
  Their current was 26, 67 and 118 nA at slow_cold, tt and fast_hot against 62.5 nA. The
  amplifier therefore balanced at a CMFB tail current of 0.73, 1.3 and 1.84 uA, while the main
  tails left it 1.41, 1.0 and 0.62 uA to supply. The difference is carried by the amplifier's
  input, as a common-mode error.
- The first targets gave 91 mV of PMOS tail margin at fast_hot, and the cascode-gate followers
  left the input devices 59 to 65 mV above their saturation voltage. Both came out of the
  cascodes' share of the swing.

## Fix
- The CMFB amplifier's tails take `vbn_cmfb` from a diode of four 0.2/2 um fingers at about 160 nA.
  Its narrow channel moves with temperature as the amplifier's own 0.25 um tails and 0.5 um
  mirror diode do, so the balance current follows what the main tails leave.
- The PMOS target was flattened (0.6/1 um diode, 80/2 um follower) and the cascode-gate
  followers resized, as listed in the note on the gate bias from replica servos.

| Figure (no mismatch) | slow_cold | tt | fast_hot |
|---|---|---|---|
| output common mode against `vcm`, first targets | +74 mV | -30 mV | -112 mV |
| output common mode against `vcm`, now | -3 mV | -5 mV | -30 mV |
| `thd`, first targets | 5.69 % | not run | 3.89 % |
| `thd`, now | 0.63 % | 0.50 % | 0.94 % |

`cmfb_sweep` now biases the amplifier's tails the same way. Its sensed error at +/-0.25 V per
side is 6.3, 6.8 and 6.0 mV at tt, slow_cold and fast_hot, against 6.3, 6.5 and 5.3 mV with the
old 4/2 um diode at 1 uA.

## Open
Over the 20 mismatch samples of `bias` the output common mode spreads with a sigma of 22 to
29 mV (from 509 to 602 mV at slow_cold and 579 to 718 mV at fast_hot), from the CMFB
amplifier's own minimum-size devices. `thd` runs without mismatch, so that spread is not in
its figure, and at fast_hot 0.94 % leaves little room for it.
