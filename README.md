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

Schematic with estimated wire loads, from `signoff sim signoff/preamp.toml BENCH --corner CORNER` runs on this tree (2026-12-23). Mismatch rows take the 20 fixed-seed samples of `signoff`. Items that are not met, or that give no value at a corner, stand in `signoff/pending` with their reason.

| Row | Limit | tt | slow_cold | fast_hot |
|---|---|---|---|---|
| Supply current at 1.2 V, 27 C, clock running | at most 20 uA | 8.93 uA | 7.85 uA | no operating point |
| Gain at 1 kHz, high range, after trim | 9.1 to 10.1 dB | 9.57 dB (code 3) | 9.63 dB | no operating point |
| Gain at 1 kHz, low range, same code | -0.5 to 0.5 dB | 0.13 dB | 0.18 dB | no operating point |
| Input-referred noise, A-weighted, high range | at most 20 uVrms | 16.1 uVrms | 10.7 uVrms | no operating point |
| THD at 250 mVrms, 1 kHz, high range | at most 1 % | 0.10 % | 0.97 % | no operating point |
| High-pass corner, high / low range, worst of -40, 27, 85 C | at most 10 Hz | 0.41 / 0.15 Hz | 0.18 / 0.065 Hz | no operating point at 27 and 85 C |
| Supply rejection at 1 kHz, worst sample | at least 50 dB | 53.8 dB | 42.4 dB | no operating point |
| Output offset, worst sample | at most 30 mV | 25.2 mV | 24.7 mV | no operating point |
| CMFB loop phase margin, both ranges | at least 55 deg | 103.6 deg | loop gain below 1 | no operating point |
| Differential loop phase margin, both ranges | at least 55 deg | 88.6 deg | 88.8 deg | no operating point |
| Whole circuit, worst 1 kHz gain error of both ranges | at most 0.5 dB | 0.13 dB (9.57 and 0.13 dB, clock running) | 0.18 dB (9.63 and 0.18 dB) | no operating point |
| Start-up to a settled output | at most 1000 us | 101.6 us | stops at the first clock edge | 100.0 us |
| CMFB sensed error at +/-0.25 V per side | at most 10 mV | 6.3 mV | 6.5 mV | 5.3 mV |
| Gate node offset from leakage, 85 C | at most 20 mV | 2.6 mV | 4.5 mV | 1.4 mV |
| Parked gate-to-bulk margin into accumulation | at least 0 mV | -593 mV | -595 mV | -601 mV |

The noise figure is an estimate from `.noise` with path L held on. PSP does not model the flicker-noise reset that the switching relies on, so the figure takes no credit for it. The stretch row of 12 uVrms at tt is not met (16.1 uVrms). The other stretch row, output ripple over 20 mismatch samples, is run by `make check` and CI; no figure of it is recorded here.

A whole-circuit transient with the clock running costs 10 to 20 s of CPU at each clock edge, about 77 CPU minutes per simulated millisecond (the `system` log at tt: 1152 s of analysis for the 0.25 ms of the low range), so the clocked benches are shorter than first planned (`doc/notes/clocked-transient.md`). The corner results show where the first cut stands: the gate bias of the input devices does not track process and temperature yet (`doc/notes/gate-bias-tracking.md`), and the held-clock benches find no operating point at fast_hot (`doc/notes/fast-hot-operating-point.md`).

## Use

```
make          # builds every view and prints the typical-corner results
make check    # what CI runs: signoff run, the open items and the project's tests
```

`make` synthesises the phase generator with Yosys into `build/phasegen/`, then runs each bench once at the typical corner through `signoff sim`. `make check` runs `signoff run signoff/preamp.toml` over all corners and mismatch samples, prints `signoff/pending`, and runs the tests under `tests/` with pytest.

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
