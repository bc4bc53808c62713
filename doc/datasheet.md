# helm-preamp datasheet

helm-preamp is a switched-bias preamplifier for a MEMS microphone on IHP SG13G2, for an always-listening voice chip. It reads a 2 pF capacitive microphone biased at 3.3 V and drives a differential ADC input from a 1.08 to 1.32 V supply, with a gain of 9.6 dB (high range) or 0 dB (low range). Two input paths take turns every half period of a 140 kHz clock, so each input pair spends half its time parked with its sources and drains at the opposite rail.

## Block diagram

```
 vmic ─R_B─┬─ micp ─C_C─ inp ─┬─C_G─ gate nodes ─┐                 ┌─ outn ─┐
           │                  ├─shift─R_G─┘      │ inamp: L and R  │        ├─ 2 pF each
 vmic ─R_B─┴─ micn ─C_C─ inn ─┼─ (same) ─────────┤ pairs, shared   ├─ outp ─┘
                              └─ R_F ∥ C_F array to the opposite output
   ibias ─── bias chain ─── tails, cascodes ◄── cmfb (DDA, vcm)
   clk, rst_n, range ── phasegen ── gate, drain, park (L, R), settle, range_hi
```

The microphone signal reaches the virtual ground of an inverter-based cascode stage (`inamp`) through the coupling capacitor C_C, which lets the microphone sit at its high bias while the amplifier runs from the low supply. C_F, a switched MIM array with a 3-bit trim, sets the gain against the 1.5 pF series value of the microphone and C_C, and the pseudo-resistor R_F closes the DC loop. A differential difference amplifier (`cmfb`) holds the output common mode at `vcm`. The phase generator (`phasegen`) is the only logic.

## Pins

| Pin | Kind | Function |
|---|---|---|
| `vdd` | supply | 1.08 to 1.32 V, shared by the analog core and the phase generator |
| `vss` | ground | |
| `vmic` | supply | 3.3 V microphone bias, feeds R_B and the settle level shifter |
| `micp` | analog input, 3.3 V | microphone plate |
| `micn` | analog input, 3.3 V | plate of the matched 2 pF dummy |
| `outp`, `outn` | analog output | differential output, v(outp) - v(outn) = (C_s / C_F) v_mic, into 2 pF each |
| `ibias` | analog input | 1 uA reference, sunk from the pin by the bench, sets every bias |
| `clk` | digital input | 140 kHz path clock, path R is active while it is high |
| `rst_n` | digital input | reset, active low, holds path L on and asserts settle. Hold low until `vdd` and `vmic` are up. |
| `range` | digital input | 1 selects the high range (9.6 dB), 0 the low range (0 dB) |
| `trim2`, `trim1`, `trim0` | digital input | gain trim, code 4 nominal |

C_s is the series value of the microphone and C_C (1.5 pF). Every digital input is at `vdd` level.

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply `vdd` | 1.08 | 1.2 | 1.32 | V |
| Temperature | -40 | 27 | 85 | C |
| Microphone bias `vmic` | | 3.3 | | V |
| Clock `clk` | | 140 | | kHz |
| Bias current `ibias` | | 1 | | uA |
| Microphone capacitance, and its dummy | | 2 | | pF |
| ADC load on each output | | 2 | | pF |

The testbenches drive every digital input through 1 kOhm with 5 ns edges. The sign-off corners are:

| Corner | Process | Supply (V) | Temperature (C) | Resistors and capacitors |
|---|---|---|---|---|
| tt | tt | 1.2 | 27 | typical |
| slow_cold | ss | 1.08 | -40 | wcs |
| fast_hot | ff | 1.32 | 85 | bcs |
| slow_hot | ss | 1.08 | 85 | wcs |
| fast_cold | ff | 1.32 | -40 | bcs |

## Operation

- Path R is active while `clk` is high and path L while it is low. At each edge the incoming path connects before the outgoing path disconnects and parks.
- In the high range C_F is 0.5 pF (9.6 dB). In the low range it is switched up to 1.5 pF (0 dB) for a higher acoustic overload point.
- `range` is synchronised by two flip-flops, and the C_F array follows the synchronised copy `range_hi`.
- Settle is asserted while `rst_n` is low and for 16 clock periods after its release has passed the reset synchroniser. A change of `range` does not assert it. Its switches short R_B, R_F and R_G.
- The trim code scales C_F in both ranges alike. Production sets it once, and the benches that judge gain search it before they measure.

## Characteristics

Each row of the sign-off stands below with its limit and its least, typical and greatest value over the corners. Typ is the tt corner at 27 C and 1.2 V. Where the tt corner holds several values there (both ranges or paths, the mismatch samples), or the row runs only at other temperatures, Typ gives their range. Values counts every corner, temperature and mismatch sample of the row.

