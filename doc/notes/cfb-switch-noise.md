# Noise of the unused C_F sub-arrays at fast_hot

## What failed
`noise` gives 49.5 uVrms A-weighted at fast_hot, against 16.1 uVrms at tt and 10.7 uVrms at
slow_cold (whole CI run of 2026-12-23).

## Cause
In the high range the sub-arrays 2 and 3 of each C_F array, and their trim capacitors, are
switched off and leave their output plates floating. The lv transmission gates on those plates
(`xtg_*2_fix_*`, `xtg_*3_fix_*`, `xtg_*_t2_*`) then sit on a high-ohmic node, and at 85 C their
channel, gate-current and junction noise is integrated on the plate and coupled into `inp` and
`inn` through the sub-array capacitor. A `.noise` run at fast_hot with the per-device
contributions at 100 Hz puts these switches at the top, each giving 3 to 5.6 uV/rtHz at the output
against 19 uV/rtHz in total.

## Fix
Not made yet. Either the unused plates are held at a low-impedance level in the high range
(which adds the sub-array capacitance to the input node), or the switches are made hv devices,
which draw no gate current. The noise row stays in `signoff/pending` until then.
