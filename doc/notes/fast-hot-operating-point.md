# Operating point at fast_hot

## What failed
Every held-clock bench at fast_hot (and `highpass` at fast process with 27 and 85 C) stopped
because ngspice found no operating point: plain Newton, gmin stepping, source stepping and the
transient fallback all failed, and the last node voltages were NaN. The same decks converged at
tt and slow_cold, and at fast process with -40 C.

## Cause
Three things added up.

- The finished-state `.nodeset` was written for the clock held low only. With the clock held
  high (path R in `gain`), it set every delay-line node and every clock node of the flip-flops
  to the wrong level.
- The phase generator's outputs had no `.nodeset`, so the first iterations ran with every
  switch of the input stage in the wrong state. Setting them did not converge on its own.
- Gmin stepping gets 50 iterations a step by default (`itl2`). At fast_hot it needed more, even
  with the phase generator replaced by ideal sources, and it needed more still with the 1 kOhm
  keepers, which then lost the settle count.

## Fix
- `rtl/export_spice.py` writes the finished state for either held clock level, chosen by the deck
  parameter `clock_low`, and sets the outputs at the parent's nets.
- The keepers on the registers' slave nodes are 10 Ohm. In the finished state they carry no
  current.
- `signoff/preamp.toml` runs `itl1=200 itl2=200`. With it, the operating point converged in 12 to
  20 s at tt, slow_cold and fast_hot, with the clock held low and held high, in both ranges, and
  in the `diff_loop` deck. Raising `itl1` alone, or `noopiter` alone, left one of those cases
  failing.

## Open
The convergence is not robust by construction. In the whole CI run with these settings, the low
range of `highpass` at fast_hot with 27 C and sample 5 of `psrr` at fast_hot still found no
operating point. A whole run with `itl2=500` converged on both, but lost `gain` and `system` at
fast_hot and samples 2 and 6 of `psrr`, so the limit stays at 200. In a sweep of level-shifter
sizes, one fast_hot operating point also failed. The next step is to find the node that keeps
Newton from converging even from the solved operating point, which it failed to do at fast_hot
with every analog node set to its solution by `.nodeset`.

## Gate-level servos
With the replica gate bias, the held-clock operating point at fast_hot failed in 3 of 20
mismatch samples of `bias` (samples 17, 18 and 20): dynamic and true gmin stepping, source
stepping and the transient fallback all failed. The same samples converged with no starting
point for the servo nodes, and also with one for the stage nodes as well, so the failures come
from where gmin stepping starts. `bench/fixture.inc` now sets both servos and the stage (gate
levels, tail nodes, input and output nodes) near their solution, in terms of `vdd`. With that,
all 60 samples of `bias` at the three corners converged, and so did the held-clock runs made
since: `psrr` over 20 samples and `gain`, `noise`, `cmfb_loop` and `diff_loop` without mismatch
at the three corners, and `thd` at tt.

## Method that holds today
Each failure so far came from where gmin stepping started, not from a node that cannot be
solved, so the method is to start every held-clock operating point near its solution and to
let each step of the ladder begin where the last one stopped.

- The phase generator's registers are held by 10 Ohm keepers, and every inner node of it gets
  its finished level for either held clock (`build/phasegen/finished.nodeset`).
- The stage, both gate-level servos, the gate levels, tail nodes, input and output nodes get
  starting values in terms of `vdd` (`bench/fixture.inc`).
- The well junctions are capacitors, not the kit's diodes, whose breakdown term overflowed in
  gmin stepping (well-junctions.md).
- Plain Newton runs first. Skipping it (`noopiter`) halves each operating point, but with
  every shunt that we tried it lost some run at fast_hot (below).
- AC decks keep the operating point of their AC run (`keepopinfo`) for the finished-state check
  instead of running `op` first, and switch excitations with `alter`, so each deck solves fewer
  operating points.
- Every node has a 1e-13 S shunt to ground (`gshunt`), as below.

## Node shunt
In the whole CI run after the replica gate bias and the drawn stage, four runs still found no
operating point: the high range of `highpass` at fast_hot with 27 C, the low range of `diff_loop`
and `settle_loop` at slow_cold, and samples 2 and 5 of `psrr` at fast_hot. In each, dynamic and
true gmin stepping, source stepping and the transient fallback failed, and the last node voltages
were NaN, first at `ibias` or at the ideal hold switch of the input node. The same `diff_loop`
deck converged on its next operating point, started from where the failed one stopped, so the
circuit has a solution there and the ladder loses its way on the floating teraohm nodes.

