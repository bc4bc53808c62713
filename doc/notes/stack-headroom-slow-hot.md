# Stack headroom at 1.08 V and 85 C

## What failed
At slow_hot (ss, 1.08 V, 85 C, passives wcs) `thd` read 4.20 % against 1 %, with the fundamental
compressed to 234 mVrms. Each output swings 177 mV peak at 250 mVrms differential, and the
window between the cascode sources was 0.29 V.

## Cause
We took the held-clock operating point of the `thd` fixture (path L, high range, schematic) and
read PSP's `vds` and `vdss` for every device in the stack. In a weak-inversion stack every
saturation voltage grows with temperature, and at 1.08 V their sum and the swing no longer fit.

| Device | slow_hot vds / vdss (mV) | fast_hot vds / vdss (mV) |
|---|---|---|
| NMOS tail (`xtail_n`) | 239 / 142 | 236 / 142 |
| NMOS source switch | 6 | 2 |
| NMOS input device | 129 / 124 | 150 / 124 |
| NMOS drain switch | 6 | 2 |
| NMOS cascode | 141 / 133 | 266 / 134 |
| PMOS cascode | 154 / 133 | 243 / 134 |
| PMOS drain switch | 9 | 2 |
| PMOS input device | 157 / 127 | 183 / 127 |
| PMOS source switch | 7 | 3 |
| PMOS tail (`xtail_p`) | 232 / 146 | 232 / 145 |

A transient with the inner nodes saved showed three things that the static budget misses.

- At each peak the cascode on the squeezed side collapses, and the input device below it
  falls to about 3 kT/q. The input device's margin at the peak sets the distortion, not the
  cascode bias: 15 mV more for the NMOS input devices at rest left THD where it was.
- The single-ended microphone puts about 20 mV peak of common mode on `inp` and `inn`. Both
  tail nodes follow it, in the phase that narrows the NMOS stack of the output at its minimum.
- The output common mode falls by 20 to 40 mV under the tone and carries 10 to 23 mV at the
  signal frequency, in phase with `outn`. Part of it comes from the NMOS tail, whose output
  conductance is 4.3 uS at slow_hot (about 230 kOhm at 5.9 uA).

## Attempts
Sensitivity runs put ideal offsets on the servo targets and on vcm in a scratch copy of the
netlist (schematic, `thd` at slow_hot, no mismatch). They size each lever and are not designs.

| Change | `thd` at slow_hot |
|---|---|
| none | 4.29 % |
| both tail targets 40 mV lower | 1.83 % |
| both tail targets 40 mV lower, NMOS input devices 15 mV more | 1.87 % |
| both tail targets 60 mV lower | 1.08 % |
| vcm 25 mV above vdd/2 | 3.11 % |
| both tail targets 40 mV lower, vcm 25 mV above vdd/2 | 1.18 % |
| both tail targets 60 mV lower, vcm 25 mV above vdd/2 | 0.72 % |

`tail_margin` holds the tails at least 50 mV above saturation over mismatch. Before this change
the worst of three samples was 54 mV at slow_cold and 56 mV at fast_cold (both PMOS), so neither
target can move down as a whole. The NMOS margin grew from 69 mV at slow_cold to 98 mV at
slow_hot, so we reshaped that target over temperature. Runs with real devices (schematic):

| Design | slow_hot | tt |
|---|---|---|
| every stack switch twice as wide, vcm divider top 0.15/16 um | 3.75 % | |
| NMOS target from a 3/0.2 um diode and a 30/1 um follower, vcm divider top 0.15/16 um | 2.17 % | |
| as above, every stack switch twice as wide | 2.17 % | |
| as above, switches as drawn, vcm divider top 0.15/13 um | 1.87 % | |
| as above, with an ideal cascode on the NMOS tail | 1.66 % | |
| NMOS target 3/0.2 and 30/1 um, vcm divider top 0.15/14 um | 1.90 % (drawn) | 1.03 % (drawn) |
| NMOS target 3/0.2 and 30/1 um, vcm at vdd/2 (kept) | 2.56 % | 0.61 % |
| NMOS target 2/0.18 and 20/0.5 um, unchanged at tt, vcm at vdd/2 | 3.30 % | 0.47 % |

Wider switches gain nothing. The servo holds the replica tail on its target, so the drop that a
wider source switch saves goes into the tail's drain-source voltage.

Raising vcm failed at tt. There the PMOS stack is the one that runs out of room at the peaks,
and 24 mV more output common mode took `thd` from 0.61 to 1.03 %, and at fast_cold from 0.15 to
0.40 %. A PMOS divider shifts vcm further at 1.32 V than at 1.08 V, the wrong way for this. So
vcm stays at vdd/2.

