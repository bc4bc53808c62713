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
`build/bench/edges.inc`, a source with no signal whose PWL corners force 100 ps steps from 1 ns
before to 20 ns after every clock edge. On the phase generator alone, the same setting with 50 ps
steps kept the order and the 1.2 ns spacing of the phases; the 100 ps steps of the benches were
not checked against it. Each edge then costs 10 to 20 s of CPU for the whole circuit (about 77
CPU minutes per simulated millisecond), so the clocked benches are shorter than first planned: `system` runs 0.25 ms a range and
fits the 1 kHz tone by least squares from 50 us on, `supply` averages 5 clock periods, `ripple`
runs 3.5 periods and `startup` 0.55 ms.
