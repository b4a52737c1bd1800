# Latch tails saturate with the reference 10 % high

## What failed

With 220 uA in place of 200 uA, the stress bench (schematic, 24 GHz, 700 mV) gives 323.6 mV of forward VBC on M2's tail at 3.0 V, -40 C (slow_cold), against the 300 mV row. At 180 uA the largest VCE at 3.6 V is 1.4722 V (fast_hot), which still holds.

## Cause

vbt is the reference transistor's Vbe plus the reference current times 2.0k of rppd, about 0.37 V. A 10 % higher current adds 40 mV to vbt and 10 % to every tail current, while the tails' collectors (the clock-pair emitters, set by vfb) stay where they are. The tail VBC rises by 49 mV.

## Fix

None yet. The drop has to follow the rppd corner to hold the tail currents within 5 % over the res corners, and the reference current is the only current in the block that does not scale with the sheet resistance, so a vbt that ignores the reference moves 37 mV off today's value at the slow and fast corners. The trade-offs are written down in doc/blocks/bias.md. The row reference_tolerance_vbc stays in as a listed miss.
