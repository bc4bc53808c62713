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

RESULTS_TABLE

## Use

```
make          # builds every view and prints the typical-corner results
make check    # what CI runs: signoff run, the open items and the project's tests
```

`make` synthesises the phase generator with Yosys into `build/phasegen/`, then runs each bench once at the typical corner through `signoff sim`. `make check` runs `signoff run signoff/preamp.toml` over all corners and mismatch samples, prints `signoff/pending`, and runs the tests under `tests/` with pytest.

The project needs the sign-off command `signoff` on the PATH, with ngspice 45, Yosys, Icarus Verilog and the IHP SG13G2 kit under `$PDK_ROOT`. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item stands in `signoff/pending`.

## Layout

| Folder | Contents |
|---|---|
| `spice/` | one hand-written subcircuit a block, and the top level `preamp.sp` |
| `rtl/` | the phase generator and its synthesis to a netlist of kit cells |
| `bench/` | ngspice decks, one a figure group, and the measurement script |
| `signoff/` | the configuration, the locked limits and the open items |
| `doc/` | the design review and the design notes |
| `tests/` | the project's own tests, with their inputs in `tests/cases/` and planted faults in `tests/faults/` |
