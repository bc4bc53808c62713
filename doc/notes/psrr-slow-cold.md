# Supply rejection at slow_cold

## What failed
The whole CI run of the first cut gave 42.4 dB of supply rejection at slow_cold against 50 dB,
worst of 20 mismatch samples, while tt and fast_hot held 53.8 and 51.1 dB.

## Cause
The `psrr` deck was run again on the first cut (commit ca71f9c) at slow_cold over the 20 fixed
mismatch samples, printing also the common-mode output and both tail nodes per volt of supply
ripple at 1 kHz (schematic, 2026-12-23).

| Figure at 1 kHz, slow_cold, 20 samples | first cut | replica gate bias |
|---|---|---|
| supply rejection, worst sample | 38.0 dB | 55.6 dB |
| samples below 50 dB | 11 | 0 |
| output common mode per volt of supply | +6.3 to +6.7 dB | -7.3 to -6.2 dB |
| PMOS tail node `tp` per volt of supply | -1.2 to -0.8 dB | -15.9 to -15.4 dB |
| NMOS tail node `tn` per volt of supply | -21.0 to -16.6 dB | -13.9 to -13.4 dB |

With the first gate bias both tails sat in triode at slow_cold (`tn` 9 mV, `tp` 8 mV below
vdd, 1.1 uA instead of 6 uA). The PMOS tail in triode ties `tp` to vdd, so the supply ripple
appears almost whole across the PMOS input devices and modulates their current. The NMOS tail
in triode left the CMFB amplifier without loop gain, so nothing held the output common mode,
which followed the supply with a gain of about 2. Mismatch between the two halves of the stage
turns that common-mode swing into a differential one. The differential supply gain was common
mode times a mismatch factor, and it reached -29 dB in the worst sample.

The gate bias is not in the 1 kHz path itself. Each gate node reaches its shifter only through
R_G (some 10^14 Ohm against 3 pF of C_G), so the shifters and servos act below a millihertz.
They set the supply rejection only through the operating point of the tails.

## Fix
The replica gate bias keeps both tails in saturation (see the note on the gate bias from replica
servos). The same run with it gave 55.6 dB worst at slow_cold, 54.3 dB at tt and 51.5 dB at
fast_hot over 20 samples each, and at most 10.8 mV of output offset.