The Netlist column says what each figure was simulated on:

- extracted core: the bench holds the input stage as extracted from its layout (Magic, capacitance only). The other blocks that it holds come from their schematics (the CMFB amplifier, coupling capacitors, pseudo-resistors and C_F array) and the phase generator is its netlist of kit cells, which is why signoff calls most of these rows "met on the schematic".
- schematic: the bench runs one block alone, with no input stage (`cmfb_sweep` the CMFB amplifier, `leakage` and `rf_swing` the pseudo-resistors).
- model: the real-number model. Its agreement row compares the model with the whole circuit, which holds the extracted core.
- RTL in Icarus and routed layout (OpenROAD): the phase generator's own bench and flow.

PSP does not model the flicker-noise reset on which the switching relies, so the noise figure is an estimate from `.noise` with one path held on and takes no credit for it.

<!-- BEGIN results: written by `make datasheet` (doc/datasheet.py), do not edit -->
The figures below come from the clean-clone CI run of commit 0d3472c on 2026-12-25 (`signoff run signoff/preamp.toml`), read from its `spec/values.csv` by `make datasheet`.
signoff's verdict on that run was SIGNOFF OPEN. It reported these rows as not passed: `thd`, `accumulation`, `range_change_offset`, `thd_range`, `bias_startup`.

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
| `output_offset`: Differential output offset at the operating point over the mismatch samples, so the split gate bias closes the differential DC loop | at most 30 | 0.1224 | 0.4115 to 5.777 | 7.064 | mV | 100 | extracted core |
| `cmfb_balance`: Share of the CMFB amplifier's tail current that reaches its output mirror at the held-clock operating point of the psrr deck, over the mismatch samples | 0.25 to 0.75 | 0.4228 | 0.4549 to 0.517 | 0.5828 |  | 100 | extracted core |
| `gate_offset`: Worst offset of a gate node from the shifter output that biases it, from leakage into the teraohm nodes, at both ends of the temperature range | at most 20 | 1.356 | 2.578 to 3.653 | 4.526 | mV | 10 | schematic |
| `accumulation`: Parked input devices driven beyond flat band, with the clock running: the worst margin of the gate-to-bulk voltage into accumulation | at least 0 | -911.1 | -695.8 | -473.1 | mV | 5 | extracted core |
| `cmfb_linearity`: Common-mode error that the CMFB amplifier senses with +/-0.25 V differential on each output | at most 10 | 5.184 | 6.144 | 6.701 | mV | 10 | schematic |
| `rf_shift`: Worst shift of an input node's DC level from its output's, R_F alone under a full-scale 1 kHz swing at 85 C | at most 10 | 2.43 | 2.43 | 5.043 | mV | 5 | schematic |
| `settle_loop_phase_margin`: Phase margin of the differential feedback loop with settle held, R_F and R_G shorted by their settle switches, both ranges (transistors) | at least 55 | 75.2 | 78.7 to 93.44 | 93.63 | deg | 10 | extracted core |
| `startup_mismatch`: Start-up as the startup row, over fixed-seed mismatch samples, so that the differential output has to settle too, at tt and at fast_cold, where a held-clock mismatch sample once found the common-mode loop at the end of its range | at most 1000 | 86.62 | 86.62 to 101.6 | 101.6 | us | 4 | extracted core |
| `settle_release`: Fall of the vmic-level settle node after the 16-period settle window, from a reset released at 20 us (146 us by the count) | 140 to 160 | 146.4 | 146.4 | 146.4 | us | 5 | extracted core |
| `startup_tone`: Gain of a 10 mV, 20 kHz tone applied after the settle release, at trim code 4 with no search: 9.6 dB within 1.5 dB, which holds the +/-0.7 dB of the capacitor corners and the loop's error at 20 kHz (0.3 dB at tt), while a held settle switch gives -20 dB or less | 8.1 to 11.1 | 8.508 | 9.279 | 9.961 | dB | 5 | extracted core |
| `range_change_offset`: Differential output offset 5 ms after a range change made at the peak of a 1 kHz tone at the high range's 250 mVrms output level, fitted over one period, worst of high to low and low to high (transistors, clock held) | at most 10 | 0.08629 | 1.174 | 18.23 | mV | 5 | extracted core |
| `thd_range`: THD as the thd row at every crossing of 1.08, 1.2 and 1.32 V with -40, 27 and 85 C, with the process and passives of tt, slow_cold and fast_hot (transistor transient) | at most 1 | 0.03418 | 0.1864 | 1.684 | % | 27 | extracted core |
| `tail_margin`: Worst drain-source voltage of the input stage's tail fingers above PSP's saturation voltage, each finger read in the netlist that the psrr deck runs, at its held-clock operating point, over the mismatch samples | at least 50 | 55.9 | 60.82 to 79.26 | 84.01 | mV | 100 | extracted core |
| `bias_loop_phase_margin`: Phase margin of both gate-level servos of the input stage (transistors) | at least 55 | 60.88 | 73.24 to 81.83 | 83.55 | deg | 10 | extracted core |
| `bias_startup`: Gate bias from the supply and microphone bias ramps, clock held: both tail nodes within 5 mV of their level at 300 us and within 10 mV of the targets that their servos hold, which they must reach by the end of the record | at most 250 | 173.2 | 215.1 | 285.2 | us | 5 | extracted core |
| `model_gain_high`: Gain at 1 kHz of the real-number model, high range, at the trim code that the model picks from its own gains (model parameters from the block runs) | 9.1 to 10.1 | 9.592 | 9.639 | 9.73 | dB | 5 | model |
| `model_gain_low`: Gain at 1 kHz of the real-number model, low range, at the same trim code (model parameters from the block runs) | -0.5 to 0.5 | 0.1606 | 0.1606 | 0.2257 | dB | 5 | model |

