# Clock at the core at 40 mV in

## What failed

The clock at the core's clock-pair bases was to be 50 mV per side or more at 40 mV in and 150 mV per side or less at 700 mV in, at every corner. The limiter_swing bench (schematic, core as the load) gives:

| corner | limiter output, 40 mV in | core, 40 mV in | limiter output, 700 mV in | core, 700 mV in |
|---|---|---|---|---|
| tt | 52.6 mV | 48.1 mV | 127 mV | 117 mV |
| slow_cold | 52.7 mV | 47.7 mV | 108 mV | 99 mV |
| slow_hot | 44.1 mV | 36.0 mV | 130 mV | 109 mV |
| fast_hot | 48.7 mV | 44.5 mV | 147 mV | 136 mV |

The 700 mV side holds at every corner, also at 3.6 V (130 mV at slow_hot, 125 mV at tt). The 40 mV side misses at every corner.

## Cause

At 40 mV the pair is nearly linear, so the clock follows the small-signal gain at 24 GHz, which is lowest at slow_hot (see limiter-gain-bandwidth.md). At 700 mV the pair switches fully and the output is its swing filtered by the same poles. The ratio of the two is about 0.64 (2 VT + I re/n) / (20 mV T), where T is the share of the source voltage that reaches the bases at 24 GHz (0.85). That is 2.1 at -40 C and 3.0 at 125 C, and the corners spread it further: the smallest 40 mV clock comes from slow_hot and the largest 700 mV clock from fast_hot, 3.8 times apart.

## What we did

- One follower current of 0.97 mA per side at tt, shared by two devices. It slews the 700 mV case a little and cut the ratio at 125 C from 3.7 to 4.1 down to 3.0. Two devices keep the small-signal loss low.
- Neutralization, which raises the 40 mV case only.
- Loads sized so that fast_hot stays under 150 mV at 700 mV.

Larger loads would trade the 700 mV margin for about 10 % more at 40 mV, but they push the on-device VBC at 3.0 V, -40 C over its limit. The 40 mV floor stays unmet. The core must divide with 36 mV per side at slow_hot.
