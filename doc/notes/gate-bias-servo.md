# Gate bias from replica servos

Each gate node of the input stage takes its DC level through R_G from a level shifter that
follows its own side's input node. The shifters keep their first stage, an hv PMOS follower
fed from `vmic` that lifts `inp` and `inn` to `ap` and `an`. The second stage is a long lv NMOS
follower down to each gate level, and the current of its sink sets the size of the step. Two
servos set those sink currents so that a copy of the input stage puts its tail nodes on a
target that follows the tails' saturation voltage. The differential signal passes through the
followers unchanged, because both sides' sinks share one control line.

## How the levels are set
- Replica. Followers from `ap` and from `an` drive one node per gate type (`rep_bn`, `rep_bp`),
  which sits at the common level of the two shifter outputs of that type. That node is the gate
  of three 10 um fingers of the input device, which run on one finger of the matching tail, so
  the replica's source (`rep_tn`, `rep_tp`) is a copy of the tail node at the same current
  density.
- Targets. `target_n` is the difference of the gate-source voltages of a 0.8/1.5 um diode and a
  60/2 um follower at a density ratio of some 200. It follows the NMOS tail's saturation
  voltage, about 4.6 kT/q, with a margin that stays near 70 mV over the corners. `target_p` is
  the same construction in PMOS below vdd.
- Servos. An amplifier per gate type compares the replica tail node with its target and drives
  the sinks of both real shifters of that type and of the replica. The NMOS-gate amplifier has
  a PMOS input pair and drives the sinks directly. The PMOS-gate amplifier also has a PMOS pair,
  with its tail fed from `vmic` so that it takes levels near vdd, and it steers the current of a
  diode that the PMOS-gate sinks copy. That diode is needed because the sinks' gate sits at
  40 mV at fast_hot, where no amplifier output can go.

Neither loop contains R_G, a gate node or the main amplifier. The replica reads the input
nodes' common level through `ap` and `an`, so the gate levels follow the input node and the
tails stay on target wherever the output common mode goes. Settle switches no node of either
loop, so the loops are the same with settle asserted and released.

## Ports
| Port of `inamp` | Use |
|---|---|
| `vbn_cmfb` | tail bias of the CMFB amplifier (the net `vbn` of `preamp_core`), from its own diode |
| `servo_n_out`, `servo_n_in` | NMOS-gate servo output and the sink gates it drives, joined in `preamp_core` |
| `servo_p_out`, `servo_p_in` | PMOS-gate servo output and the current source it drives, joined in `preamp_core` |

The pairs are ports only so that `bias_loop` can break each loop. The CMFB tail bias got a
diode of its own because the CMFB amplifier's narrow tails copied `vbn` with 0.4 to 1.9 times
their nominal current over the corners (see the note on the output common mode).

## Results
Schematic, held clock, path L, high range, `bias` and `bias_loop` (2026-12-23). The saturation
voltage is PSP's operating-point variable `vdss`, the drain saturation voltage at the actual
bias (ngspice `@n.<instance>.nsg13_lv_nmos[vdss]`). In weak inversion it is 3.9 kT/q, where
the channel current reaches 98 % of its saturated value.

| Figure | slow_cold | tt | fast_hot |
|---|---|---|---|
| NMOS tail node `tn` / its `vdss` | 158 / 95 mV | 191 / 120 mV | 220 / 142 mV |
| PMOS tail drop vdd - `tp` / its `vdss` | 162 / 102 mV | 202 / 126 mV | 233 / 145 mV |
| worst tail margin, no mismatch | 59.9 mV | 71.1 mV | 77.5 mV |
| worst tail margin over 20 mismatch samples | 52.5 mV | 65.6 mV | 72.1 mV |
| output common mode against `vcm` | -3 mV | -5 mV | -30 mV |
| NMOS-gate servo: DC loop gain, crossover, phase margin | 44 dB, 54 kHz, 82.0 deg | 43 dB, 47 kHz, 83.1 deg | 41 dB, 44 kHz, 83.7 deg |
| PMOS-gate servo: DC loop gain, crossover, phase margin | 58 dB, 36 kHz, 78.3 deg | 55 dB, 35 kHz, 72.6 deg | 52 dB, 29 kHz, 61.5 deg |
| gate bias settled after the supply ramp (`bias_startup`) | 136 us | 143 us | 164 us |

The replica and the real tail node agree within 9 mV at slow_cold and 1 mV at fast_hot. The
difference is the drain-source voltage of the replica fingers, which sit at vdd while the
input pair sees 0.1 to 0.15 V. The targets carry that difference in their margin.

At the crossings (`bias`, no mismatch) the worst tail margin was 72.9 mV at fast_hot with
1.08 V and 65.3 mV at slow_cold with 1.32 V.

## Start-up
Both servo capacitors are referred to vss. During the supply ramp the NMOS-gate servo output
then stays low, which leaves the NMOS gates high, and the PMOS-gate servo output stays low,
which pulls the PMOS gates low. Both states keep the stage running while the servos slew to
their level. With the PMOS capacitor referred to vdd the PMOS gates started high, the PMOS input
devices stayed off at slow_cold until 130 us, and the output common mode sat at 0.15 V
(`bias_startup`, slow_cold). The PMOS-gate amplifier runs from `vmic`, so that loop starts once
`vmic` passes about 1.5 V, 45 us into its 100 us ramp. The clocked `startup` bench at
slow_cold settled in 114.3 us, against 489.9 us with the first gate bias, and ended with the
output common mode at 0.534 V. It was not run at tt or fast_hot.

## Cost
The supply current at 1.2 V and 27 C rose from 8.9 to 13.2 uA (`supply`, tt), of which 2 uA
are the two replica tail fingers. Every device of the bias is lv except the replica fingers,
which copy the hv input devices, and the vmic-fed tail of the PMOS-gate amplifier.

## Cascode gates
The followers that set the cascode gates from the tail nodes were resized with the new tail
levels: the NMOS one to 1/4 um, the PMOS one to 0.15/26 um on a 100 nA sink. The input devices
then sit 25 to 33 mV (NMOS) and 19 to 53 mV (PMOS) above their `vdss` over the three corners,
which leaves the cascodes the rest of the swing.
