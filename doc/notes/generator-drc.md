# Kit device generators against the KLayout deck

The input stage places every transistor and capacitor with the kit's Magic generators. Several
of their options give cells that the kit's KLayout deck refuses, although Magic's own rules pass
them. We found the clean options on a grid of the stage's device sizes, each with a guard ring,
and `layout/inamp.tcl` uses only those.

## What failed
Runs of `signoff run --only drc` on a scratch grid of 15 device sizes (lv and hv, 0.15 to 8 um
wide, 0.13 to 80 um long) in four option sets, and on the first drawn stage:

| Generator options | Violations |
|---|---|
| gate contact at one end only (`topc 0`) | pSD.i, pSD.i1 on every PMOS, pSD.j, pSD.j1 on every NMOS |
| gates joined by the generator (`conn_gates 1`) with gate vias | M2.b on every multi-finger and long device |
| `topc 1 botc 1 conn_gates 0` | M2.d on small gate and contact pads |
| any, w = 0.15 um | M1.b between the contacts and the guard ring, and between source contact and gate contact |
| any, w = 0.3 to 0.5 um | M1.d and M2.d on the source and drain contacts |

The first stage also gave NBL.b (nBuLay space 1.5 um) between neighbouring isolated wells,
although their nBuLay boxes stood 1.6 um apart.

The first draw of the stage with the replica gate bias (`signoff run signoff/inamp.toml --only
drc,lvs`) failed on device sizes that the grid had not held:

| Device | Violations |
|---|---|
| w = 0.6 um (`xtp_diode`) | M2.d on the source and drain contacts |
| two or more fingers of 1 um (`xsmall`, `xtp_snk`, `xrn_snk` and others) | V2.c1 at the Via2 of the drain and source straps, 21 in all |
| four fingers of 0.2 um in one device (`xbc`) | M2.b and V2.c1 at the inner contacts, and LVS found `vbn_cmfb` shorted to `vss` |

## Cause
- With one gate contact, the generator places the guard ring's implant too close to the free gate end.
- The generator's joined gates put Metal2 via pads closer than 0.21 um.
- Narrow devices get dog-bone contacts whose Metal1 and Metal2 are below the minimum areas, and
  the ring is placed from the diffusion, not from those contacts.
- The deck generates nBuLay of its own under every NWell wider than about 3 um (it shrinks NWell
  by 1.495 um and grows it back by 0.495 um). Two rings that merged into 3.1 um of NWell
  between the boxes gave a strip of nBuLay 0.25 um from each box.
- A multi-finger device's drain and source straps sat 0.4 um either side of the stripe centre.
  A 1 um stripe's Metal2 ends 0.47 um from its centre, so the 0.19 um Via2 lost its end cap.
- An inner stripe of a narrow device has a gate on each side, so its padded contact grew over
  the Metal2 of the next gate contact.

## Fix
- Gates are contacted at both ends (`topc 1 botc 1 conn_gates 0`) and joined in the script on
  M3 below the device, and each gate pad's Metal2 is lengthened away from the channel.
- Devices under 0.7 um wide get `set_x_to_guard 1.2 set_y_to_guard 0.7 gate_to_polycont 0.32`,
  and their contacts get Metal1 and Metal2 pads that grow outwards, away from the gate.
- The straps of a multi-finger device sit min(0.4, w/2 - 0.175) um from the stripe centre,
  which keeps 0.05 um of Metal2 beyond each Via2 and 0.35 um between the M3 straps at w = 1 um.
- A narrow multi-finger device is drawn as single-finger devices in parallel (`xbc` as four of
  0.2 um), which LVS merges.
- The isolation ring reaches 0.65 um into the nBuLay box (nmosi.d asks for 0.62 um), so two
  merged rings leave 2.9 um of NWell.

With these the stage passes the deck with no violation.
