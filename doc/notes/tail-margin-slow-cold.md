# NMOS tail margin at slow_cold

## What failed
In the whole sign-off run of commit 8ecbdd8 (drawn stage), `tail_margin` read 46.96 mV in one
of the 20 samples at slow_cold against 50 mV, from the NMOS tail. The PMOS tail's worst sample
there was 55.8 mV, and tt and fast_hot kept 57.4 and 71.7 mV.

## Cause
The NMOS servo holds the replica's tail node on `target_n`, but the main tail node sits some
8 mV below the replica in a typical sample (0.1581 V against 0.1659 V in sample 7 of the
schematic at slow_cold), and the drawn stage loses another 5 mV against the schematic. The
target itself left only about 8 mV of spread above the limit.

## Fix
We first tried to narrow the spread with a larger target diode at the same W/L (1.6/3 um for
`xtn_diode`, 1.2/2 um for `xtp_diode`), on the thought that the 0.8/1.5 um diode's mismatch
set it. The spread stayed (12 mV from worst to best sample against 14 mV) and the longer channel
moved both targets down by 20 mV, so that was dropped. A shorter source for the NMOS target
diode raises its current and the target with it.

| `xtn_src` (schematic, slow_cold, 20 samples) | NMOS margin | PMOS margin |
|---|---|---|
| 8/11 um (before) | 52.1 to 65.3 mV | 51.2 to 68.8 mV |
| 8/9 um | 58.4 to 71.5 mV | 51.3 to 68.7 mV |
| 8/8 um (kept) | 62.3 to 75.3 mV | 51.3 to 68.7 mV |

The PMOS margin is the schematic's worst here, but on the drawn stage it was 55.8 mV, above the
NMOS one. The higher NMOS target costs the NMOS cascodes some 10 mV of swing at every corner. On the drawn stage `thd`
went from 0.50, 0.54 and 0.30 % to 0.37, 0.82 and 0.45 % (tt, slow_cold, fast_hot) (`signoff sim` of
`thd` at the three corners, 2026-12-23).
