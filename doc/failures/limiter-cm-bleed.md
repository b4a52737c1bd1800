# Limiter pair levels over the supply range

## What failed

The first limiter had a plain 300 ohm common-mode resistor (0.6 V at 2 mA), two 1 mA tails and vin = 0.5 VCC + 0.5 Vbe. With 700 mV in at 24 GHz, the pair device that turns on next reached VCE 1.64 V at 3.6 V, -40 C (wcs) and 1.65 V with bcs, while the on device was already at VBC 249 mV at 3.0 V, -40 C. These were design runs, outside the committed benches, of the schematic with the core as the load.

## Cause

Just before a device turns on, its collector still sits at the load top while the shared emitter is at its lowest, vin less one Vbe at a quarter of the device current. At the input peak the on device has its base at vin plus about 0.32 V and its collector at the top less about 0.35 V. Both limits therefore set the distance from the load top down to vin:

| limit | case | top - vin |
|---|---|---|
| on device, VBC 250 mV | 3.0 V, -40 C, wcs | 0.45 V or more |
| off device, VCE 1.45 V | 3.6 V, -40 C, wcs | 0.57 V or less |

The tail limits hold vin's VCC slope near 0.5 (see limiter-tail-vbt-corner.md), so the common-mode drop must rise by about 0.2 V from 3.0 V to 3.6 V while starting near 0.6 V. A resistor bleed from the load top to gnd gives a drop of k VCC + (1 - k) I Rcm, which is at least 3 k at 3.0 V. A 0.6 V start therefore allows a slope of at most 0.2, and only with an infinite bleed current.

We also tried a 50 to 200 fF cap on the shared emitter, to keep it from dipping at the crossings. The off device gained 0.13 to 0.16 V, but the on device lost 0.24 to 0.49 V of VBC, because the cap's charging current flows through the on device when the emitter rises.

A cascode on the pair does not fit either. At 3.0 V, -40 C its base must sit at about 2.95 V to keep the pair's VBC under 250 mV, which leaves the cascode's own collector 0.1 V of room under VCC.

## Fix

The bleed now runs through two diode-connected npn13G2 and 177 ohm of rppd, so it starts near 1.7 V and its current rises steeply with VCC. With a 97 ohm common-mode resistor that also carries the follower currents, the drop is 0.60 V at 3.0 V and 0.80 V at 3.6 V (-40 C, wcs). The bleed costs 2.3 mA at 3.0 V, -40 C, 3.5 mA at 3.3 V, 27 C and 5.0 mA at 3.6 V, 125 C (bcs), so the limiter draws 7.4 mA at tt against the 4 mA planned.

With vin = 0.5 VCC + 0.5 Vbe from the bias block and four tails, the worst pair levels are VBC 245 mV at 3.0 V, -40 C (wcs) and VCE 1.442 V at 3.6 V, -40 C (wcs). The diodes sit at VCE 0.92 to 1.06 V.
