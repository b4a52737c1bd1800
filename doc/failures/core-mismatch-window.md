# No M1 load divides every mismatch sample at both hot corners

## What failed

div24_40mv_mismatch (40 mV in, 20 samples, extracted core) fails at one hot corner or the other for every M1 load we tried. Samples that fail at fast_hot divide by 5, and samples that fail at slow_hot divide by 7.

| M1 loads | other change | fast_hot | slow_hot |
|---|---|---|---|
| 95 ohm | followers at 1.2 mA | 7 of 20 fail | 0 of 20 |
| 108 ohm | followers at 0.8 mA | 6 of 20 | 1 of 20 |
| 110 ohm | followers at 1.2 mA, tilted bias | 2 of 20 | 0 of 20 |
| 112.5 ohm | the same | 2 of 20 | 1 of 20 |
| 115 ohm | the same | 0 of 20 | 1 of 20 (sample 3) |
| 105 ohm at 2.0 mA | the same | 3 of 20 | 2 of 20 |

Each entry is `signoff sim signoff/prescaler.toml div24_40mv --corner C` on a copy with that sizing, extracted.

## Cause

In four of the six ring states M1 decides on a 2:1 vote and stores only a third of its swing. At fast_hot the ring runs fast, so Q3 changes early in M1's hold phase, and with a weak store M1 follows it and skips half a ring period (divide by 5). Larger loads store more but slow M1, and at slow_hot a slow sample then misses a clock phase (divide by 7). The clock at the clock-pair bases is only 27 to 29 mV per side for 40 mV in at slow_hot, so the offsets of a follower pair and of a latch's clock devices move the phases by a large share of the clock. The limiter, which sets that clock, has 11.6 dB of gain at 1 GHz but 6.1 dB at 24 GHz, with 17.8 GHz of bandwidth at slow_hot (limiter_gain, extracted core as its load).

## Fix

Not found yet. M1 keeps 115 ohm loads, which divide every sample at fast_hot and all but sample 3 at slow_hot, and the row stays in signoff/pending with that figure. The lasting fix is more clock at the core, from a limiter with about twice its bandwidth, which the plan budgeted (35 GHz) and the design has never met.
