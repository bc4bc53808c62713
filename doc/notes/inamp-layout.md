# Layout of the input stage

`layout/inamp.tcl` draws the subcircuit `inamp` of `spice/inamp.sp` in Magic from the kit's
device generators, and `make views` writes it to `build/inamp/inamp.gds`. `make picture` renders
`doc/inamp.png` from that file. The configuration `signoff/inamp.toml` judges the layout with
the kit's KLayout deck, matches it with Magic and netgen, and simulates the extracted stage in the
gain bench while every other block stays schematic.

## Floorplan
The stage sits in a left column, from the bottom up: NMOS tail and cascodes, the switches of the
NMOS pairs, the NMOS input pairs, the gate-level replicas, the PMOS input pairs, the switches of
the PMOS pairs, and the PMOS tail and cascodes. The bias chain, the tail targets, the two
gate-level servos, the level shifters, the replicas' followers and sinks, and every MIM capacitor
form a right column, drawn last in the script so that they can be redrawn alone. One M4 spine a
net (75 nets) runs between the two columns, and every port is labelled on its spine.

Every transistor has its own guard ring as its bulk tap. Each row has a channel above it with one
track a net, reached from each terminal by an M4 drop. Tracks are M3 in the left column and M5 in
the right one, so that they never meet between the columns.

The right column holds these rows, from the bottom up:

| Row | Devices |
|---|---|
| bias | `xbias`, `xbn_src`, `xbn`, `xbc_src`, `xbc`, `xsmall_src`, `xsmall`, `xfcn_src`, `xfcn`, `xfcp`, `xfcp_snk`, `xbm_snk`, `xbm_cas`, `xbm` |
| shifters and targets | `xs1_*`, `xtn_*`, `xtp_snk`, `xtp_diode`, `xtp_follow` |
| servos | `xsn_sense`, `xsn_ref`, `xsn_diode`, `xsn_mirror`, `xsp_ref`, `xsp_sense`, the four `xsp` mirror devices |
| follower_pp | `xs2_p_p`, with `xs2_n_p_snk`, `xrn_snk`, `xs2_n_n_snk` |
| follower_pn | `xs2_p_n`, with `xs2_p_p_snk`, `xlp_diode`, `xrp_snk`, `xs2_p_n_snk` |
| replica_followers_p | `xrp_p`, `xrn_p`, `xs2_n_p` |
| replica_followers_n | `xrp_n`, `xrn_n`, `xs2_n_n` |
| capacitors | `xdec_p`, `xdec_n`, `xsn_comp`, `xdec_cp` |
| capacitors and sources | `xdec_cn`, `xsp_comp`, `xtp_src`, `xlp_src`, `xsn_tail`, `xsp_tail` |

Each replica follower shares a row with the shifter follower that it copies, and each group of
sinks shares one with the diode or servo line that drives it. The four 0.5/160 um followers
(`xs2_p_p`, `xs2_p_n`, `xrp_p`, `xrp_n`) have their bulk on their source, so each sits in an
isolated p-well drawn as for the NMOS input pairs, with its box 2.4 um clear of its guard ring and
its NWell ring tied to `vdd`.

## Input pairs
Each input device (100 um by 1 um) is split into two halves of four fingers of 12.5 um. A well
holds one half of each side of a path, as ten fingers in the order dummy, A A B B B B A A, dummy,
where A is the device on `gnp` (`gpp`) and B the one on `gnn` (`gpn`). Two rows of two wells put
each path's wells on a diagonal:

| Row | Left well | Right well |
|---|---|---|
| upper | path R | path L |
| lower | path L | path R |

Both paths, and both sides of each path, thus share one centroid, for the NMOS and the PMOS pairs
alike. The dummies have gate, source and drain on the well's net.

- The NMOS wells are isolated p-wells: a deep n-well box (nBuLay) of 19.62 um by 18.48 um with
  an NWell ring 1.45 um wide and n-taps tied to `vdd`. Each p-well is tapped by the device's
  guard ring to its common source (`sn_l`, `sn_r`).
