# Load resistors off the drawing grid

## What failed

The first latch cell failed the kit's DRC with off-grid errors on GatPoly, Cont, Metal1, pSD and SalBlock at both load resistors, although every placement was snapped to 5 nm.

## Cause

The kit's PCell draws a resistor's contacts and implants at fixed distances from its body, so a body length of 0.957 um or 0.833 um (from the first cut's sizing) puts the PCell's own shapes off the 5 nm grid.

## Fix

Every resistor and cap of the core has dimensions on a 10 nm grid. The loads went from 0.957 um to 0.96 um (then 0.95 um at 1.8 mA) and from 0.833 um to 0.83 um, which moves their resistance by less than 0.5 %.
