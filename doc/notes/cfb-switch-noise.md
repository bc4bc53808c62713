# Noise of the unused C_F plates

## What failed
`noise` gave 49.5 uVrms A-weighted at fast_hot against the limit of 20 uVrms, with 16.1 uVrms at
tt and 10.7 uVrms at slow_cold (whole CI run of 2026-12-23, schematic).

## Cause
In the high range sub-arrays 2 and 3, and every trim unit whose bit is 0, left their output
plates floating behind off lv transmission gates. The plates drifted about 0.4 V above the output
at 85 C. The gates' channel, gate-current and junction noise was integrated on each plate and
reached the input node through the unit's capacitor, as a current straight into `inp`.

A per-device split of the `noise` deck at tt (schematic, 2026-12-23), A-weighted and referred to
the microphone, put 12.6 uVrms of the 16.1 uVrms into the C_F switches and 10.1 uVrms into the
amplifier. At fast_hot the same switches gave 3 to 5.6 uV/rtHz each at the output at 100 Hz.

## Fix
Every output plate is now driven in both ranges. A plate in use goes to its output through its
transmission gate as before, and an unused plate goes to vss through a small lv NMOS. No plate is
high-ohmic in either range, so the lv gates on the plates are harmless. Sub-arrays 2 and 3
always switch together, so they share one switch set for each pair of like capacitors.

The cost is noise gain. An unused capacitor held at vss hangs on the input node, 1.0 pF in the
high range on top of some 4.7 pF, so the amplifier's own noise rises by roughly that ratio.

The other way is to short each unused capacitor to `inp` through an hv switch, so that it adds
nothing to the node. That switch and its partner to the output then join the teraohm node, so
both must be hv, and an hv NMOS with 1.08 V of gate drive is barely on at slow_cold. They need
gate levels from `vmic`, and the top level gives `cfb` no `vmic` pin. An ideal form of it
(unused plates tied to `inp` through 1 Ohm, their switches removed, `noise` at tt, schematic,
2026-12-23) gave 9.94 uVrms, which would meet the 12 uVrms stretch row at tt. It is the next step
once `vmic` reaches `cfb`.

## Results
`noise`, A-weighted, high range, path L held, no mismatch samples, schematic, 2026-12-23.

| Corner | Floating plates | Plates driven |
|---|---|---|
| tt | 16.1 uVrms | 13.3 uVrms |
| slow_cold | 10.7 uVrms | 13.6 uVrms |
| fast_hot | 49.5 uVrms | 15.4 uVrms |

A per-device split of the first fast_hot run with driven plates gave the C_F array 1.4 uVrms of
the total and the input devices most of the rest. slow_cold rises because of the added
capacitance, since its switches were quiet at -40 C.

## Hold level at vdd/2
The unused plates now go to a vdd/2 divider shared by both halves, through lv transmission
gates of 15.5 kOhm at slow_cold (note "Offset after a range change under a tone"). `noise` at tt
read 13.12 uVrms on that design (schematic, no mismatch samples), against 13.11 uVrms before,
so the gates' own noise adds nothing visible and the divider's noise stays common mode.

The hold gates were first drawn at 1/0.3 um (NMOS) and 2/0.3 um (PMOS), 15.5 kOhm on at
slow_cold mid-rail, and `noise` at tt read 13.1175 uVrms against 13.110 uVrms with the plates
held at vss. Twice that width reads 13.110 uVrms. Three times it read 13.108 uVrms, but the low
range's operating point of `highpass` at ss, 1.08 V and 85 C then failed after gmin and source
stepping, and `bias_startup` at slow_cold stopped with "timestep too small" at 4.06 us, both of
which pass at twice the width (`signoff sim`, drawn input stage).

