# Gate-bias benches on the drawn stage

`signoff/preamp.toml` simulates the extracted input stage once its layout matches the schematic.
After the layout was brought up to the replica gate bias (commit eb4ab56), two of the gate-bias
benches were run on it with `signoff sim signoff/preamp.toml bias_loop bias -j 2 --samples 0`,
and again on the schematic at tt with `--schematic --corner tt`. Neither bench gives a figure on
the drawn stage.

## What failed
| Bench | Stage | Result |
|---|---|---|
| `bias_loop` | extracted, tt, slow_cold, fast_hot | ngspice: "Too few parameters for subcircuit type inamp (instance: xxamp)" |
| `bias_loop` | schematic, tt | the same error |
| `bias` | extracted, tt, slow_cold, fast_hot | ngspice: "no such device or model name n.xdut.xcore.xamp.xtail_n.nsg13_lv_nmos" |
| `bias` | schematic, tt | runs: tail_margin_mv = 71.1, tail_n_v = 0.191 V, tail_p_v = 0.998 V |

## Cause
- The instance of `inamp` in `bench/bias_loop.sp` ends at the twelve clock ports. It lacks the
  four well ports `sn_l sn_r sp_l sp_r` that the subcircuit gained when the switched wells were
  brought out to the top level, so the bench fails on the schematic as well.
- `bench/bias.sp` reads the tail margins from the operating point of the devices `xtail_n` and
  `xtail_p`. The extracted netlist is flat and names its devices by number (`X0`, `X1`, ...),
  so those devices do not exist there. Its net names are the schematic's.

## Fix
The benches were not changed with the layout. Each needs:
- `bias_loop`: the four well ports on its `inamp` instance, tied as the top level ties them.
- `bias`: a tail margin that does not name a device, for example one read from the tail node
  voltages `tn` and `tp`, or a row that is kept on the schematic.

Until then the phase margins of the gate-level servos have been measured on the schematic only.
The extracted stage adds 311 fF of wiring on `rep_bp` and 216 fF on `rep_bn`, both inside those
loops ("Layout of the input stage", section Results). On the schematic the PMOS-gate loop had
61.5 deg at fast_hot against the 55 deg limit ("Stability and accuracy of the gate-level
servos", section Fix).
