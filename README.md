# helm-preamp

A switched-bias preamplifier for a MEMS microphone on IHP SG13G2, for an always-listening voice chip. It reads a 2 pF capacitive microphone biased at 3.3 V and drives a differential ADC input from a 1.08 to 1.32 V supply. Two input paths take turns every half period of a 140 kHz clock, so each input pair spends half its time parked with its sources and drains at the opposite rail. A coupling capacitor lets the microphone sit at its high bias while the amplifier runs from the low supply. The gain is 9.6 dB (high range) or 0 dB (low range), set by a switched MIM feedback array with a 3-bit trim.

```
 vmic ─R_B─┬─ micp ─C_C─ inp ─┬─C_G─ gate nodes ─┐                 ┌─ outn ─┐
           │                  ├─shift─R_G─┘      │ inamp: L and R  │        ├─ 2 pF each
 vmic ─R_B─┴─ micn ─C_C─ inn ─┼─ (same) ─────────┤ pairs, shared   ├─ outp ─┘
                              └─ R_F ∥ C_F array to the opposite output
   ibias ─── bias chain ─── tails, cascodes ◄── cmfb (DDA, vcm)
   clk, rst_n, range ── phasegen ── gate, drain, park (L, R), settle, range_hi
```

## Results

<!-- BEGIN results: written by `make datasheet` (doc/datasheet.py), do not edit -->
The figures below come from the clean-clone CI run of commit 0d3472c on 2026-12-25 (`signoff run signoff/preamp.toml`), whose verdict was SIGNOFF OPEN, and are written by `make datasheet` with the datasheet's own table, which also holds the project's own rows and the drawn input stage's configuration.

| Row | Limit | Min | Typ | Max | Unit | Values | Netlist |
|---|---|---|---|---|---|---|---|
| `supply_current`: Supply current with the clock running, at 1.2 V and 27 C (transistors) | at most 20 | 14.32 | 14.32 | 14.46 | uA | 5 | extracted core |
| `gain_high`: Gain at 1 kHz, high range (extracted core) | 9.1 to 10.1 | 9.543 | 9.585 to 9.588 | 9.67 | dB | 10 | extracted core |
| `gain_low`: Gain at 1 kHz, low range (extracted core) | -0.5 to 0.5 | 0.1423 | 0.1423 to 0.1448 | 0.207 | dB | 10 | extracted core |
| `noise`: Input-referred noise, A-weighted, 20 Hz to 20 kHz, high range (estimate from .noise with one path held on) | at most 20 | 10.97 | 13.12 | 15.41 | uVrms | 5 | extracted core |
| `thd`: THD at 250 mVrms differential output and 1 kHz, high range (transistor transient) | at most 1 | 0.03705 | 0.1864 | 1.684 | % | 5 | extracted core |
| `highpass_high`: High-pass corner, high range, at both ends of the temperature range (transistors) | at most 10 | 0.0008646 | 0.03047 | 3.744 | Hz | 15 | extracted core |
| `highpass_low`: High-pass corner, low range, at both ends of the temperature range (transistors) | at most 10 | 0.0002934 | 0.01034 | 1.269 | Hz | 15 | extracted core |
| `psrr`: Supply rejection at 1 kHz, referred to the microphone input, over mismatch (transistors) | at least 50 | 51.55 | 53 to 62.53 | 66.35 | dB | 100 | extracted core |
| `cmfb_phase_margin`: Phase margin of the common-mode feedback loop, both ranges (transistors) | at least 55 | 81.5 | 88.91 to 89.6 | 95.18 | deg | 10 | extracted core |
| `ripple`: Differential output ripple at the clock frequency from swapping paths, peak, over mismatch, before any trim | at most 2 (stretch) | 0.1566 | 0.1566 to 13.03 | 13.03 | mV | 20 | extracted core |
| `noise_typical`: Input-referred noise as above, at the typical corner | at most 12 (stretch) | 13.12 | 13.12 | 13.12 | uVrms | 1 | extracted core |
| `function_typical`: Whole circuit with the clock running, both ranges: worst error of the 1 kHz gain | at most 0.5 | 0.1455 | 0.1455 | 0.1455 | dB | 1 | extracted core |
| `function`: Whole circuit with the clock running, both ranges: worst error of the 1 kHz gain | at most 0.5 | 0.1455 | 0.1455 | 0.2062 | dB | 5 | extracted core |
| `loop_phase_margin`: Phase margin of the differential capacitive feedback loop, both ranges (transistors) | at least 55 | 88.68 | 89.32 to 90.47 | 90.99 | deg | 10 | extracted core |
| `startup`: From the supply and microphone bias ramps to the output held within 10 mV differential and 20 mV common mode | at most 1000 | 43.24 | 72.31 | 87.81 | us | 5 | extracted core |
| `model_gain`: Real-number model against the transistors, gain at 1 kHz, both ranges | at most 0.3 | 0.04824 | 0.05345 | 0.08342 | dB | 5 | model and extracted core |
| `logic_bench`: Failed checks of the phase generator's bench, reset test included | at most 0 | 0 | 0 | 0 |  | 1 | RTL in Icarus |
| `logic_route`: Routing and design-rule violations of the phase generator | at most 0 | 0 | 0 | 0 |  | 1 | routed layout (OpenROAD) |
| `logic_slack`: Worst setup and hold slack of the phase generator | at least 0 | 0.1239 | 0.1239 | 0.1239 | ns | 1 | routed layout (OpenROAD) |
<!-- END results -->

