# Operating point at fast_hot

## What failed
Every held-clock bench at fast_hot (and `highpass` at fast process with 27 and 85 C) stops
because ngspice finds no operating point: plain Newton, gmin stepping, source stepping and the
transient fallback all fail. The same decks converge at tt and slow_cold, and at fast process
with -40 C.

## Cause
Not found yet. Removing the 1 kOhm keepers that hold the registers in their finished state lets
the operating point converge, but gmin stepping then leaves the settle counter unfinished, so
the decks stop on their own check. Removing the bias decoupling, the larger shifter devices, the
holders' bypass resistors or the registers' nodesets one at a time did not help.

## Status
Open. The rows that these benches judge stand in `signoff/pending` with fast_hot named as the
corner that gives no value.
