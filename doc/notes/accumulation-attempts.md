# Accumulation of the parked input devices

The `accumulation` row asks that a parked input device be driven beyond flat band while the
clock runs. With the kit's PSP cards for the hv devices at 27 C, flat band lies at -0.90 V
gate to bulk for the NMOS and +1.07 V for the PMOS. The supply bench reads both parked
gate-to-bulk voltages a quarter period into a park phase and prints the worse margin.

## Cause

Both paths share their gate nodes through C_G, so a parked device keeps the gate level of the
active one. The parked NMOS gets source, drain and well at vdd, the parked PMOS at vss.

| Device | Gate at tt | Bulk when parked | Gate to bulk | Flat band | Margin |
|---|---|---|---|---|---|
| NMOS | 0.76 V | vdd, 1.2 V | -0.44 V | -0.90 V | -464 mV |
| PMOS | 0.38 V | vss, 0 V | +0.38 V | +1.07 V | -687 mV |

The PMOS sets the row's figure at tt. Its gate sits one source-gate voltage (about 0.6 V in
weak inversion at 3 uA) below its common source, which the tail holds at about 1.0 V at tt, so
no gate level that the active pair can use reaches 1.07 V above a well at vss. The NMOS needs
its well 0.90 V above its gate, 1.66 V at tt, which lies above vdd, and only vmic is there.

## Attempts

Every run in the table is the supply deck at tt on the schematic (`--schematic`, no mismatch samples),
with the netlist changes kept in a scratch copy outside the project. The deck was run once
under a bench name of its own, and it printed the gate levels beside the row's figure. The
product netlists are unchanged.

| Run | accumulation_mv | NMOS V_GB (L, R) | PMOS V_GB (L, R) | idd | imic |
|---|---|---|---|---|---|
| Present design | -686.7 | -0.436, -0.436 V | +0.383, +0.383 V | 13.97 uA | 0.29 uA |
| 1. NMOS wells at vmic | -689.0 | -2.538, -2.538 V | +0.381, +0.381 V | 13.81 uA | 1.38 uA |
| 2. PMOS gates per path, parked gate at vdd | -574.5 | -0.326, -0.326 V | +1.200, +1.200 V | 9.01 uA | 0.29 uA |
| 3. PMOS park rail at -0.7 V, junction as a capacitor | -464.7 | -0.435, -0.435 V | +1.084, +1.084 V | 13.96 uA | 0.29 uA |
| 1 and 3 together | +11.3 | -2.538, -2.538 V | +1.081, +1.081 V | 13.84 uA | 1.38 uA |

### 1. NMOS wells parked at vmic

The NMOS park switches became hv PMOS devices (2/0.45 um) from vmic, each path's driven by a
latch shifter from vmic with hv NMOS pull-downs on park and its complement. The tub capacitors
`cjn_*` moved from vdd to vmic, since the n-tub must sit at the highest level that its p-well
reaches. The NMOS source and drain switches, lv devices that would see 3.1 V from a parked node
at vmic to the tail or cascode node, became hv NMOS devices of 8/0.45 um.

- With the shifter's pull-ups at 1/0.45 um and the deck's reltol of 1e-3, the run stopped with
  "timestep too small" at 28.8 us (node `ibias`), after seven good swaps. At reltol 1e-4 it ran
  to the end.
- The NMOS margin became +1638 mV. The row's figure did not move, because the PMOS sets it.
- Each swap now discharges a well and its pair from 3.3 V through the tail. The new active
  source took 0.26 us to fall below 0.25 V, the shared NMOS gate node jumped by 0.43 V (0.04 V
  today) and both outputs by 0.18 V in common mode (0.03 V today).
- vmic current rose from 0.29 to 1.38 uA, the wells' charge at 3.1 V a swap.
- Gain at tt with the clock held read 9.573 and 0.139 dB, against 9.577 and 0.141 dB today.
  Ripple, which the swap kick will move, was not run.

### 2. Separate PMOS gates, parked gate pulled to vdd

Each PMOS input device got its own gate node, joined to the shared C_G node through an hv NMOS
switch (2/0.45 um) while its path is active and pulled to vdd through an hv PMOS switch
while it is parked, both on `park_*_b`.

- The parked PMOS reached +1.200 V, a margin of +130 mV at tt. At slow_cold vdd itself is only
  10 mV above the 27 C flat band.
- Every reconnection dumps the device's gate charge, taken at vdd, onto the shared teraohm gate
  node. The switched gate acts as a resistor of some megaohms to vdd on a node that R_G holds
  through teraohms. The shared PMOS gate climbed from 0.383 V to 0.645 V at 19.6 us and 0.679 V
  at 47.9 us, supply current fell from 13.97 to 9.01 uA, and the NMOS gate followed to 0.877 V,
  which cut the NMOS margin to -574 mV.
- Gain at tt with the clock held read 9.583 and 0.142 dB. A held clock never reconnects a gate,
  so this figure cannot show the drift.

### 3. PMOS wells parked on a rail below vss

The PMOS park switches went to a -0.7 V source standing in for a charge pump. They became hv
NMOS devices with their bulk on that rail (an isolated p-well), driven by a latch shifter from
vdd down to -0.7 V. The PMOS source and drain switches, which would see up to 1.8 V, became hv
PMOS devices of 8/0.45 um.

- The first shifter, with its latch at 1/0.45 um, was stronger than its hv PMOS pull-ups and
  never flipped. A latch of 0.3/2 um switches.
- With the kit's `ddnwpsub` diode on each n-well, the run stopped with "timestep too small" at
  the first swap at reltol 1e-4 and 1e-3 (node `dp_l_p`). Its operating point holds the answer:
  with path R parked, its wells sat at -0.68 V and the rail delivered 18.9 uA, nearly all of it
  forward current of the two n-wells into the substrate. At -0.75 V the wells sat at -0.71 V and
  the rail delivered 33.7 uA. The whole amplifier draws 14 uA from vdd.
- With the junctions kept as capacitors, as in the product netlist, the run completed: PMOS
  margin +14 mV, NMOS unchanged at -465 mV, and the rail's average current 0.30 uA. That figure
  leaves out the forward current above.

### 1 and 3 together

With the NMOS wells at vmic and the PMOS park rail at -0.7 V (junctions as capacitors), the row
reads +11.3 mV at tt. At slow_cold the same netlist stopped with "timestep too small" at 32.3 us
(node `ibias`) at reltol 1e-4 and ran to the end at 5e-5. There the row reads -205.8 mV, with
the NMOS at -2.462 V and the PMOS at +0.864 V, because the shared PMOS gate sits at 0.164 V.
Supply current was 16.24 uA and vmic current 1.69 uA. A rail that reached flat band at
slow_cold would have to sit near -0.9 V.

## Conclusion

The row is out of reach with the input stage as it stands. The PMOS needs its parked well at
least 0.69 V below vss at tt and about 0.9 V below at slow_cold. That is an n-well on the
p-substrate, whose junction already carries more forward current than the amplifier draws at
0.68 V and 27 C (attempt 3), so the row is met at tt only in a netlist that leaves that current
out (1 and 3 together), and the PMOS park switches' own
diffusions face the substrate the same way unless they sit in isolated p-wells. Raising the
parked gate instead means breaking the shared gate node, which turns the gate's capacitance
into a switched resistor on a teraohm node (attempt 2). The NMOS half is within reach from
vmic (attempt 1), at the cost of hv source and drain switches, two shifters, a tub at vmic and a
swap kick ten times today's. It does not help the row while the PMOS is short.
