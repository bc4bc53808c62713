# Whole-circuit transients with the clock running

## What failed
Every transient with the 140 kHz clock running stopped with "timestep too small" at the first or
second falling clock edge, at the default tolerances and with gear, with trapezoidal steps, with
a 10 ns maximum step and with the clock driven straight from its source. A chain of 20
`sg13g2_dlygate4sd3_1` alone did the same. With `trtol=1` the runs passed but took about 1100
steps at each clock edge, some 6 s of CPU per simulated microsecond for the whole circuit, so the
planned 1.5 ms a range of the `system` bench would have needed hours at each corner.

## Cause
The charge-based truncation error of the kit's PSP devices at each switching event, with the
default charge tolerance of 10 fC, drives the step to femtoseconds at the delay line's edges.
Gear steps then fail to converge at a falling edge.

## Fix
The clocked decks (`supply`, `ripple`, `system`, `startup`) set `method=trap trtol=1
chgtol=1e-12`, which passes every edge in about 200 steps, about 1.5 s of CPU per simulated
microsecond at tt. The held-clock decks keep gear and the default tolerances. The clocked benches
are shorter than planned so that CI stays within its time: `system` runs 0.35 ms a range and fits
the 1 kHz tone by least squares from 50 us on, `supply` averages 5 clock periods, `ripple` runs 4
periods, and `startup` runs 0.75 ms.