`gshunt=1e-15` in `[spice]` puts 1e-15 S from every node to ground, a thousand times less than
the conductance of the teraohm nodes themselves. With it, all four runs converged, in 42 s to
2 min instead of 5 min to failure (schematic of the passives, drawn stage, 2026-12-23). Two runs
that had converged without it gave the same figures to five digits: `psrr` fast_hot sample 1
(54.739 dB, 2.224 mV offset, 82.98 mV tail margin) and `highpass` fast_hot at 85 C (2.813 and
1.040 Hz). `leakage` and `rf_swing`, which judge sub-picoampere currents, set it back to zero.

In the next whole sign-off run (commit 8ecbdd8, plain Newton first) samples 3 and 18 of `psrr`
at fast_hot still failed the same way. Either a ten times larger shunt or `noopiter` mended
both. We took `noopiter`, which leaves the circuit alone, after these runs of that sign-off's
decks with it gave no error: `highpass` at fast_hot with 27 C and slow_cold with -40 C,
`diff_loop` and `settle_loop` at slow_cold, `gain` at slow_cold, `cmfb_loop` and `noise` at
fast_hot, and `psrr` samples 2, 3, 5 and 18 at fast_hot. Where we compared figures they agreed
to the printed digits: `gain` at slow_cold (0.18959 dB at code 1, in 119 s against 274 s),
`noise` at fast_hot (15.4198 uVrms), `psrr` sample 5 (53.2166 dB) and the high range of
`highpass` at fast_hot with 27 C (0.13126 Hz).

After the NMOS tail target was raised (`tail-margin-slow-cold.md`), samples 14 and 17 of `psrr`
at fast_hot failed again with 1e-15 S and `noopiter`. With 1e-14 S both converged, with or
without `noopiter`, and their figures agreed between the two to 1e-6 dB. Sample 1, which had
converged before, moved by 0.001 dB (59.3514 against 59.3504 dB) and the high-pass corner at
slow_cold and -40 C from 0.000865 to 0.000864 Hz.

The next clean-clone CI run (commit cdeabb7, 1e-14 S with `noopiter`) lost the fast_hot
operating points of `gain`, `cmfb_loop`, `noise`, `thd`, the 85 C run of `highpass` and `psrr`
samples 2 and 13, and took 20 minutes over the failing `gain` runs. We stopped it and ran each
of those decks again with other settings.

| Setting | Runs that found no operating point, of those tried |
|---|---|
| 1e-15 S, plain Newton first | `psrr` fast_hot samples 14 and 17 |
| 1e-15 S, `noopiter` | `psrr` fast_hot samples 14 and 17 |
| 1e-14 S, `noopiter` | the seven above |
| 1e-14 S, plain Newton first | `gain` and `highpass` at 85 C, fast_hot; `psrr` fast_hot sample 2; `cmfb_loop` at fast_hot still iterating after 10 minutes, stopped |
| 3e-14 S, plain Newton first | none of one (`highpass` at 85 C, fast_hot) |
| 1e-13 S, plain Newton first | none of twelve |

The twelve were `cmfb_loop`, `gain`, `noise`, `thd`, `highpass` at 27 and 85 C and `psrr`
samples 2, 13 and 14 at fast_hot, `diff_loop`, `highpass` at -40 C and `psrr` sample 1 at
slow_cold. Their figures kept the printed digits where compared: `psrr` slow_cold sample 1
(55.8784 dB, 58.689 mV tail margin), the high-pass corners at slow_cold and -40 C (0.000865 and
0.000293 Hz) and `noise` at fast_hot (15.39 uVrms, the same with 1e-14 S). The gain at fast_hot
came out at 0.175 dB of error at code 5, against 0.177 dB before the tail target moved. One
figure moved: `thd` at fast_hot read 0.367 % against 0.447 % with 1e-15 S and `noopiter`. Its
3 ms transient releases the input and gate nodes, and at 85 C the shunt takes a few percent of
the current that sets their DC level through the pseudo-resistors, so the stage's common mode
moves by a few millivolts. The figure carries that error. The
shunt is therefore 1e-13 S with plain Newton first. The teraohm nodes sit at a virtual ground
(the input nodes) or behind a held switch (the gate nodes) in every deck that takes an
operating point, and in the transients the shunt's time constant with 1 pF is 10 s.

Which of these runs converge is recorded with each whole CI run in the README.
