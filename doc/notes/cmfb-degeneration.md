# CMFB degeneration length

## What failed
With 0.15/50 um triode devices between the sources of each DDA pair, +/-0.25 V of differential
swing on each output moved the sensed common mode by 24 mV at fast_hot.

## Cause
The sensed error is even-order. It comes from the triode device's resistance following the mean
of the source voltages and from the tail devices losing headroom on the low side, and it changes
sign with the degeneration, so longer devices (100 and 200 um) made it worse.

## Fix
0.15/12 um devices give 5 to 7 mV at the three corners (`cmfb_sweep`, row `cmfb_linearity`).
