# Leakage offsets at -40 C

`leakage` holds each teraohm node at the level of its driven end, takes the current that the
holder carries as the node's leakage, steps every holder by 1 mV to get the node's conductance,
and prints the ratio as the offset that the node would take if let go.

## What failed
At -40 C the bench gave offsets of hundreds of millivolts that changed with the current
tolerance, while at 85 C it gave 1 to 5 mV, so the deck stopped with an error at -40 C and the
`gate_offset` row had no figure there.

## Cause
The leakage at -40 C is a reverse junction current of about 7e-18 A (the settle switch's
junction on each node, 7.44e-18 A for one R_G settle switch in a single-device deck at tt).
ngspice did not resolve it.

- A node at 0.6 V is resolved to about 1e-16 V. Across the few ohms in series with a junction,
  or the 55 mOhm in series with each MIM capacitor, that is a current of some 1e-17 A. A sweep of
  the input node's holder over 3 mV at -40 C gave currents that were not monotonic and moved by
  up to 2.5e-17 A.
- The conductance came from an AC run at 0.1 uHz and was no better resolved. At -40 C it gave the
  input node 7e15 Ohm of the wrong sign, where the 1e-15 S that PSP places across each of its
  three channels alone bounds it below 3.3e14 Ohm.
- abstol cannot be set far below the leakage. Below about 1e-16 A the currents of the sources at
  `vmic` no longer converge, Newton fails, and the gmin stepping that follows leaves 1e-12 S on
  every node (0.66 pA on a gate node at 0.66 V, with abstol at 1e-22 A).

## Fix
- Every source is written against `vss`, which sits at `-level`. For each group of nodes (NMOS
  gates, PMOS gates, input nodes, microphone nodes) the deck sets `level` to that group's driven
  level, so the nodes under test and their driven ends sit at 0 V and are resolved far below
  1e-17 A. The circuit is the same at every level, only the reference moves.
- abstol is 1e-15 A, where Newton still converges without gmin stepping. With the nodes under
  test at 0 V the figures do not move from abstol 1e-12 A to 1e-16 A (below).
- The capacitors are left out. They carry no DC current, and the MIM capacitor's series
  resistance on the input node rounded that node's current.
- The conductance comes from a 1 mV step of the holders at the same reference, not from an AC
  run.

## Stability
`leakage` at tt, schematic, 2026-12-23, each run changing one setting of the deck as built.

| Change | -40 C gate | -40 C input | 85 C gate | 85 C input |
|---|---|---|---|---|
| as built (abstol 1e-15, reltol 1e-4, 1 mV step) | 3.659 mV | 2.257 mV | 2.578 mV | 0.218 mV |
| abstol 1e-12 | 3.659 mV | 2.257 mV | not run | not run |
| abstol 1e-16 | 3.659 mV | 2.257 mV | 2.578 mV | 0.218 mV |
| reltol 1e-5 | 3.659 mV | 2.257 mV | 2.578 mV | 0.218 mV |
| 0.1 mV step | 3.643 mV | 2.245 mV | 2.580 mV | 0.216 mV |
| reference not moved | 1.8e6 mV | 4.06 mV | 2.627 mV | 0.218 mV |

These runs came before the series resistor of the R_F settle switch (note "Differential loop
with settle held"), which moved the -40 C gate figure at tt to 3.653 mV.

## Results
`leakage`, no mismatch samples, schematic, 2026-12-23. Offsets against the row's 20 mV; the
resistances are those of R_G and R_F with their settle switches off.

| Corner | Temperature | Gate nodes | Input nodes | R_G | R_F |
|---|---|---|---|---|---|
| tt | -40 C | 3.65 mV | 2.26 mV | 4.9e14 Ohm | 3.2e14 Ohm |
| tt | 85 C | 2.58 mV | 0.22 mV | 2.1e12 Ohm | 1.9e11 Ohm |
| slow_cold | -40 C | 3.29 mV | 2.05 mV | 5.0e14 Ohm | 3.3e14 Ohm |
| slow_cold | 85 C | 4.53 mV | 0.45 mV | 3.9e12 Ohm | 4.2e11 Ohm |
| fast_hot | -40 C | 4.12 mV | 2.31 mV | 4.9e14 Ohm | 2.9e14 Ohm |
| fast_hot | 85 C | 1.36 mV | 0.10 mV | 1.1e12 Ohm | 8.6e10 Ohm |

The microphone nodes print 0 mV, because every junction on them has both sides at `vmic`.

## Open
At -40 C the conductance of each gate node is almost all the 1e-15 S that PSP adds across every
channel to help convergence, two of them (R_G and its settle switch). What remains is 2e-17 to
4e-17 S, and against it the same leakage would move a gate node by about 0.2 to 0.35 V, with a
time constant of one to two days on some 4 pF. The -40 C figures therefore rest on that model
term, as the high-pass corner does at -40 C.

The input devices' gates are not in this deck. The kit's hv model gives them no gate current (one
input device of each type in a single-device deck, -40 and 85 C, 2026-12-23).