"Extracted core" marks a bench that holds the whole preamplifier with the input stage extracted from its layout (Magic, capacitance only), the CMFB amplifier, coupling capacitors, pseudo-resistors and C_F array from their schematics and the phase generator as its netlist of kit cells; signoff calls such rows "met on the schematic" because of those blocks. The real-number model's agreement row compares the model, whose parameters come from block runs at the same corner, with the whole circuit's AC gain. `logic_bench` runs the RTL inside the model in Icarus, and `logic_route` and `logic_slack` judge the phase generator routed by OpenROAD-flow-scripts. [The datasheet](doc/datasheet.md) holds every row of the same run, the project's own rows and the drawn input stage's configuration among them, with its curves.

The noise figure is an estimate from `.noise` with path L held on. PSP does not model the flicker-noise reset that the switching relies on, so the figure takes no credit for it.

The run above ended in SIGNOFF OPEN. Every row gave a value at all five corners, and each row that it missed stands in `signoff/pending`.

THD fails at 1.08 V with 85 C on every process: `thd` at slow_hot and `thd_range` at its three crossings of that supply and temperature read 1.41 % (tt), 1.68 % (ss) and 1.45 % (ff) against 1 % in the run above, and every other crossing of 1.08, 1.2 and 1.32 V with -40, 27 and 85 C reads at most 0.77 %. There the single stage's stacks leave the outputs less room than the swing needs, and a second stage would need a gate bias and common-mode loop of another architecture (`doc/notes/stack-headroom-slow-hot.md`).

The open items stand in `signoff/pending`: those THD crossings, `range_change_offset` at fast_hot (18.2 mV, the other corners 0.09 to 1.3 mV, R_F rectifying a loud tone at 85 C, `doc/notes/range-switch-offset.md`), `bias_startup` at slow_hot (the NMOS tail reaches the 10 mV band of its target only at 285 us, against 250), the `accumulation` row with three recorded attempts (`doc/notes/accumulation-attempts.md`), a settle release that waits for the bias and a start-up row with a slow `vmic` ramp, neither built yet, and a finding of the crossings (`doc/crossings.md`, made by `make crossings` outside CI on commit 3765738): supply rejection of 40.4 to 43.5 dB at fs, 1.08 V and -40 C (`doc/notes/crossing-misses.md`). The two stretch rows, `ripple` and `noise_typical`, are printed and missed; `ripple` reads 13.03 mV at tt sample 3, worse than the 8.99 mV of commit a4f9180, and the cause is not yet known.

