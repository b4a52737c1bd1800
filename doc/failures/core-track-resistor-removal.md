# Track emitter resistor removed from the plain latches

## What failed

The latch tails' forward VBC at 3.0 V, -40 C peaks while the track clock device carries the whole 1.8 mA, when the tail node sits about 40 mV lower than in the hold phase. We removed the 12 ohm rsil resistor in the track clock emitter of the five plain latches to raise that node. On the extracted core (`make layout`, then `signoff sim signoff/prescaler.toml core_free --corner C`) the ring's free-running frequency rose far more than the trim was meant to allow:

| corner | with the resistor | without |
|---|---|---|
| slow_hot | 4.14 GHz | 4.74 GHz |
| slow_cold | 4.47 GHz | 5.10 GHz |
| tt | 4.94 GHz | 5.70 GHz |

In a stress deck with the extraction's five resistors shorted (a design run outside the committed benches with an intermediate bias trim, slow_cold, 3.0 V, -40 C, 220 uA) the tail VBC fell only from 290 to 280 mV.

## Cause

The track-phase drop is mostly the single track device's own Vbe at 1.8 mA against two hold devices at 0.9 mA each, so the resistor's 22 mV is only part of it. The resistor sets how far the hold pair's share at a balanced clock exceeds two thirds, and the ring's free-running frequency is sensitive to that share. At fast_hot, where the ring already runs at 5.63 GHz, removing it would bring the ring within reach of a quarter of the 24 GHz clock.

## Fix

The resistor stays. The tails' room comes from the bias block (doc/failures/bias-vfb-linear-divider.md).
