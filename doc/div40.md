# Division at 40 GHz, 200 mV, every corner

The stretch row div40_200mv is judged at tt alone. We ran its bench at the four corners of the
limits, on the drawn core's extraction with the two-stage limiter (schematic limiter, buffer and bias):

    signoff sim signoff/prescaler.toml div40 --corner tt,slow_cold,slow_hot,fast_hot -j 2

| corner | period error | duty | output | output periods in the window | supply |
|---|---|---|---|---|---|
| tt | 0.106 % | 49.608 % | 225.92 mV | 10 | 116.89 mW |
| slow_cold | 100 % (missed) | 47.169 % | 214.8 mV | 9 | 91.267 mW |
| slow_hot | 100 % (missed) | 47.787 % | 208.05 mV | 6 | 97.943 mW |
| fast_hot | 0.0732 % | 49.632 % | 220.19 mV | 10 | 149.34 mW |

At the slow corners the ring does not follow a 40 GHz clock: 9 and 6 output periods in a window
that holds 10 at one sixth of the input. The four runs took 75 s of CPU in all. Like the stretch
row, these figures gate nothing.
