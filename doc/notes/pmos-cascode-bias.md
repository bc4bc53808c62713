# PMOS cascode bias

## What failed
In the first operating point of the input stage the PMOS input devices had 6 mV across them and
the PMOS tail 40 mV, so the stage ran at a third of its gain and the output common mode sat at
0.51 V.

## Cause
The follower that sets the PMOS cascode gate from the PMOS tail node was a 0.5/4 um lv NMOS. Its
gate-source voltage at 0.1 uA, about 0.35 V, put the cascode sources only 0.12 V below the tail.

## Fix
A 0.15/20 um lv NMOS follower with its body at ground gives about 0.52 V, so the PMOS input
devices keep about 0.12 V at the typical corner.
