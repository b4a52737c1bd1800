# Latch saturation at slow_cold

## What failed

With the first-cut 189 ohm loads, a 24 GHz clock of 147 mV per side at the clock-pair bases gave forward base-collector voltages of 295 mV on the plain track pairs and 326 mV on M1's track pairs at 3.0 V, -40 C with wcs models, against the 300 mV limit. The tails reached 307 to 316 mV. These were stress runs, outside the committed benches, of the schematic core with the bias block and the output buffer.

## Cause

The wcs sheet makes dV 250 mV, and the clock adds more. Each latch's tail node follows the higher clock-pair base, so it rises and falls at twice the clock frequency. The charge for that node, and for the emitters of the clock devices that turn off, is drawn through the loads, so every output dips 30 to 70 mV below its static low level on each clock peak. M1 has the most clock devices and dips furthest. The tails see vbt (1.28 V at slow_cold, since the bias puts 0.33 V on the wcs degeneration) against a tail node that falls to vck - Vbe at each clock crossing, and vck is 1.92 V there.

## Fix

We lowered the loads to 159 ohm in the plain latch and 143 ohm in M1 (dV 190 and 171 mV at tt). Every track and hold pair is now at or under 250 mV at slow_cold with 147 mV per side of clock, and at or under 240 mV with typical or bcs models at 3.0 V, -40 C.

The tails are still at 264 to 291 mV and cannot be mended inside the core. Raising vck to 1.96 V at 3.0 V, -40 C (the VCC/2 + 0.46 V law) or lowering vbt by 40 mV there brings them to about 250 mV.
