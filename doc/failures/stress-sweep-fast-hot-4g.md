# Stress bench does not converge at fast_hot, 3.6 V, 4 GHz

## What failed

In the stress sweep (`make stress-sweep`, doc/stress_sweep.md), the stress bench at fast_hot, 3.6 V, 125 C, with a 4 GHz input of 700 mV stops at 636 ps: ngspice reports "Timestep too small" on the bias block's helper device (xdut.xbias.xhelper) and aborts the transient. The same bench at 8 and 16 GHz, at the other corners at 4 GHz and in the signed-off stress row at 24 GHz runs through.

## Cause

Not found. The failing point was not traced further than the log: the log names the helper's VBIC instance, whose self-heating node is the usual place for such a stop, but whether the helper's loop moves fast there at a 4 GHz input (a large, slow kick on vbt per output period) or the step is a numerical one was not established.

## Fix

None yet. The case stays in doc/stress_sweep.md as a run that did not finish. It is not a row of the specification, and the largest VCE at 3.6 V at 8 and 16 GHz at fast_hot is 1.417 V.
