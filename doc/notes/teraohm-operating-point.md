# Operating point of the teraohm nodes

## What failed
With the pseudo-resistors in place, ngspice found no operating point for the whole circuit at
the typical and slow corners. Plain Newton, gmin stepping and source stepping all failed, and
the transient fallback left both outputs at a rail with the input nodes near 0.37 V. The first
pseudo-resistor (two anti-series pairs of diode-connected devices) had floating mid nodes tied
to the rest by some 1e-19 S, and even a single pair gave about 1e14 Ohm at 27 C and 3e16 Ohm at
-40 C. Tightening abstol or lowering gmin did not help, and a 1e-14 S shunt on every node
converged only by swamping the pseudo-resistors.

## Cause
Nodes tied by conductances far below ngspice's pivot and convergence resolution. Their true DC
level is set by leakage over minutes, which Newton cannot resolve in one step.

## Fix
- Each pseudo-resistor is now one diode-connected hv PMOS with its well on the driven end, so the
  channel conducts one way and the drain-well junction the other, with no floating node. R_F has
  since become two such devices in antiparallel, still with no node of its own (note "R_F under
  the output swing").
- Every bench that needs an operating point holds each pseudo-resistor's two ends together in
  DC, as the settle switches leave them: 1e22 H in AC runs, and in transients a switch that opens
  1 ns after the start (a 1e22 H inductor made the transient matrix unsolvable at the first step).
- The offset that leakage puts on each teraohm node is judged apart, in `bench/leakage.sp`, from
  the leakage current with the node held and the conductance from a 1 mV step of the holder.