We searched diode and follower sizes for both targets with ideal currents at the five corners.
For the NMOS target a short lv diode (0.13 to 0.25 um) adds a threshold step from its halo
implant that hardly moves with temperature, so a smaller density ratio gives the same cold
target with a flatter slope. Every candidate stopped near 220 mV at slow_hot, because the same
diode lowers the target further at ff than at ss. For the PMOS target only diodes of 0.1 um2
(0.4/0.25 um) flattened the slope, too small to match.

## Flatter NMOS target
The last attempt made `xtn_diode` 3/0.2 um and `xtn_follow` 30/1 um (6 fingers), in place of
0.8/1.5 um and 60/2 um, with nothing else in the stack changed.

| Device | slow_hot vds / vdss (mV) | fast_hot vds / vdss (mV) |
|---|---|---|
| NMOS tail | 217 / 142 | 209 / 142 |
| NMOS source switch | 5 | 2 |
| NMOS input device | 135 / 124 | 155 / 124 |
| NMOS drain switch | 5 | 2 |
| NMOS cascode | 165 / 133 | 297 / 134 |
| PMOS cascode | 148 / 133 | 235 / 134 |
| PMOS drain switch | 9 | 2 |
| PMOS input device | 157 / 127 | 183 / 127 |
| PMOS source switch | 7 | 3 |
| PMOS tail | 232 / 146 | 232 / 145 |

The output common mode sits at 527 mV at slow_hot (520 mV before) and 665 mV at fast_hot (657 mV).

## Results of the flatter target alone
On the drawn stage (`signoff sim`, no mismatch) `thd` reads 2.49 % at slow_hot (4.20 % before),
0.59 % at tt, 0.92 % at slow_cold, 0.26 % at fast_hot and 0.13 % at fast_cold. The NMOS target
rises 6 mV at slow_cold, where the NMOS stack is the tighter one, which is why slow_cold moved
from 0.75 % (CI run of a4f9180) to 0.92 %. The tails keep 54 mV or more in three mismatch samples at slow_cold,
fast_hot and fast_cold (`psrr`). `bias_startup` at slow_hot reads 256.6 us (261 us before) and
`noise_typical` at tt 13.122 uVrms (13.111 uVrms before).

`thd` at slow_hot is still missed and stays in `signoff/pending`. The sensitivity runs show that
70 to 100 mV more across the stacks at slow_hot would close it. The targets cannot give it, because
the tails' margin at the cold corners and at ff binds. The rest has to come from the NMOS tail and
the common-mode loop:

- a wider NMOS tail at the same current, from a diode of its own density, lowers its saturation
  voltage by 10 to 15 mV, which the target can then give to the swing;
- a longer or cascoded NMOS tail cuts the output common mode at the signal frequency (1.87 to
  1.66 % with an ideal cascode);
- a CMFB amplifier whose sensed level does not fall under a full-scale tone keeps the output
  common mode at vcm at every corner, where a fixed offset of vcm helps one corner and hurts
  another.

## With the CMFB amplifier on the whole NMOS tail
The CMFB change of `cmfb-tail-authority.md` came in beside this work and keeps the output common
mode from sagging under the tone. On its own it took `thd` at slow_hot from 4.20 to 2.02 %. With
the flatter NMOS target on top (drawn stage, `signoff sim thd --samples 0` at each corner) `thd`
read 0.21 % at tt, 0.08 % at slow_cold, 0.42 % at fast_hot, 1.41 % at slow_hot and 0.04 % at
fast_cold, but `noise` at tt rose from 13.108 to 13.118 uVrms, above the 13.11 uVrms that the
design must not exceed, and `bias_startup` at slow_hot read 289 us, with the NMOS tail 9.2 mV
below its target. We therefore keep the old target, and `thd` at slow_hot stays open at the
figure of the CMFB change alone, with these attempts on record:

| Attempt | `thd` at slow_hot |
|---|---|
| design of commit dd8f3df | 4.20 % |
| vcm divider top 0.15/14 um, flatter NMOS target | 1.90 % (tt 1.03 %) |
| flatter NMOS target, vcm at vdd/2 | 2.49 % |
| CMFB amplifier on the whole NMOS tail | 2.02 % |
| CMFB amplifier on the whole NMOS tail, flatter NMOS target | 1.41 % (noise 13.118 uVrms) |

