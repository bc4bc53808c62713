# Misses at the crossings

`make crossings` was run again on the design of commit 3765738 (table in `doc/crossings.md`),
with ss at 1.32 V and 85 C and ff at 1.08 V and -40 C in place of ss at 1.08 V and 85 C and ff
at 1.32 V and -40 C, which are the sign-off corners slow_hot and fast_cold now. Every run gave a
value. Apart from `accumulation` and the stretch row `noise_typical`, which miss everywhere, two
rows missed. Each stands in `signoff/pending` under a `crossings:` key.

## Distortion at the low supply with heat
`thd` reads 2.49 % at ff_hot_low (ff, 1.08 V, 85 C), against 2.90 % on commit 8ecbdd8. It is the
stack headroom of the sign-off corner slow_hot at the same supply and temperature
(`stack-headroom-slow-hot.md`). fs_cold_low, which missed at 3.12 % before, now meets its row.

Sign-off now runs the `thd` bench at exactly that corner in every CI run, as a crossing of
`thd_range` (fast_hot's process and passives at 1.08 V and 85 C), and its figure stands there.

## Supply rejection at fs, 1.08 V and -40 C
Both mismatch samples of `psrr` at fs_cold_low miss: 43.5 and 40.4 dB against 50 dB (21.5 dB in
sample 1 of commit 8ecbdd8). Unlike the earlier miss at the cold corners, the operating point is
sound: the CMFB amplifier sits at 0.51 and 0.48 of its range, the two tails carry the same
5.75 uA within 0.1 nA, the tails keep 52 and 55 mV of margin and the outputs 4.3 and 2.6 mV of
offset. The path by which the supply reaches the differential output at this split corner has not
been analysed yet.

## Operating points
sf_hot_high (sf, 1.32 V, 85 C), which gave no held-clock operating point on commit 8ecbdd8, now
converges in every bench and meets every row but `accumulation`.
