# Start-up at the five corners

## What failed
In the clean-clone CI run of 3765738 the `startup` bench gave no value in two runs.

- At slow_cold the transient stopped with "timestep too small" at 20.0003 us, node `clk`, at the
  release of `rst_n`. The same deck had passed slow_cold on earlier designs.
- In mismatch sample 1 at fast_cold the settle measure found the output outside its band at the
  end of its window. That commit had moved the 20 kHz test tone from 200 to 160 us to save CI
  time, so the output was judged only 14 us after the settle release.

## Cause
The reset release falls between clock edges, where no source forces small steps, so ngspice's
step control met the phase generator's reset synchroniser with a step that it could not shrink
enough. The second failure is partly the short window and partly the design. With the tone back
at 200 us, the means over each clock period of sample 1 at fast_cold settle at 11.2 mV from
157 us to the end of the record, so the settle release leaves that much differential offset,
above the 10 mV band.

## Fix
`bench/startup.sp` forces 400 ps steps from 5 ns before to 15 ns after the reset release.
slow_cold then ran through (`startup` 88.0 us, `settle_release` 146.4 us, `startup_tone` 8.69 dB,
0.25 ms record), and 40 us runs at tt, fast_hot and slow_hot pass the release. The tone is back at
200 us and the record at 0.3 ms.

Sample 1 at fast_cold settled once the flatter NMOS tail target and the raised vcm of
`stack-headroom-slow-hot.md` came in: `startup_mismatch` read 86.6 to 101.6 us over its four
samples in the clean-clone CI run of 3227feb, and `startup` 43.2 to 87.8 us at the five corners.
The offset that the release leaves was not analysed further.
