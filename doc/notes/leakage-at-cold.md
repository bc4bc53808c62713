# Leakage offsets at -40 C

## What failed
The `leakage` bench gives offsets of hundreds of millivolts at -40 C, and different ones with
different current tolerances, while at 85 C it gives 1 to 5 mV.

## Cause
At -40 C the leakage into each teraohm node is some 1e-20 A, below what ngspice resolves next to
the microamperes elsewhere in the matrix, so the held node's current is numerical noise.

## Status
Open. The bench gives no usable figure at -40 C, so that item of `gate_offset` stays in
`signoff/pending` until the offset is bounded another way.
