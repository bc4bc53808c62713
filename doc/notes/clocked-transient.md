# Whole-circuit transients with the clock running

## What failed
Every transient with the 140 kHz clock running stopped with "timestep too small" at the first or
second clock edge, at the default tolerances with gear, with trapezoidal steps, with a 10 ns
maximum step and with the clock driven straight from its source. A chain of ten or more
`sg13g2_dlygate4sd3_1` alone did the same. Trapezoidal steps with `trtol=1` and a 1 pC charge
tolerance passed most edges, but the phase generator alone then switched all twelve outputs
within 10 ps of each other, lost its settle count and drew the wrong current, because the steps
jumped over the delay line.

## Cause
The step control of ngspice cannot follow the delay line's internal edges from a 100 ns maximum
step, and the Newton iterations at a step that lands in the middle of them do not converge.

## Fix
The clocked decks (`supply`, `ripple`, `system`, `startup`) run gear at `reltol=1e-3` and include
`build/bench/edges.inc`, a source with no signal whose PWL corners force 400 ps steps from 0.5 ns
before to 11.5 ns after every clock edge. The window covers the phase sequence, which ends 8.4 ns
after the clock source's edge at slow_cold (two delay cells a tap, see below).

We first forced 100 ps steps from 1 ns before to 20 ns after each edge, with four delay cells a
tap. Against that setting, on
the `supply` deck at tt over 19 us (five edges):

| Forced steps | Latest phase edge moved | Output moved | Analysis time |
|---|---|---|---|
| 100 ps, -1 to +20 ns | reference | reference | 99 s |
| 400 ps, -0.5 to +12 ns | 171 ps | 0.86 mV | 51 s |
| 1 ns, -0.5 to +12 ns | 183 ps | 0.85 mV | 47 s |
| 1 ns with `trtol=20` | 368 ps | 1.3 mV | 37 s |
| 1 ns with `trtol=20 chgtol=1e-13` | 6 ns, all phases within 10 ps | 12 mV | 32 s |

The last row skips the delay line, as trapezoidal steps did, so the tolerances stay at their
defaults. Without forced steps the run stopped at the first edge. Device evaluation takes about
90 % of the time (44 of 50 s in the 1 ns run, 8110 iterations for 1370 accepted points), so the
cost is set by the number of steps that the kit's cells force at each edge.

The clocked benches are shorter than first planned: `system` runs 0.25 ms a range and fits the
1 kHz tone by least squares from 50 us on, `supply` averages 5 clock periods, `ripple` runs 3.5
periods and `startup` 0.55 ms.

## Startup during the supply ramp
At slow_cold `startup` stopped with "timestep too small" at 3.8 us, while vdd was still near
0.4 V. Starting the clock two periods after the ramp did not help with 100 ps steps (the run
stopped at 4.3 us, before any clock edge), and with 400 ps steps it stopped at 4.1 us at node
`ibias`. The bench's ideal 1 uA sink ramped with vdd and asked more current than the bias diode
passes below its threshold. With the bias current ramping from 10 to 20 us, after the supply, and
the clock starting two periods after the ramp, slow_cold settles in 490 us in the whole CI run.

## Two delay cells a tap
The forced steps are a small part of the cost. In a 30 us run of the clocked supply deck at tt
(eight clock edges), ngspice accepted 3046 time points, about 380 per edge against 40 forced ones,
at 4.8 Newton iterations a point: the delay line's own transitions set the step. With two
`sg13g2_dlygate4sd3_1` a tap instead of four (and the forced window cut to 10 ns), the same run
took 45.4 s of analysis against 76.8 s, with 2170 points, and the supply current moved from
8.934 to 8.884 uA. A 300 ns maximum step between edges saved another 8 % (41.7 s) and was not
taken, because the 100 ns step is what the decks have been checked with.

The phase outputs of that delay line, from the same deck with 10 ps output steps:

| Corner | Spacing of successive phases | Phase edge, 10 to 90 % | Whole sequence after the clock pin |
|---|---|---|---|
| fast_hot | 0.62 to 0.65 ns | 0.06 to 0.10 ns | 3.2 ns |
| slow_cold | 0.92 to 0.98 ns | 0.12 to 0.17 ns | 4.9 ns |

Each phase edge is over five times shorter than the gap to the next, so no two switch transitions
overlap at either corner. A path's park and drain switches are two taps apart, 1.2 ns at
fast_hot.

## Startup with the replica gate bias
With the replica gate bias, `startup` at slow_cold stopped with "timestep too small" at
4.09 us, reported at node `ibias`. A run that saved every node showed the phase generator's
delay line and registers resolving in that step, at 0.44 V of supply. Small changes elsewhere
(the servo capacitor's reference, a 1 GOhm resistor on a servo node) moved the stop between
4.0 and 4.3 us without removing it, and `bias_startup` stopped the same way with a 100 ns
maximum step. `startup` and `bias_startup` now carry a pulse source whose corners force 25 ns
steps until 12 us. With it the failing deck and two of its variants ran through 30 us,
`bias_startup` ran through at all three corners, and the whole `startup` run at slow_cold
settled in 114.3 us with the output common mode ending at 0.534 V (schematic, 1315 s on one
core, 2026-12-23).

## Start-up of mismatch sample 2
In the whole sign-off run of commit 8ecbdd8, sample 2 of `startup_mismatch` at tt stopped with
"timestep too small" at 150.003 us, at the first clock edge after the settle release, while
sample 1 and the three corners ran through. Setting the node shunt back to zero gave the same
stop. At `reltol=5e-4` the same deck ran to its end in 9 min 18 s against 4 min to the stop,
with a settling time of 141.0 us, the release at 146.43 us and a tone gain of 9.27 dB, so
`startup` runs at 5e-4. It is not on the long path of the run, which `system` sets.


## CI time with the model, the logic and the flow
With the `model`, `logic` and `flow` benches and two more planted faults, the clean-clone CI run
of dec75ca took 2699 s against 2156 s for a72b4cf. Every bench ran about a quarter slower than in
the a72b4cf run, on a machine with more runs than cores for most of the spec check. Running the
two ranges of `system` side by side (a command around `bench/system.sp`) and the `model` bench's
two whole-circuit decks side by side brought the run of a4f9180 to 2638 s, with identical figures
for every row. The spec check then ended with the two start-up mismatch samples, which signoff
starts after every locked bench (28 minutes into the check) and which ran alone among the
preamplifier's runs for its last 8 minutes. A shorter record for those samples is the next lever.