The input stage has a sign-off configuration of its own (`signoff run signoff/inamp.toml`), run beside the one above in the same CI run, which simulates its extracted layout inside the whole circuit. Its verdict was SIGNOFF PASS.

| Row | Limit | Min | Typ | Max | Unit | Values | Netlist |
|---|---|---|---|---|---|---|---|
| `gain_extracted`: Gain at 1 kHz within 0.5 dB of 9.6 dB and of 0 dB in the two ranges, the worst of both ranges and both paths after the trim search, with the input stage extracted from its layout | at most 0.5 | 0.1448 | 0.1448 | 0.207 | dB | 5 | extracted core |
<!-- END results -->

## Curves

<!-- BEGIN curves: written by `make datasheet` (doc/datasheet.py), do not edit -->
Every curve comes from the clean-clone CI run of commit 0d3472c on 2026-12-25 (`signoff run signoff/preamp.toml`), except the THD sweep of the real-number model.

### Gain against frequency

![Gain of both ranges against frequency at 27 C](datasheet_gain.png)

Gain of both ranges at tt, slow_cold and fast_hot, 27 C, trim code 4 with no trim search and path L held on (`highpass` bench, extracted core). The dashed line marks the 10 Hz limit of the high-pass corner. The highest corner of the run, 3.744 Hz in the high range, lies at fast_hot and 85 C.

### Input-referred noise

![Input-referred noise density, plain and A-weighted](datasheet_noise.png)

Noise density of the high range referred to the microphone source, from `.noise` with path L held on (`noise` bench, extracted core), plain and with the A-weighting of the noise measurement. The legend gives the A-weighted noise from 20 Hz to 20 kHz, the `noise` row.

### Distortion against output level

![THD of the real-number model against output level](datasheet_thd.png)

THD against differential output level from the real-number model at tt, slow_cold and fast_hot, in both ranges (the low range dashed). `make model-thd` wrote `build/model/thd_sweep.csv` on 2026-12-25 in the checkout of commit 0d3472c. The dashed lines mark the THD limit, which applies at 250 mVrms and 1 kHz in the high range.

### Supply rejection and output offset over mismatch

![Supply rejection against output offset of each mismatch sample](datasheet_mismatch.png)

Supply rejection at 1 kHz against the output offset at the operating point, for each of the 20 fixed-seed mismatch samples at every corner (`psrr` bench, extracted core). The dashed line is the supply rejection limit. The output offset limit is at most 30 mV.
<!-- END curves -->

The model's compression is a polynomial fitted to one transistor transient at 1.4 times the peak of 250 mVrms (`doc/model.md`). On commit 0d3472c its sweep reads 0.16, 0.10 and 0.38 % at 250 mVrms at tt, slow_cold and fast_hot, against 0.19, 0.10 and 0.70 % from the transistor `thd` bench in the CI run above. At fast_hot no static curve fits the transistor transfer well. The dips near 200 mVrms at tt and slow_cold come from that polynomial and have not been checked against the transistors. The sweep runs at those three corners only, so it does not show the crossings at 1.08 V and 85 C where the transistor rows miss.

## Layout

<img src="inamp.png" width="600" alt="Layout of the input stage">

The input stage as drawn in Magic from the kit's device generators, with the two paths common-centroid, pictured by `make picture`. It has a sign-off configuration of its own (kind analog), which requires no DRC violation, an LVS match and the gain of the extracted stage within its limits.
