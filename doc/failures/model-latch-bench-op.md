# The latch gain bench found no operating point at slow_hot and fast_hot

## What failed

The first benches/blocks/latch_gain.sp drove the data differentially, dp from a swept source and dn from a voltage-controlled source that mirrored it about mid-swing. At tt and slow_cold it ran. At slow_hot the operating point failed with a singular matrix on the bias block's Vbe diode, and at fast_hot both DC sweeps stopped with "Timestep too small" on the bias mirror's reference device (xbias.xqref), so the model bench had no latch parameters there. Without the correcting latch in the deck, or with fixed sources in place of the mirroring ones, the operating point was found.

## Cause

Not traced to one node. At slow_hot the mirrored data source was the trigger: with dn on a fixed source the operating point was found there, while itl1 at 1000, more gmin or source steps, gmin=1e-10, rshunt and noopiter did not help with the mirrored source. At fast_hot the deck with dn on a fixed source still failed, and four settings each let it through: a higher operating-point iteration limit (itl1=10000), gmin=1e-9, skipping the plain Newton iteration (noopiter) and no source stepping.

## Fix

Only dp moves; dn sits at mid-swing on a fixed source, so the sweep of dp alone spans the same differential data. The deck raises the operating point's iteration limit (`option itl1=10000`), the least intrusive of the four. It runs at all four corners.