The real-number model (`doc/model.md`) takes C_F, C_C, R_F, R_B, the loop gain, the noise density, the path offsets and a compression curve from block and held-clock runs at each corner. Its THD sweep (`make model-thd`, made on commit 0d3472c outside CI) puts the 1 % THD point of both ranges at 307 to 328 mVrms of output at tt, slow_cold and fast_hot, and its range-switching runs at tt (`doc/model.md`) leave an offset of at most 0.4 mV after a change at any phase of a loud tone, since the unused C_F plates rest at the input nodes' level and a change no longer restarts the settle window. The transistor row `range_change_offset` judges the same at every corner. The phase generator routes through the kit's stock OpenROAD flow, and its delay line's taps time at 0.48 ns at the fast Liberty corner and 1.29 ns at the slow one (`flow` bench, figures without rows).

The clean-clone CI run of 0d3472c took 2873 s on 8 cores (the preamplifier's spec check 2495 s and its three planted faults 356 s, with the input stage's configuration beside it), within CI's 60-minute budget and over its 45-minute aim. A second clean-clone run, of 10f3dbf, which changes comments and notes alone, gave identical figures in 3434 s (spec check 2939 s, faults 465 s), so the run time varies by a fifth between runs and its margin under 60 minutes is small. A clocked whole-circuit millisecond cost 27 to 48 CPU minutes in that run (`startup`, 0.3 ms records, the mismatch samples at the low end, tt and slow_cold at the high end). The `thd` deck releases settle and records 1.05 ms, and its 32 runs for `thd` and `thd_range` took 21.5 CPU minutes in one `signoff sim thd` on 8 cores on commit 9c3f74f. The clocked benches `system` (0.3 ms per range at each corner) and `startup` (nine runs) still set CI's length.

## Use

```
make          # builds every view and prints the typical-corner results
make check    # what CI runs: signoff run, the open items and the project's tests
make crossings  # short benches at ten more corners, into doc/crossings.md (outside CI)
make logic    # the phase generator's testbench around the model, in Icarus
make flow     # the phase generator through OpenROAD-flow-scripts to a routed layout
make model-thd  # THD against level of the real-number model at three corners (outside CI)
make model-switching  # range switching of the model with a tone running (outside CI)
make datasheet RUN=build/signoff/preamp  # the datasheet's table and curves, and the table above, from a run
```

`make` synthesises the phase generator with Yosys into `build/phasegen/`, draws the input stage with Magic into `build/inamp/`, then runs each bench once at the typical corner through `signoff sim`. `make check` runs `signoff run signoff/preamp.toml` over all corners and mismatch samples and, beside it, `signoff run signoff/inamp.toml` on the drawn input stage, prints `signoff/pending`, and runs the tests under `tests/` with pytest. `make crossings` runs the short benches at ten corners beyond the five of the sign-off and writes `doc/crossings.md`; it is not part of CI. The two model targets first run the `model` bench at tt, slow_cold and fast_hot (`MODEL_CORNERS`), then sweep the real-number model on each corner's parameters (`doc/model.md`).

The project needs the sign-off command `signoff` on the PATH, with ngspice 45, Yosys, Icarus Verilog, OpenROAD-flow-scripts under `$FLOW_HOME` with OpenROAD and OpenSTA, Python 3 with NumPy and pytest, and the IHP SG13G2 kit under `$PDK_ROOT`. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item stands in `signoff/pending`.

## Layout

| Folder | Contents |
|---|---|
| `spice/` | one hand-written subcircuit a block, and the top level `preamp.sp` |
| `rtl/` | the phase generator and its synthesis to a netlist of kit cells |
| `flow/` | the phase generator's OpenROAD-flow-scripts configuration, constraints and timing scripts |
| `model/` | the real-number model, its characterisation from the block runs and its sweeps |
| `bench/` | ngspice decks, one a figure group, the measurement script, the clock-edge source and the phase generator's testbench |
| `signoff/` | the configuration, the locked limits and the open items |
| `doc/` | the datasheet, the design review, the model's results and the design notes |
| `tests/` | the project's own tests, with their inputs in `tests/cases/` and planted faults in `tests/faults/` |
