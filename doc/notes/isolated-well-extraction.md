# Isolated p-well on one device

Each path's NMOS input pair has its bulk on its common source, so it sits in a p-well closed by
nBuLay and an NWell ring (SG13G2 Layout Rules, sections nBuLay and nmosi). Magic's SG13G2
extraction leaves deep n-well areas out of the substrate net. Before the stage was drawn we
checked on one device that Magic and netgen keep such a bulk as a net of its own.

## Trial cell
A scratch cell, not kept in the project, was drawn in Magic Tcl and run through a scratch analog
configuration with `signoff run ... --only drc,lvs` and `signoff extract`.

- One `sg13_hv_nmos` (w = 5 um, l = 1 um) from the kit's Magic generator, with its p-tap guard
  ring as the bulk port `b`.
- A deep n-well box (nBuLay) 1.4 um clear of that ring, with an NWell ring reaching 0.75 um into
  the box and 0.8 um out of it, and n-taps on the box edge to the port `ring`.
- One `sg13_hv_pmos` of the same size in its own n-well, with its n-tap guard ring as the port `pb`.

## Results

| Check | Result |
|---|---|
| LVS (Magic and netgen) | 2 devices and 9 ports match |
| KLayout DRC, kit deck | no violation |
| Isolated p-well in Magic's `.ext` | node of type `pw`, apart from the substrate node `sub!` |
| nBuLay and its ring | node of type `dnw`, apart from the substrate |
| Junction devices extracted | none |
| Capacitance on `b` | 0.81 fF to `ring`, 0.01 fF to the substrate, the rest to the device's own nets |
| Capacitance on `ring` | 0.81 fF to the substrate |
| Capacitance on the n-well `pb` | 0.38 fF to the substrate |

The bulk stays a net of its own in both the extraction and the match. Magic extracts no well
junction: neither a diode nor a junction capacitance. The capacitances above belong to the tap
metal and the contacts. From the kit's `isolbox` model parameters the same 6.1 um by 9.9 um
p-well would carry about 40 fF to its n-tub at zero bias (hand estimate), so an extracted netlist
of the stage holds none of the switched wells' junctions.

## Carrying the junction in the schematic
Three forms of the junction were tried in the trial's schematic. None passes signoff's LVS today.

| Schematic | What signoff did |
|---|---|
| kit `isolbox` (p-well, n-tub, substrate), with the deck's isolbox marker (99/31) and text drawn | LVS moved to the kit's KLayout deck, which then stopped: "xiso uses isolbox, which is neither a defined subcircuit nor a device of the kit" |
| kit `ddnwpsub` | "the schematic has no .subckt ddnwpsub" |
| plain capacitor | refused as an ideal element (`signoff help drawn`) |

Until signoff takes the isolbox, the well junctions of `sn_l`, `sn_r`, `sp_l` and `sp_r` stay out
of both the schematic and the extracted netlist. This is an open item of the tool, not of the
layout.

## Failures on the way
- The kit's `hvdeep_nwell_draw` gave TGO.f (ThickGateOx width 0.86 um) at its top row of hv taps.
- The kit's `deep_nwell_draw` gave nmosi.d, because its ring overlaps nBuLay by 0.37 um only.
- An own ring with contacts running into its corners gave M1.c1 (Metal1 end cap). The contact
  rows now stop 0.3 um short of the corners, and the trial passed.
