# Phase generator state in held-clock benches

## What failed
The held-clock benches placed the phase generator's registers in their finished state with
`.nodeset`, and every one of them stopped on its own check: `settle` high and `range_hi` low. The
same nodesets gave the finished state with the phase generator alone.

## Cause
The whole circuit needs gmin stepping to reach its operating point. Gmin stepping starts from a
large conductance on every node, which erases the latches' nodeset, and they then fall into
whichever state the stepping leads to.

## Fix
Each register's slave node (`net5` of `sg13g2_dfrbpq_1`, which equals Q) is tied to its finished
level in `bench/fixture.inc`. The keepers are 10 Ohm, because 1 kOhm lost the state at fast_hot
(`fast-hot-operating-point.md`). They carry no current in the finished state, so they do not load
the supply figure, and every deck still checks `settle` and `range_hi` and stops with an error if
either is wrong.
