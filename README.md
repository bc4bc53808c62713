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

Typical corner (tt, 1.2 V, 27 C), schematic with estimated wire loads, from `signoff sim signoff/preamp.toml BENCH --corner tt` on the committed tree. The whole sign-off over the three corners and the mismatch samples is `make check`; its open items are in `signoff/pending`.

| Row | Limit | tt | Bench |
|---|---|---|---|
| Supply current, clock running | at most 20 uA | 8.94 uA | `supply` |
| Gain at 1 kHz, high range, after trim | 9.1 to 10.1 dB | 9.57 dB (code 3) | `gain` |
| Gain at 1 kHz, low range, same code | -0.5 to 0.5 dB | 0.13 dB | `gain` |
| Input-referred noise, A-weighted | at most 20 uVrms (stretch 12) | 16.3 uVrms | `noise` |
| THD at 250 mVrms, 1 kHz, high range | at most 1 % | 0.13 % at 249.7 mVrms | `thd` |
| High-pass corner, high / low range, -40 to 85 C | at most 10 Hz | 0.41 / 0.15 Hz at 85 C | `highpass` |
| Supply rejection at 1 kHz, 20 mismatch samples | at least 50 dB | 54.1 dB worst | `psrr` |
| Output offset, 20 mismatch samples | at most 30 mV | 19.0 mV worst | `psrr` |
| CMFB loop phase margin, both ranges | at least 55 deg | 98.8 deg | `cmfb_loop` |
| Differential loop phase margin, both ranges | at least 55 deg | 88.7 deg | `diff_loop` |
| CMFB sensed error at +/-0.25 V per side | at most 10 mV | 6.3 mV | `cmfb_sweep` |
| Parked gate-to-bulk margin into accumulation | at least 0 mV | -593 mV | `supply` |

The noise figure is an estimate from `.noise` with path L held on. PSP does not model the flicker-noise reset that the switching relies on, so the figure takes no credit for it.

A whole-circuit transient with the clock running costs about 0.9 to 1.5 s of CPU per simulated microsecond on this machine (the `system` bench at tt: 0.35 ms of the high range in about 5 minutes), so the clocked benches are shorter than first planned (`doc/notes/clocked-transient.md`).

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
| `bench/` | ngspice decks, one a figure group, and the measurement script |
| `signoff/` | the configuration, the locked limits and the open items |
| `doc/` | the design review and the design notes |
| `tests/` | the project's own tests, with their inputs in `tests/cases/` and planted faults in `tests/faults/` |
