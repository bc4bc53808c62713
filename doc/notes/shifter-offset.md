# Output offset from the level shifters

## What failed
Over the 20 `psrr` mismatch samples at tt the operating-point output difference reached 39 mV,
against the 30 mV row.

## Cause
A level shifter's offset sits between an input node and its gate node, inside the DC loop, so
it reaches the output at about unity. The first shifter devices were 4 to 8 um2.

## Fix
Four times the area on every shifter device and its current source. The worst sample is now
19 mV.
