# Beta-helper collector window

## What failed

The first helper collector feed was a divider at 0.8 VCC with 2.45k source resistance. The bias_levels bench (schematic) gave the helper VCE 1.447 V at fast_hot, 3.6 V, and a forward base-collector bias of 230 mV at slow_cold, 3.0 V, -40 C. Both limits held, but with only 53 mV and 70 mV to spare.

## Cause

The helper current is mostly the bleed from vbt, so it follows vbt, which spans 1.05 V (fast_hot) to 1.28 V (slow_cold). Its drop across the divider's source resistance added about 0.09 V to that spread, and the 0.8 VCC slope added 0.48 V over the supply range. The usable window between the two limits is about 0.83 V.

A plain resistor from VCC, as first planned, is worse still. Worked by hand with a 150 uA bleed, its slope of 1 leaves a window of about 5 % in the resistor's value, less than the rppd corner spread.

## Fix

We moved the divider to 0.75 VCC with 1.5k source resistance (2.0k and 5.95k). The helper now sits at VCE 1.409 V at fast_hot, 3.6 V, and at VBC 202 mV at slow_cold, 3.0 V, -40 C. The divider draws about 0.19 mA more.
