# Junctions of the switched wells

Each path's input pairs sit in wells tied to their common source, so every swap moves a well
between its active level and the opposite rail. The MOS models carry only source and drain
junctions, and Magic extracts no well junction (isolated-well-extraction.md), so the top level
`spice/preamp.sp` carries them: one capacitor a well, from each well to the rail its junction
faces, sized from the drawn wells.

| Well | Junction | Zero-bias capacitance | Over the 1 V swing |
|---|---|---|---|
| isolated p-well, 19.62 um by 18.48 um (NMOS pair) | p-well to n-tub on vdd, kit isolbox card | 306 fF | 259 fF |
| n-well, 16.36 um by 15.22 um (PMOS pair) | nBuLay to substrate, kit ddnwpsub card | 53 fF | 43 fF |

The n-tub's own junction to the substrate sits between the supplies and moves with neither path,
so it is left out.

## What failed
The first form used the kit's diodes themselves, `isolbox` on each p-well and `ddnwpsub` on each
n-well. In `psrr` at fast_hot over the 20 mismatch samples (schematic, 2026-12-23), 4 samples (3,
6, 11 and 18) found no operating point: dynamic and true gmin stepping, source stepping and the
transient operating point all failed, the last with ngspice naming the `dinner` diode of an
isolbox. The same deck of sample 3 without the diodes converged in 1322 iterations.

## Cause
The isolbox card models the junction's breakdown with `nbv=0.1`, an exponent that grows by a
factor of e every 3 mV. Gmin stepping walks the common-source nodes far from their solution on
the way, and the breakdown branch overflows there.

## Fix
Each junction is a capacitor equal to the charge that the kit's area and sidewall terms hold over
the 1 V swing, divided by 1 V. The junction's leakage, some femtoamperes into a node driven by a
tail or a park switch, is left out with it. Sample 3 at fast_hot then converged in 5.9 s of analysis.
