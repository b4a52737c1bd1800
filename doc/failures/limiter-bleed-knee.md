# Limiter bleed knee in one Vbe multiplier

## What failed

To cut the bleed current we raised the common-mode resistor to 140 ohm and moved the bleed's knee up from two diodes to about 2.5 Vbe, first with one diode and one Vbe multiplier of 1.5 in series. The operating point at 3.6 V, -40 C (wcs) put the multiplier at VCE 1.455 V, over the 1.45 V we hold every device to at 3.6 V (ngspice op run of the limiter and bias, schematic, outside the committed benches).

## Cause

A multiplier carries its whole multiple of Vbe between collector and emitter, and Vbe is largest at -40 C. At 2.5 Vbe the knee is 2.3 V, so no split that leaves one multiplier above 1.5 Vbe stays under 1.45 V.

## Fix

Two multipliers of 1.32 each (995 ohm and 3.15k) share the knee. They sit at VCE 1.10 to 1.24 V in the whole-circuit stress runs at 3.0 V, -40 C and at 3.6 V. A 150 ohm common-mode resistor with a higher knee was also tried. It drew 0.97 mA at tt instead of 1.20 mA, but lowered the top by 17 mV at 3.0 V, -40 C (wcs), where the pair's VBC has only a few mV to spare.
