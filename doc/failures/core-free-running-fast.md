# Core free-running too fast

## What failed

The first core had a symmetric clock pair in every plain latch and three track clock devices against one hold device in M1. With its clock inputs at rest the ring ran at 8.1 GHz at tt and at 6.2 to 8.9 GHz over the four corners, against the 3.8 to 5.5 GHz we aim for. At 24 GHz the core then failed at small clocks:

| corner | clock per side at the core pins | result |
|---|---|---|
| tt | 24 mV | divides by 4 (166.7 ps periods) |
| slow_hot | 40 mV | no clean division (209 to 244 ps periods) |

These were design runs, outside the committed benches, of the schematic core with the bias block and the output buffer.

## Cause

A balanced clock gives the track and hold pairs equal currents, so every latch passes data about half as fast as when it is transparent. That gives a stage delay near 10 ps and a free-running output near 8 GHz, which is within reach of a quarter of the 24 GHz clock. A small clock then injection-locks the ring to 6 GHz instead of 4 GHz.

## Fix

The hold side of every clock pair now has two Nx=1 devices against one track device, so a balanced clock gives the hold pair two thirds of the tail. An 18 ohm rsil resistor in the track clock emitter slows the ring a little more. M1 has three track devices against two hold devices, so its 2:1 vote sees the same track-to-hold ratio as a plain latch. Transparent operation is unchanged (data-to-output delay 4.9 ps at slow_hot in latch_delay).

The core_free bench now gives 4.58 GHz at tt, 3.82 GHz at slow_cold, 3.84 GHz at slow_hot and 5.56 GHz at fast_hot. The core divides 24 GHz from all eight forced states at 50 mV and at 150 mV per side at every corner, and from its rest state down to 16 mV per side (24 mV at fast_hot).

We first tried a 60 ohm rsil emitter resistor alone. It centred tt at 4.5 GHz but spread the corners from 3.65 to 5.48 GHz, because the resistor's sheet spread adds to that of the loads. It also pushed the tail node further on each clock edge. The device ratio does neither, so the resistor is now only a trim.
