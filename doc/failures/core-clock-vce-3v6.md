# Off clock device over 1.45 V at 3.6 V

## What failed

At 3.6 V the clock device that is off reached a collector-emitter voltage of 1.456 V (wcs, 125 C) with 147 mV per side of clock, 44 mV from the 1.5 V limit. The tails were at 1.45 V at the same time, so vck could not be moved to help one without hurting the other.

## Cause

While a clock device is off, the emitter node of its pair floats up towards VCC less a small Vbe, 0.28 V above its level when on. At the same moment the shared tail node is at its highest, one Vbe under the clock peak. The two voltages across the stack, off device and tail, add up to about 2.89 V at 3.6 V, 125 C.

## Fix

Each latch now has a 40 ohm rsil common-mode resistor above its loads. It lowers the outputs, and with them every emitter node that hangs from a latch output, by 48 mV at 27 C and about 60 mV at 125 C, while the tail node is unchanged. The off clock devices are now at or under 1.39 V at 3.6 V on all four model corners. The rsil tempco keeps the drop near 40 mV at -40 C, where the on clock devices need base-collector margin (189 mV at slow_cold).

M1's tail is still at 1.452 V at fast_hot, since its tail node sits higher behind three lightly loaded track devices. It needs vck at most 2.27 V at 3.6 V, 125 C (bcs), against 2.29 V from the bias today.
