# M1's data pairs over 300 mV forward VBC at 220 uA with fast bipolars and slow resistors

## What failed

The crossing runs (doc/crossings.md, `make crossings`) run the stress bench at each crossing with the rows' own settings. At tt models with hbt bcs against res and cap wcs, the reference_tolerance_vbc case (220 uA, 3.0 V, -40 C) gives 301.6 mV of forward VBC on xm1's xqan, 1.6 mV over the 300 mV of the row. xqdn and xqap follow at 301.0 and 300.5 mV. At 200 uA the same crossing gives 273.5 mV, within no_saturation. The row itself runs at slow_cold, where it gives 293.3 mV.

## Cause

In the two ring states where all three votes agree, M1's whole 1.8 mA flows through one 115 ohm load, and its data devices see their driver's high level on the base against that low collector, so their forward VBC is close to M1's full swing. The swing grows with the reference current (the tails follow vbt), with the rppd corner (wcs loads are higher) and at -40 C. The loads went from 95 to 115 ohm so that M1's 2:1 states hold against an early Q3 at fast_hot (doc/failures/core-mismatch-window.md).

## Fix

Not taken. Lowering M1's loads to 112.5 ohm would cover the 1.6 mV, but at 112.5 ohm two mismatch samples divided by 5 at fast_hot (the table of doc/failures/core-mismatch-window.md), and a common-mode shift does not help, because M1's own hold pair sees the same swing between its base and collector. The case stays listed in signoff/pending, with its figure, until the clock at the core is large enough for M1 to work with a smaller swing.
