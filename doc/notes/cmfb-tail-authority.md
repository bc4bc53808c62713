# CMFB amplifier with the whole NMOS tail

## What failed
At fast_cold (ff, 1.32 V, -40 C, passives bcs) mismatch sample 1 put both outputs at 1.19 V
against a `vcm` of 0.66 V. The CMFB amplifier was fully steered (node `x` at 0.94 V, `y` at
1.25 V, no current in `xload_y`), `psrr` read 35.4 dB and `tail_margin` 8.3 mV. Without mismatch
the amplifier was already about 90 % steered there.

## Cause
The amplifier drove only `xtail_c` (7 um, about 1.75 uA) beside 4 uA fixed on `vbn`, so it had to
make up the difference between the PMOS tail and a second mirror. Its gain to the tail ran through
two ratios of unlike devices in weak inversion: a 0.5/2 um diode into 3.5 um tail fingers, and a
diode of 0.2 um fingers into 0.25 um amplifier tails. In the operating point of sample 1 the
amplifier's four tails carried 180 nA in all (250 nA intended) and `xtail_c` carried 10.2 times
the diode current (14 intended), so the full range of the amplifier reached only 1.8 uA.

## Fix
- The amplifier drives the whole NMOS tail (`xtail_n`, six 4/2 um fingers), so the current that
  it has to supply is the PMOS tail, six copies of `ibias`.
- The diode that the tail copies is eight 4/2 um fingers in series, each a finger of the tail.
  The amplifier's tails are single 1/8 um fingers of the two-finger diode `xbc`, fed by an
  8/20 um copy of `ibias`. Every ratio in the loop is now between like devices.
- The loads and the mirror are 2/4 um (1/2 um before), for their match.
- The tail gate now carries about 110 um2 of gate, and its pole fell below the loop's crossover.
  Each output feeds the tail gate through 0.2 pF (`xff_p`, `xff_n`), which sets a zero near it.

The tails are read in the netlist itself now. `psrr` runs its deck through `bench/psrr.py`, which
finds each tail finger (lv devices between `tn` and `vss`, or `tp` and `vdd`) and the amplifier's
loads by their nets, prints their PSP operating point and takes the worst finger. The copies that
the deck placed before had mismatch draws of their own: in sample 1 at fast_cold they carried
3.95 + 1.88 uA against 5.74 uA in the PMOS tail. The new row `cmfb_balance` is the share of the
amplifier's tail current that reaches its mirror, from the same runs.

## Attempts
All runs are `signoff sim` on the drawn input stage.

| Step | Bench, corner | Figure |
|---|---|---|
| whole tail, `xbc_src` 8/16 um, no feedforward | `psrr`, fast_cold, 2 samples | 52.9 and 64.9 dB, share 0.38 and 0.37 |
| same, no mismatch | operating point of `psrr` | share 0.39 (tt), 0.43 (slow_cold), 0.34 (fast_hot), 0.40 (slow_hot), 0.38 (fast_cold) |
| `xbc_src` 8/20 um, no feedforward | `cmfb_loop` | 25.6 deg (tt), 19.0 deg (fast_cold), 32.0 deg (slow_hot), crossover 0.65 to 1.36 MHz |
| same | `psrr`, fast_cold, 2 samples | 59.9 and 66.2 dB, share 0.47 and 0.48, `tail_margin` 57.4 mV |
| feedforward 0.4 pF a side | `cmfb_loop`, tt | 90.9 deg, crossover 1.5 to 1.9 MHz |
| feedforward 0.2 pF a side (kept) | `cmfb_loop` | 88.5 (tt), 91.2 (slow_cold), 84.5 (fast_hot), 92.2 (slow_hot), 81.5 deg (fast_cold) |

Before the change `cmfb_loop` gave 91.9 deg at fast_cold with a crossover of 0.24 to 0.31 MHz.
The 8/16 um copy gave the amplifier about 290 nA against the 224 nA that centres it, because the
series diode needs about 52 times less current than the tail rather than 48, and the 8/16 um
copy runs 16 % above its length ratio.
