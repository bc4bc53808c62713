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

Schematic with estimated wire loads, from the whole `signoff run` of `.ci/run` on a clean clone of commit 2635507 (2026-12-23). The start-up row comes from the same run of commit 3235f1c, which changed the start-up bench's bias ramp (its operating-point limit `itl2=500` has since been set back). Mismatch rows take the 20 fixed-seed samples of `signoff`. Items that are not met, or that give no value at a corner, stand in `signoff/pending` with their reason.

| Row | Limit | tt | slow_cold | fast_hot |
|---|---|---|---|---|
| Supply current at 1.2 V, 27 C, clock running | at most 20 uA | 8.94 uA | 7.85 uA | 9.67 uA |
| Gain at 1 kHz, high range, after trim | 9.1 to 10.1 dB | 9.57 dB (code 3) | 9.63 dB | 9.58 dB |
| Gain at 1 kHz, low range, same code | -0.5 to 0.5 dB | 0.13 dB | 0.18 dB | 0.17 dB |
| Input-referred noise, A-weighted, high range | at most 20 uVrms | 16.1 uVrms | 10.7 uVrms | 49.5 uVrms |
| THD at 250 mVrms, 1 kHz, high range | at most 1 % | 0.10 % | 0.97 % | 1.17 % |
| High-pass corner, high / low range, worst of -40, 27, 85 C | at most 10 Hz | 0.41 / 0.15 Hz | 0.18 / 0.065 Hz | 0.97 / 0.34 Hz at 85 C, no operating point at 27 C |
| Supply rejection at 1 kHz, worst sample | at least 50 dB | 53.8 dB | 42.4 dB | 51.1 dB (19 samples) |
| Output offset, worst sample | at most 30 mV | 25.2 mV | 24.7 mV | 25.3 mV (19 samples) |
| CMFB loop phase margin, worse range | at least 55 deg | 103.6 deg | loop gain below 1 | 96.5 deg |
| Differential loop phase margin, worse range | at least 55 deg | 88.6 deg | 88.8 deg | 88.9 deg |
| Whole circuit, worst 1 kHz gain error of both ranges, clock running | at most 0.5 dB | 0.13 dB | 0.18 dB | 0.16 dB |
| Start-up to a settled output | at most 1000 us | 100.0 us | 489.9 us | 100.0 us |
| CMFB sensed error at +/-0.25 V per side | at most 10 mV | 6.3 mV | 6.5 mV | 5.3 mV |
| Gate node offset from leakage, 85 C | at most 20 mV | 2.6 mV | 4.5 mV | 1.4 mV |
| Parked gate-to-bulk margin into accumulation | at least 0 mV | -593 mV | -687 mV | -601 mV |

The noise figure is an estimate from `.noise` with path L held on. PSP does not model the flicker-noise reset that the switching relies on, so the figure takes no credit for it. The stretch row of 12 uVrms at tt is not met (16.1 uVrms). The other stretch row, output ripple at tt over 20 mismatch samples, is not met either (0.47 to 9.5 mV peak against 2 mV).

A whole-circuit transient with the clock running costs about 42 CPU minutes per simulated millisecond. The `system` log at tt in that run gives 648 and 598 s of analysis for the 0.25 ms of the high and low range, each with its own operating point, on a machine running eight simulations at once. Most of the time goes into the kit's cells at each clock edge (`doc/notes/clocked-transient.md`). Each whole CI run took 55 to 60 minutes on 8 cores, so it misses its 30-minute aim. The corner results show where the first cut stands: the gate bias of the input devices does not track process and temperature yet, which starves both tails at slow_cold (`doc/notes/gate-bias-tracking.md`), and the held-clock operating points at fast_hot need raised iteration limits (`doc/notes/fast-hot-operating-point.md`).

## Use

```
make          # builds every view and prints the typical-corner results
make check    # what CI runs: signoff run, the open items and the project's tests
make crossings  # short benches at ten more corners, into doc/crossings.md (outside CI)
```

`make` synthesises the phase generator with Yosys into `build/phasegen/`, draws the input stage with Magic into `build/inamp/`, then runs each bench once at the typical corner through `signoff sim`. `make check` runs `signoff run signoff/preamp.toml` over all corners and mismatch samples and, beside it, `signoff run signoff/inamp.toml` on the drawn input stage, prints `signoff/pending`, and runs the tests under `tests/` with pytest. `make crossings` runs the short benches at ten corners beyond the three of the sign-off and writes `doc/crossings.md`; it is not part of CI.

The project needs the sign-off command `signoff` on the PATH, with ngspice 45, Yosys, Icarus Verilog, Python 3 with NumPy and pytest, and the IHP SG13G2 kit under `$PDK_ROOT`. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item stands in `signoff/pending`.

## Layout

| Folder | Contents |
|---|---|
| `spice/` | one hand-written subcircuit a block, and the top level `preamp.sp` |
| `rtl/` | the phase generator and its synthesis to a netlist of kit cells |
| `bench/` | ngspice decks, one a figure group, the measurement script and the clock-edge source |
| `signoff/` | the configuration, the locked limits and the open items |
| `doc/` | the design review and the design notes |
| `tests/` | the project's own tests, with their inputs in `tests/cases/` and planted faults in `tests/faults/` |
