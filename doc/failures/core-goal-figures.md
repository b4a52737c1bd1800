# Core area goals named figures that the sign-off does not measure

## What failed

signoff/core.toml held the 120 um by 120 um budget as two goals, divcore.width_um and divcore.height_um. In CI, `signoff run signoff/core.toml` ended in SIGNOFF FAIL on its goals check: the run measures divcore.area_um2 and divcore.wiring_fF only, so neither goal had a figure. make test stopped there, and signoff/prescaler.toml was not run.

## Cause

The goals were written from the budget's wording before a whole run of the configuration. The drawn-cell checks give a cell its area, and no width or height.

## Fix

One goal holds divcore.area_um2 to 14400 um2, and layout/divcore.py prints the core's width and height and stops when either is over 120 um, so the budget's two sides are still held where the core is drawn.
