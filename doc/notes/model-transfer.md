# Compression of the real-number model

## What failed
The first transfer run drove the high range over the rising quarter of a 1 kHz sine, to twice
the peak of 250 mVrms, and fitted an odd polynomial to the output against the input. At tt the
model's THD at 250 mVrms came out near 0.05 %, against 0.43 % from the `thd` bench. At twice
the peak the output clipped at +0.555 V and -0.468 V, and on the way down from the clip it ran
10 mV off its rising path.

## Cause
The distortion of the transistor circuit is not odd. In the last period of the `thd` bench at
tt the negative peak of the output is 3.3 mV short of a sine fitted to the whole period, while
the positive peak is within 0.4 mV, and the harmonics from the second to the fifth are of like
size (0.95, 0.91, 0.58 and 0.42 mV). The rising quarter only sees the positive side. The bench
drives micp alone, with the dummy on micn, which is the one asymmetry of the circuit and its
fixture; we did not isolate the mechanism further. Beyond the clip the circuit carries a memory
that no static curve can describe.

## Fix
`bench/model_thd.sp` drives 0.75 ms, from zero to the positive peak and on to the negative one,
at 0.5 V of linear peak output (1.4 times the peak of 250 mVrms), which stays short of the clip.
`model/extract.py` fits a polynomial with even and odd terms, plus a term in the input's slope
that takes up the loop's lag, and takes the lowest order whose residual is within 10 % of the
best one up to order 11. At tt this is order 10 with 0.195 mV rms, and the model reads 0.357 %
at 250 mVrms against 0.431 % from the `thd` bench.

## Open
At fast_hot every order leaves about 2.2 mV rms, and order 5 is taken. The residual is a loop
on the positive excursion (its rising and falling halves differ by up to 8 mV), while the
negative half fits within 0.2 mV. With no input, the output stayed within 0.01 mV for 0.25 ms
after the holders were released, so the memory comes with the signal. The model reads 0.64 % at
250 mVrms there, against 0.37 % from the `thd` bench in the CI run of a72b4cf, whose record
is 3 ms long and measured over its last two periods. R_F conducting under the swing at 85 C
(86 GOhm at its operating point there) is a candidate cause that we have not checked.
