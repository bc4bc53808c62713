# Small bias currents in weak inversion

## What failed
The first cut of the gate-level servos took its small currents from `vbn` through narrow
NMOS copies (0.2 to 0.4 um wide, 2 um long) and from `ibias` through narrow PMOS copies. In the
operating point (`bias`, schematic, no mismatch, 2026-12-23) the copies were far from their
ratios, and the replica input devices ran at a different current density from the input pair,
which put the replica tail node 20 to 25 mV away from the real one.

| Copy (nominal current) | slow_cold | tt | fast_hot |
|---|---|---|---|
| 0.2/2 um NMOS from `vbn` (50 nA) | 19 nA | 55 nA | 103 nA |
| 0.4/2 um NMOS from `vbn` (100 nA) | 54 nA | 105 nA | 160 nA |
| 1.25/2 um NMOS from `vbn` (310 nA) | 172 nA | 235 nA | 290 nA |
| 0.4/2 um PMOS from `ibias` (50 nA) | 56 nA | 64 nA | 76 nA |

## Cause
`vbn` is the gate of a 4/2 um diode at 1 uA, 0.16 to 0.32 V, deep in weak inversion. There a
narrow channel's threshold shift and the reverse short-channel effect of the 2 um NMOS change
the current exponentially, and differently at each corner. A single-device ngspice run of 1/20
copies of the two reference diodes gave, for the NMOS, 0.45, 1.26 and 2.3 times the ratio at
slow_cold, tt and fast_hot with a 0.2/2 um copy and 5.0, 3.1 and 2.2 times with a 4/40 um copy.
PMOS copies of the 8/2 um `ibias` diode that keep its 8 um width and lengthen it (8/40 um) were
within 6 % at every corner.

## Fix
- Every copy of `ibias` below 1 uA keeps the 8 um finger and is lengthened.
- NMOS currents below 1 uA come from their own diode (`small`, two 1/16 um units fed by an
  8/20 um copy of `ibias`) and copy it unit by unit. A 2:4 unit copy held 232 to 254 nA over the
  three corners with 16 um units, against 251 to 314 nA with 4 um units.
- Each replica tail is one finger of the tail it copies (4/2 um at `vbn`, 8/2 um at `ibias`),
  and each replica input device is three 10 um fingers of an input device, so both run at the
  density of the pair without any ratio to trust.
