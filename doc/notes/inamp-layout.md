# Layout of the input stage

`layout/inamp.tcl` draws the subcircuit `inamp` of `spice/inamp.sp` in Magic from the kit's
device generators, and `make views` writes it to `build/inamp/inamp.gds`. `make picture` renders
`doc/inamp.png` from that file. The configuration `signoff/inamp.toml` judges the layout with
the kit's KLayout deck, matches it with Magic and netgen, and simulates the extracted stage in the
gain bench while every other block stays schematic.

## Floorplan
The stage sits in a left column, from the bottom up: NMOS tail and cascodes, the switches of the
NMOS pairs, the NMOS input pairs, the PMOS input pairs, the switches of the PMOS pairs, and the
PMOS tail and cascodes. The bias chain, the cascode bias, the vmic bias, the level shifters and
the decoupling capacitors form a right column, drawn last in the script so that they can be
redrawn alone. One M4 spine a net runs between the two columns, and every port is labelled on its
spine.

Every transistor has its own guard ring as its bulk tap. Each row has a channel above it with one
track a net, reached from each terminal by an M4 drop. Tracks are M3 in the left column and M5 in
the right one, so that they never meet between the columns.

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

- The NMOS wells are isolated p-wells: a deep n-well box (nBuLay) with an NWell ring 1.45 um wide
  and n-taps tied to `vdd`. Each p-well is tapped by the device's guard ring to its common source
  (`sn_l`, `sn_r`).
- The PMOS wells are plain n-wells, tapped by the guard ring to `sp_l` or `sp_r`.

The wells' junctions (p-well to n-tub, n-well to substrate) are not extracted, for the reason in
the note on the isolated-well trial.

## Decoupling capacitors
The kit's MIM generator stops at 30 um a side. Each 36.5 um square of `xdec_p` and `xdec_n` is
drawn as four capacitors of 18.25 um in parallel, which LVS merges into the schematic's area.

## Results
From the whole `signoff run signoff/inamp.toml` (verdict SIGNOFF PASS), run with two cores
(`-j 2`) on commit 09a7f82. The gain figures come from the extracted stage, with capacitance only,
inside the schematic of the other blocks.

| Check | Result | Time |
|---|---|---|
| Area | 33,660 um2 (214.4 um by 157.0 um) | |
| DRC, kit KLayout deck | no violation | 13 s |
| LVS, Magic and netgen | 65 devices and 30 ports match | 2 s |
| Extraction | 1632 fF of wiring, 160 transistor fingers and capacitors | 2 s |
| Planted fault (input wells tied to a drain) | caught by LVS | 5 s |
| Gain bench, three corners | see below | 450 s |

| Corner | Trim code | High range, L / R | Low range, L / R | error_db (limit 0.5 dB) | Bench time |
|---|---|---|---|---|---|
| tt | 3 | 9.569 / 9.572 dB | 0.133 / 0.135 dB | 0.135 dB | 4 min 17 s |
| slow_cold | 1 | 9.634 / 9.634 dB | 0.184 / 0.184 dB | 0.184 dB | 6 min 17 s |
| fast_hot | 5 | 9.587 / 9.590 dB | 0.166 / 0.168 dB | 0.168 dB | 3 min 3 s |

The bench ran tt and slow_cold side by side and fast_hot after tt. The whole run took 456 s. No
mismatch sample was simulated, and the switched wells' junctions are missing from the extracted
netlist, as they are from the schematic.
