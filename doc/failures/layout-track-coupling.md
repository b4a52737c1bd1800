# Long data tracks coupled to their complements

## What failed

In the first core assembly the six slave-output nets ran across the channel on Metal3 at 0.8 um pitch, each beside its own complement. The extraction gave q2n 28.4 fF of wiring, of which 5.3 fF went to q2p and 5.9 fF to qp, and every slave output 21 to 28 fF.

## Cause

Side-by-side runs of 60 to 90 um couple through their facing edges, and a net's coupling to its complement counts twice for the differential swing.

## Fix

The long data runs moved to Metal5, which lies further from the substrate, at 1.3 um pitch, with a vcc, gnd or vfb track between the two halves of each pair. The slave outputs now carry 19 to 24 fF, and no data net couples more than 2.3 fF to another.
