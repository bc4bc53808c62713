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

Every figure below comes from the whole sign-off of `.ci/run` on a clean clone of commit a72b4cf (2026-12-24, 8 cores, both configurations side by side; CI wall time 2156 s, verdicts SIGNOFF OPEN for `preamp`, all open items in `signoff/pending`, and SIGNOFF PASS for `inamp`). The run of commit a2b9288, with the same design and settings, gave the same preamplifier figures in 2303 s. Every preamplifier bench that holds the input stage simulates it extracted from its layout (Magic, capacitance only), with the CMFB amplifier, coupling capacitors, pseudo-resistors and C_F array from their schematics and the phase generator as its netlist of kit cells; signoff calls such rows "met on the schematic" because of those blocks. The rows marked "schematic" in the Core column run a block alone with no input stage. Mismatch rows give the range over signoff's 20 fixed-seed samples (2 for `startup_mismatch`).

| Row | Limit | Core | tt | slow_cold | fast_hot |
|---|---|---|---|---|---|
| Supply current at 1.2 V, 27 C, clock running | at most 20 uA | extracted | 14.15 uA | 14.16 uA | 14.36 uA |
| Gain at 1 kHz, high range, after trim, both paths | 9.1 to 10.1 dB | extracted | 9.581 to 9.584 dB | 9.638 to 9.641 dB | 9.544 to 9.547 dB |
| Gain at 1 kHz, low range, same code | -0.5 to 0.5 dB | extracted | 0.141 to 0.143 dB | 0.187 to 0.189 dB | 0.173 to 0.175 dB |
| Input-referred noise, A-weighted, high range | at most 20 uVrms | extracted | 13.11 uVrms | 11.60 uVrms | 15.39 uVrms |
| THD at 250 mVrms, 1 kHz, high range | at most 1 % | extracted | 0.43 % | 0.75 % | 0.37 % |
| High-pass corner, high range, worst of -40, 27, 85 C | at most 10 Hz | extracted | 1.55 Hz | 0.59 Hz | 3.93 Hz |
| High-pass corner, low range, worst of -40, 27, 85 C | at most 10 Hz | extracted | 0.54 Hz | 0.20 Hz | 1.44 Hz |
| Supply rejection at 1 kHz, 20 samples | at least 50 dB | extracted | 53.5 to 64.0 dB | 50.7 to 69.7 dB | 52.9 to 66.7 dB |
| CMFB loop phase margin, both ranges | at least 55 deg | extracted | 83.5 deg | 77.6 deg | 85.4 deg |
| Differential loop phase margin, both ranges | at least 55 deg | extracted | 89.3 deg | 88.7 deg | 89.8 deg |
| Whole circuit, worst 1 kHz gain error of both ranges, clock running | at most 0.5 dB | extracted | 0.141 dB | 0.187 dB | 0.172 dB |
| Start-up to a settled output | at most 1000 us | extracted | 129.6 us | 89.0 us | 131.8 us |
| Start-up over 2 mismatch samples (project row) | at most 1000 us | extracted | 136.5 to 146.1 us | | |
| Settle release from a reset at 20 us (project row) | 140 to 160 us | extracted | 146.4 us | 146.4 us | 146.4 us |
| 20 kHz tone gain after the release, code 4 (project row) | 8.1 to 11.1 dB | extracted | 9.28 dB | 8.69 dB | 9.83 dB |
| Output offset, 20 samples (project row) | at most 30 mV | extracted | 0.08 to 5.30 mV | 0.12 to 5.84 mV | 0.53 to 5.30 mV |
| Tail margin above saturation, 20 samples (project row) | at least 50 mV | extracted | 70.3 to 79.5 mV | 52.8 to 64.2 mV | 83.6 to 90.5 mV |
| Gate-level servo phase margin, both servos (project row) | at least 55 deg | extracted | 73.0 deg | 77.3 deg | 60.5 deg |
| Gate bias settling from the ramps (project row) | at most 250 us | extracted | 220.4 us | 199.1 us | 236.1 us |
| Loop phase margin with settle held (project row) | at least 55 deg | extracted | 79.6 deg | 81.3 deg | 76.5 deg |
| CMFB sensed error at +/-0.25 V per side (project row) | at most 10 mV | schematic | 6.27 mV | 6.80 mV | 6.01 mV |
| Gate node offset from leakage, -40 and 85 C (project row) | at most 20 mV | schematic | 3.65 mV | 4.53 mV | 4.12 mV |
| Input node shift of R_F alone at full scale, 85 C (project row) | at most 10 mV | schematic | 3.28 mV | 4.78 mV | 2.69 mV |
| Parked gate-to-bulk margin into accumulation (project row, open) | at least 0 mV | extracted | -686 mV | -903 mV | -463 mV |

