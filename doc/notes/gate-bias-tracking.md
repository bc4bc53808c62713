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
Open. The next step is a replica of the input devices that sets each shifter's common mode, so
that the tails keep their headroom at every corner. Until then the corner rows that depend on it
stand in `signoff/pending`.