## Over the whole operating range
The `thd` deck now releases settle through the circuit's own switches, 10 us into the run, and
opens no holder under the tone. The new row `thd_range` runs it at every crossing of 1.08, 1.2
and 1.32 V with -40, 27 and 85 C, with the process and passives of tt, slow_cold and fast_hot.
On the design of commit 90cf012 (drawn stage, `signoff sim thd`, no mismatch) it missed at 7 of
its 27 crossings. The real release reads higher than the holders that opened 1 ns into the run:
0.436 against 0.338 % at tt and 2.19 against 1.98 % at slow_hot, and 0.038 % at fast_cold either
way (old deck in the CI run of 3765738).

| Process | 1.08 V, 27 C | 1.08 V, 85 C | 1.2 V, 85 C |
|---|---|---|---|
| tt | 1.22 % | 2.52 % | 1.18 % |
| ss, wcs | 0.84 % | 2.19 % | 0.97 % |
| ff, bcs | 1.48 % | 2.89 % | 1.45 % |

Typical and fast silicon reach the edge at the nominal supply. We saved the inner nodes of the
run at tt, 1.08 V and 85 C. At rest the NMOS cascode sources sit at 0.38 V and the PMOS ones at
0.68 V. The output that swings down must reach 0.54 - 0.177 = 0.363 V, and under the tone the
output common mode sags by 20 mV and the single-ended microphone moves `inp`, `inn` and both
tails by about 20 mV peak. So the output must go below the cascode's own source, not just into
its triode region. In weak inversion each of the six stacked devices needs about 4 kT/q
(123 mV at 85 C) to stay saturated, and 6 x 123 mV plus the 354 mV of swing per side is more
than 1.08 V before the tails get any margin.

Further attempts, on the schematic with the `thd_range` grid unless noted:

| Attempt | Result |
|---|---|
| Ideal regulated cascodes: behavioural sources drive each cascode gate with a gain of 100 to hold its source node at rest | 2.56 % at tt, 1.08 V, 85 C (2.55 % without); the gates run into the rails |
| Second stage: an inverting class-A output of hv NMOS on PMOS copies of ibias, 3 pF Miller capacitors with rhigh zero resistors, the DDA's output mirror moved to its reference side | no operating point: with a second inversion the DC path from the outputs through R_F and the split gate bias to the input devices becomes positive feedback, and the fixture's operating point and a power-up ramp of the fixture with settle finished both end latched with the outputs at a rail (a ramp with settle held left the latch by 100 us) |
| Flatter NMOS target (`xtn_diode` 3/0.2 um, `xtn_follow` 30/1 um), the attempt that was set aside for 13.118 uVrms of typical noise | 4 misses, worst 1.80 % at ff, 1.08 V, 85 C; slow_hot 1.47 %; tail margin at least 51.9 mV over 20 samples at the five corners (schematic) |
| As above, with an ideal source taking the PMOS tail target 25 mV lower at 85 C and nothing at -40 C | tt and ff unchanged or worse, because the NMOS side binds there; slow_hot 1.36 % |
| Flatter NMOS target, vcm 15 mV above the divider by an ideal source | 3 misses, all at 1.08 V and 85 C |
| Flatter NMOS target, vcm divider top 0.15/16 um | 3 misses, all at 1.08 V and 85 C: tt 1.34 %, ss 1.46 %, ff 1.49 %; `cmfb_linearity` 13 to 29 mV and `tail_margin` 48.1 mV at slow_cold (drawn stage), see below |

Two rows moved with vcm. `cmfb_sweep` centred its outputs on vdd/2, 7 to 25 mV off the
amplifier's new balance point, and now centres them on the divider's own vcm (5.2 to 6.7 mV
again). The PMOS input devices lose drain-source voltage as the outputs rise, so the PMOS tail
sat 3 mV closer to saturation; the PMOS target's diode now takes seven sink units in place of
six (tail margin at least 55.9 mV over 20 samples at the five corners, drawn stage). A follower
source of 8/44 um in place of 8/40 um left 53.4 mV at slow_cold but 49.9 dB of supply rejection
at fast_cold sample 15, so we kept the seven units. The hold level of the C_F array and R_F's
quiet node are the same divider as vcm, so both moved with it.

The design as landed (drawn stage, `signoff sim thd`, no mismatch) misses at the three crossings
at 1.08 V and 85 C, tt 1.41 %, ss 1.68 % and ff 1.45 %, and reads at most 0.77 % at the other
24. The stronger PMOS target costs slow_hot, where the PMOS stack is the tighter one, about
0.2 %.

The second stage is the fix that the headroom asks for, but it needs a gate bias that does not
follow the input common mode, or a non-inverting second stage, and with it a new common-mode
loop, start-up and compensation. That is a change of architecture and stays open with the three
crossings at 1.08 V and 85 C.
