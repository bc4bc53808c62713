# Phase generator through OpenROAD-flow-scripts

## What failed
The first flow run stopped in clock tree synthesis with a segmentation fault. Before it crashed,
TritonCTS had taken every tap of the delay line as a clock net of its own (`Clock net
"line[1].node[2]" has 3 sinks`) and was building a tree on each, which would have buffered the
line. With `set_dont_touch` on `tap_0` as well, the next run stopped with ODB-0370, because the
tree's buffer must reach the clock pin of `tap_0`.

## Cause
The clock enters the delay line through `tap_0` (the clock gated by the released reset), and the
tree builder follows a clock through every cell with a single output, down the line, the decode
and the output drivers. It treats `tap_0` and the clock gate as macro sinks of `clk`.

## Fix
- The tree builder is given every net but `clk` and `count_clk` to skip (`flow/cts.tcl`). The trees
  then reach the registers, `tap_0` and the clock gate, and stop at `tap_0`.
- The delay cells, their nets and the output drivers get `set_dont_touch` before the floorplan.
  `tap_0` and the clock gate stay free for the tree's buffers.
- `flow/run.py` fails unless every cell that synthesis kept under its RTL name, registers
  included, reaches the routed netlist under that name and as the same cell, and unless the walk
  down the line from `tap_0` passes every delay cell in the netlist.

## Routed figures
From `make flow` on commit 46a1ad0 (routed layout, OpenRCX parasitics, each Liberty corner loaded
alone in OpenSTA with a 5 % derate). The run took 127 s of wall time with two threads, 85 s of it
in the detailed router.

| Figure | Slow corner | Fast corner |
|---|---|---|
| Worst setup slack | 7141.40 ns | 7142.25 ns |
| Worst hold slack (removal and clock gating included) | 0.297 ns | 0.125 ns |
| Tap delay, longest late (slow) or shortest early (fast), both edges | 1.293 to 1.306 ns | 0.482 to 0.487 ns |
| First tap to last tap | 6.48 ns | |

The detailed router ended with no DRC violation and `check_antennas` found no violating net. The
kit's only slow and fast cell views at these supplies are ss at 1.08 V and 125 C and ff at 1.32 V
and -40 C, so the tap figures bracket slow_cold and fast_hot in process and supply but not in
temperature.

With two delay cells a tap, the spacing of successive phases at the fast corner is half the 1 ns
that the architecture asks at fast_hot. The transistor runs gave 0.62 to 0.65 ns at fast_hot
(Whole-circuit transients with the clock running, section Two delay cells a tap), where two cells
a tap were chosen for simulation time. The sequence at the slow corner stays far under 50 ns.