The drawn input stage's own configuration gives `gain_extracted`, the worst gain error of both ranges and both paths after the trim search, of 0.143, 0.189 and 0.175 dB at tt, slow_cold and fast_hot in the same CI run (limit 0.5 dB), with no DRC violation in the kit's KLayout deck and an LVS match. Its area is 109,180 um2 (`doc/inamp.png`). Both planted faults were caught: the C_F sub-array bypass by `gain_high`, the input wells tied to a drain by LVS.

The noise figure is an estimate from `.noise` with path L held on. PSP does not model the flicker-noise reset that the switching relies on, so the figure takes no credit for it. The two stretch rows are not met: `noise_typical` reads 13.11 uVrms at tt against 12, and the output ripple at tt reads 0.42 to 8.99 mV peak over 20 samples against 2 mV. The rows of the real-number model and the logic, and the accumulation row, stand in `signoff/pending`, as do three findings of the crossings (`doc/crossings.md`, made by `make crossings` outside CI): THD above 1 % at 1.08 V and 85 C, the outputs near vdd in one mismatch sample at the cold crossings, and no operating point at sf with 1.32 V and 85 C (`doc/notes/crossing-misses.md`).

The `system` logs of this run give 455 and 507 s of analysis for the 0.3 ms of the high and low range at tt, and 602 and 600 s at slow_cold, on a machine running up to ten simulations at once: 25 to 34 CPU minutes per simulated millisecond of the whole circuit with the clock running. signoff starts the benches in the order of the locked rows, so `system` starts 9 to 13 minutes into the run and sets its end; the CI run misses its 30-minute aim and stays within 45 minutes.

## Use

```
make          # builds every view and prints the typical-corner results
make check    # what CI runs: signoff run, the open items and the project's tests
make crossings  # short benches at ten more corners, into doc/crossings.md (outside CI)
make logic    # the phase generator's testbench around the model, in Icarus
make flow     # the phase generator through OpenROAD-flow-scripts to a routed layout
make model-thd  # THD against level of the real-number model at three corners (outside CI)
make model-switching  # range switching of the model with a tone running (outside CI)
```

`make` synthesises the phase generator with Yosys into `build/phasegen/`, draws the input stage with Magic into `build/inamp/`, then runs each bench once at the typical corner through `signoff sim`. `make check` runs `signoff run signoff/preamp.toml` over all corners and mismatch samples and, beside it, `signoff run signoff/inamp.toml` on the drawn input stage, prints `signoff/pending`, and runs the tests under `tests/` with pytest. `make crossings` runs the short benches at ten corners beyond the three of the sign-off and writes `doc/crossings.md`; it is not part of CI. The two model targets first run the `model` bench at tt, slow_cold and fast_hot (`MODEL_CORNERS`), then sweep the real-number model on each corner's parameters (`doc/model.md`).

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
| `doc/` | the design review and the design notes |
| `tests/` | the project's own tests, with their inputs in `tests/cases/` and planted faults in `tests/faults/` |
