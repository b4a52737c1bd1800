# The first drawn core was too slow for its own wiring

## What failed

On its first extraction, the core with the first cut's latches (1.2 mA tails, 159 ohm and 143 ohm loads) free-ran at 2.85 GHz at slow_cold and 2.95 GHz at slow_hot (core_free, against at least 3.8 GHz), and div30_100mv, div24_40mv and core_div24 scored 100 % at slow_hot. The same circuit on its schematic free-ran at 3.82 GHz.

## Cause

The schematic carried 2 to 5 fF of estimated wiring on each core net and none on the latches' inner nodes. The drawn core puts 19 to 24 fF on each slave output, 10 to 12 fF on each master output, 17 to 21 fF on each clock line and 5 to 9 fF on each latch emitter node (`signoff extract signoff/core.toml divcore`). The slave outputs are long because M1's majority inputs reach back to S1 and S2 and S3 closes the ring across the core. With 159 ohm loads, the output RC set the latch delay.

## Fix

The latches now run at 1.8 mA, as two 0.9 mA tails at the same density as every other vbt tail, with 106 ohm loads (95 ohm in M1) for the same swing. On the extraction the core free-runs at 4.20 to 5.70 GHz and divides at 30 GHz and at 40 mV at slow_hot. A trial at 2.4 mA with 80 ohm loads free-ran at 5.3 to 7.2 GHz, faster than the 3.8 to 5.5 GHz the ring's notch wants, and cost 9 mW more.