- The PMOS wells are plain n-wells of 16.36 um by 15.22 um, tapped by the guard ring to `sp_l`
  or `sp_r`.

These sizes did not change when the replicas were added, so the junction capacitors of the
switched wells in `spice/preamp.sp` still hold.

## Gate-level replicas
`xrn_in` and `xrp_in` (three 10 um fingers each) copy the current density of the input devices,
so they sit in a row of their own between the NMOS and PMOS pairs, with their tail fingers
`xrn_tail` and `xrp_tail` beside them. The PMOS pairs moved up by that row, and were not
otherwise changed.

- `xrn_in` has its own isolated p-well on `rep_tn`. Its nBuLay box (9.96 um by 15.98 um) is
  3.4 um above the boxes of the upper NMOS wells.
- `xrp_in` sits in its own n-well on `rep_tp`, 15 um below the lower PMOS wells, with the
  row's channel between them.
- Both lie within the width of the arrays. Their centres are at x = 13.5 um (`xrn_in`) and
  x = 24.9 um (`xrp_in`), and the arrays' centres at 20.4 um (NMOS) and 17.1 um (PMOS).

## Capacitors
The kit's MIM generator stops at 30 um a side. Each square over 30 um is drawn as four equal
capacitors in parallel, which LVS merges into the schematic's area.

| Capacitor | Schematic | Drawn |
|---|---|---|
| `xdec_p`, `xdec_n`, `xsn_comp` | 36.5 um square | four of 18.25 um |
| `xsp_comp` | 44.67 um square | four of 22.34 um (1996 um2 against 1995 um2) |

The generator rounds 22.335 um to 22.34 um, so the script asks for 22.34 um.

## Well junctions
Magic extracts no well junction ("Isolated p-well on one device", section Results). The top level carries
the junctions of the four switched wells. The wells added for the replicas and the PMOS-gate
followers do not switch, and neither the schematic nor the extracted netlist holds their
junctions to the n-tub on `vdd`. A hand estimate from the area and sidewall terms of the kit's
isolbox card, at zero bias, gives 1036 fF on each of `bpp`, `bpn` and `rep_bp` (two wells on
`rep_bp`, so 2073 fF there) and 123 fF on `rep_tn`.

## Results
From the whole `signoff run -j 2 signoff/inamp.toml` (verdict SIGNOFF PASS) on commit 8ecbdd8,
run beside the preamplifier's sign-off. The gain figures come from the extracted stage, with
capacitance only, inside the schematic of the other blocks. The stage grew from 84,184 um2 when
the PMOS-gate servo got its 6 pF and its wider source and diode, and the tails their new split.

| Check | Result | Time |
|---|---|---|
| Area | 109,180 um2 (537.2 um by 203.2 um) | |
| DRC, kit KLayout deck | no violation | 18 s |
| LVS, Magic and netgen | match | 4 s |
| Planted fault (input wells tied to a drain) | caught by LVS | 12 s |
| Gain bench, three corners | see below | 287 s |

| Corner | Trim code | High range, L / R | Low range, L / R | error_db (limit 0.5 dB) |
|---|---|---|---|---|
| tt | 3 | 9.584 / 9.587 dB | 0.142 / 0.144 dB | 0.144 dB |
| slow_cold | 1 | 9.641 / 9.643 dB | 0.187 / 0.190 dB | 0.190 dB |
| fast_hot | 5 | 9.549 / 9.552 dB | 0.174 / 0.177 dB | 0.177 dB |

No mismatch sample was simulated. The target source `xtn_src` was shortened after this run
(`tail-margin-slow-cold.md`); DRC and LVS were run again on that layout and passed.

The largest wiring loads of the bias nets come from the long followers, whose gate contacts run
beside their guard rings for 160 um. For example, `rep_bp` carries 311 fF, of which 80 fF
couple to `ap` and 79 fF to `an`. `rep_bn` carries 216 fF. Both nodes are inside the loops of
the gate-level servos, whose margins on the drawn stage are in the note on the servo loops.
