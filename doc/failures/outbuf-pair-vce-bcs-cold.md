# Output pair VCE at 3.6 V, -40 C with bcs

## What failed

With six vbt tails and a 43 ohm common-mode resistor, the buffer passed at the four signoff corners and their 3.6 V crossings. A sweep of the other crossings, outside the committed benches, then gave the output pair VCE 1.524 V at 3.6 V, -40 C with hbt and res at bcs, and 1.453 V at 3.6 V, -40 C typical.

## Cause

The off device's collector sits at VCC less the common-mode drop, while the shared emitter sits at the vck level less a Vbe. From 3.0 V to 3.6 V the collector rises by 0.6 V and the emitter by only about 0.36 V, and at -40 C the emitter is lowest because Vbe is largest. The common-mode drop is a vbt tail current times rppd. The tail current does not follow the res corner, because the reference current is fixed, so the drop is 10 % smaller at bcs and 10 % larger at wcs. The worst VCE (3.6 V, bcs) and the worst VBC (3.0 V, wcs) therefore pull the common-mode drop in opposite directions. Trading the common-mode resistor alone left at best 1.447 V against 285 mV.

## Fix

Two of the six vbt tails were replaced by a 540 ohm rppd from the shared emitter to gnd, which carries 2.4 mA at 3.3 V, 27 C. Its current follows the emitter, so it rises with VCC, and it scales as 1/R over the res corners, so its share of the drop does not. The common-mode resistor went to 50 ohm. Over every crossing of -40, 27 and 125 C with typical, wcs and bcs, the worst pair VCE at 3.6 V is now 1.412 V, the worst tail VCE 1.415 V, and the worst VBC at 3.0 V, -40 C is 240 mV (tail) and 179 mV (pair). The amplitude is 226 mV at slow_hot and the current 8.7 mA at tt.
