# Offset after a range change under a tone

## What failed
`make model-switching` toggles the range pin while a 1 kHz tone runs. After a switch to the high
range with 250 mVrms of output, the output kept an offset of up to 0.3 V, and the tone stayed
more than 0.1 dB below its settled level for the whole 20 ms record in 6 of 8 cases at tt and
slow_cold and 4 of 8 at fast_hot (model parameters from the `model` bench of commit 93416b7).

## Cause
A range change restarted the 16-period settle window, which shorts R_B, R_F and R_G while the
tone keeps moving the microphone source. At the release the microphone node and C_F started
again from that instant, so the output carried the new gain times the source voltage at the
release. The offset decays with R_F C_F, 5 s in the high range at tt and 160 s at slow_cold.

The reset was needed because the unused C_F plates were held at vss. A plate switched between
the output and vss steps by the whole output level, about 0.6 V, and through its capacitor that
step lands on the input node as charge.

## Fix
The C_F input plates stay on the input node and only the output plates switch. Every unused
output plate now rests at a hold level of about vdd/2, the level at which the input nodes sit
(R_F ties them to the outputs' DC level). A plate at the input node's level carries no charge,
so by charge conservation at the virtual ground a capacitor switched in or out only rescales
the output to the new gain. What is left is an offset of C_switched/C_total times the distance
between the hold level and the input node's DC level. Both halves share one hold node, so that
offset, the node's noise and its supply ripple are common mode, apart from the two halves'
mismatch.

- `cfb` holds its own divider for the hold level, the quiet node's two lv PMOS diodes of
  `pseudo_res` again, so no port changed.
- Each unused plate goes to the hold node through an lv transmission gate of 1/0.3 um and
  2/0.3 um (twice that for the fixed pair of sub-arrays 2 and 3). At slow_cold mid-rail it is
  15.5 kOhm on. At l = 0.13 um the same widths gave 120 kOhm, because the short lv devices'
  threshold is much higher.
- The settle counter runs once after reset. A range change only moves `range_hi`, so R_B, R_G
  and R_F stay out of it, and no settle window is needed.

The off gates now see the output's swing instead of the whole output level, so the leakage from
each output to vss that the note on the output common mode with the C_F plates held describes
is gone as well.

## Results
The transistor row `range_change_offset` (`bench/range_change.sp`) holds the clock, starts in
the high range with the input set from the measured AC gain for 250 mVrms differential output,
changes to the low range at the tone's first peak (0.25 ms) and back at the peak six periods
later. The offset is fitted with the tone over the one period that starts 5 ms after each
change. Each run is `signoff sim signoff/preamp.toml range_change --corner CORNER --samples 0`,
without mismatch samples. CPU time is that of the whole command.

| Corner | High to low (mV) | Low to high (mV) | Tone after each (mV peak) | Row, at most 10 mV | CPU time |
|---|---|---|---|---|---|
| tt | -0.13 | 1.57 | 119.1, 351.0 | met, 1.57 | 85 s |
| slow_cold | -0.08 | -0.99 | 118.9, 352.4 | met, 0.99 | 104 s |
| fast_hot | -2.37 | 11.48 | 119.4, 352.0 | missed, 11.48 | 66 s |
| slow_hot | -0.37 | -6.77 | 119.7, 336.4 | met, 6.77 | 59 s |
| fast_cold | -0.14 | -0.15 | 118.9, 352.9 | met, 0.15 | 72 s |

The same deck on the plates held at vss (commit bf40ceb's `cfb`, settle held by the keepers, so
no settle window either) gave -4.84 and -11.16 mV at tt, -2.65 and -7.34 mV at fast_cold, and
-29.95 and 29.19 mV at fast_hot.

The miss at fast_hot is no charge left by the change. Fitted every 0.5 ms, the offset reads
-0.11 mV in the period that starts 0.5 ms after the change to the high range and then climbs
with a time constant of about 3 ms. A run that stays in the high range with the same tone and
no change climbs alike, to 11.66 mV at 5.25 ms and 12.78 mV at 8.25 ms. With both R_F pairs
replaced by linear 86 GOhm resistors (the small-signal R_F at fast_hot) that run stays between
-0.9 and -1.2 mV. So it is R_F rectifying the high range's 177 mV of swing a side at 85 C,
where the pseudo-resistor conducts far more at the tone's peaks than at rest. A loud tone in the
high range leaves that offset at fast_hot whether or not the range changes.

We tried one change of R_F on that run, in the deck's copy only: each side's pair split into two
pairs in series, so that each sees half the swing. The offset then read 3.26 mV at 5.25 ms,
but it was still climbing by 0.69 mV a millisecond with a time constant of some tens of
milliseconds, so it only slowed the drift and its final level is not known. We kept R_F as it
was, because its size also sets `rf_shift`, the high-pass corners and the leakage rows at every
corner, and the row stays missed at fast_hot.

The output common mode at the operating point moved from -3.4 to +18.2 mV against vdd/2 at
fast_hot, because the off gates no longer leak from the outputs to vss. It moved by under
0.5 mV at tt and fast_cold.

## Attempts on R_F at fast_hot
Since the held clock lost its breakpoints (commit 8293479), the same deck reads -2.41 mV high to
low and -17.97 mV low to high at fast_hot, and the output common mode at the operating point sits
14.4 mV below vdd/2. Fitted from 6.25 ms, the offset goes -9.34, -14.26 and -17.11 mV over the next
three two-millisecond steps. Every attempt below is one run of the `range_change` deck at
fast_hot without mismatch samples, on a copy of the project with only the named change. Each run
took 1.3 to 1.5 CPU minutes.

With the tone on `micp` alone, the input nodes carry a common-mode swing of 40 mV peak to peak,
while the outputs swing differentially. A side's R_F therefore sees the differential swing plus
or minus that common-mode part, and any term of R_F's current that is even in its voltage, or
that the common-mode swing modulates, leaves a DC current of opposite sign on the two sides.

| Change to R_F | High to low (mV) | Low to high (mV) |
|---|---|---|
| none | -2.41 | -17.97 |
| reverse devices' well on an ideal copy of the output common mode | -4.62 | -24.89 |
| reverse devices' well on two hv NMOS of 0.3/100 um from the outputs, gates on vmic | -4.90 | -28.61 |
| reverse devices' well on an ideal copy of the input nodes' common mode (not buildable) | -2.16 | -13.29 |
| the same, and the R_F settle switches removed | -2.47 | -14.09 |
| the same, and no node shunt (gshunt) in the transient | -2.19 | -16.27 |
| no node shunt in the transient | -2.45 | -22.57 |
| every R_F device 3 um long | -3.90 | -21.23 |
| every R_F device 10 um long | -1.32 | -12.29 |
| two pairs in series a side, the inner forward device's well on the middle node | -0.54 | -3.11 |
| two pairs in series a side, the inner forward device's well on `quiet` | -0.40 | -2.69 |

So the well that the reverse devices share on `quiet` explains about a quarter of the drift,
because the input nodes' common-mode swing modulates the reverse device's current through its
body. A well that follows the outputs' common mode is worse, and one that follows the input
nodes' common mode exactly still leaves 13 mV. The settle switches and the simulator's node
shunt are not the cause. A longer channel only slows the drift.

The series split holds each device to half the swing. Run for 30 ms with no range change, it
settles at -5.0 mV after about 25 ms (fitted from 0.25, 10.25, 20.25 and 28.25 ms: -1.64, -3.87,
-4.90 and -5.00 mV), so it meets the row with margin at fast_hot. Its inner forward device has
its well on the middle node, which is a teraohm node. That well's junction to the substrate is in
no model, and it would draw about 2 pA at 85 C from that node, which is the reason the reverse
device's well is not on the input node either. With that well on `quiet` as well, no well sits
on a teraohm node, and the row read 2.69 mV. Fitted from 6.25, 8.25 and 10.25 ms, that run gives -2.03, -2.19 and
-2.53 mV, so it still climbs by about 0.17 mV a millisecond at the end of the record, and its
final level has not been run. That split is the candidate for the next change of R_F. Both
halves in series double R_F's small-signal resistance, which should about halve the high-pass
corners and will move `rf_shift` and `gate_offset`, so those rows and the other four corners
must be run on it first.

We have not run the other corners, `rf_swing`, `highpass`, `leakage`, the loops, `noise` or
`thd` on any of these attempts, so R_F is left as it was and `range_change_offset` stays missed
at fast_hot.

## Other rows on the new array
Each from `signoff sim signoff/preamp.toml BENCH --corner CORNER -j 1`, schematic of the analog
blocks other than the input stage. "Before" is the same command on a copy of the project with
commit bf40ceb's `cfb`, where we ran it.

| Bench, corner | Figure | Now | Before |
|---|---|---|---|
| `gain`, tt | high, low range (dB) | 9.5825 to 9.5854, 0.1411 to 0.1434 | 9.581 to 9.584, 0.1409 to 0.1433 (CI run of a4f9180) |
| `gain`, slow_cold | high, low range (dB) | 9.6385 to 9.6411, 0.1866 to 0.1888 | the same to the printed digits |
| `noise`, tt | `noise` and `noise_typical` (uVrms) | 13.12 | 13.11 (CI run of a4f9180) |
| `highpass`, tt | high, low range at -40, 27 and 85 C (Hz) | 0.00098, 0.0343, 1.61 and 0.00034, 0.0116, 0.552 | not run |
| `leakage`, tt | `gate_offset` at -40 and 85 C (mV) | 3.65, 2.58 | not run |
| `psrr`, tt, 3 samples | `psrr` (dB) | 53.10 to 57.43 | 53.86 to 59.04 |
| `psrr`, fast_cold, 3 samples | `psrr` (dB) | 51.12 to 57.28 | 51.90 to 58.81 |
| `psrr`, fast_hot, 3 samples | `psrr` (dB) | 51.91 to 57.69 | not run |
| `diff_loop`, slow_cold | `loop_phase_margin`, both ranges (deg) | 88.7 to 90.7 | not run |
| `gain`, tt, fault `cfb_subarray_bypass` | high, low range (dB) | 7.01, 1.14, both missed as planted | not run |
| `psrr`, tt and fast_cold | `output_offset`, `tail_margin` (mV) | 0.84 to 3.36, 55.5 to 78.4 | 0.84 to 3.36, 55.6 to 78.1 |
| `range_change`, slow_hot | output common mode against vdd/2 (mV) | -18.1 | -19.5 |
| `thd`, fast_hot | `thd` (%) | 0.531 | 0.367 |
| `thd`, slow_hot | `thd` (%) | 4.04, missed as before | 4.20 |

The hold level sits within 1.7 mV of vdd/2 at every corner, while the input nodes rest between
19.8 mV below it (slow_hot) and 49.3 mV above it (fast_cold), so a change moves the common mode
by up to two thirds of that and the CMFB takes it back.

The new devices shift the mismatch draws of the array's capacitors, so a sample of `psrr` is no
like-for-like comparison. In the worst sample at fast_cold an ideal 1 nF from the hold node to
ground took `psrr` from 51.12 to 51.39 dB, and 10 pF left it at 51.13 dB, so about a quarter
of a dB comes from the hold level's supply ripple. `psrr` keeps 1.1 dB over its limit in these
three samples. The twenty samples a corner of the sign-off were not run.

`thd` at fast_hot rose from 0.367 to 0.531 % against its limit of 1 %, and the output common
mode there moved from -3.4 to +18.2 mV against vdd/2. The off gates' leakage to vss that the
split NMOS tail was sized against is gone, so that split now leaves the common mode high at
fast_hot. With 128 nA drawn from each output to ground in a copy of the fast_hot deck, `thd`
read 0.432 %, so the common mode explains about two thirds of the rise, and we have not found
the rest. The CMFB and the tail split belong to the amplifier's own cells, which we did not
change.

The first tt run took 12.6 CPU minutes for 12.25 ms. The held clock's pulse source still placed
four breakpoints in every clock period, and the step restarted small after each. Replacing it
in the deck by a pulse of one 2 s period at the same level cut the first 1.25 ms from 6329 to
263 points and moved the offset by 13 uV. The same holds for every held-clock transient of the
project (`thd` among them), which we have not changed.

The real-number model keeps the charge on C_F and divides it by the C_F in use, which is what
the circuit does now. `make model-switching MODEL_CORNERS=tt` gave offsets of at most 0.40 mV
over the first period after `range_hi` moved and 5 ms later, at every one of the eight phases,
in both directions and at both levels (document "Real-number model", section Range switching).
