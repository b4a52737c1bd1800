# Stress bench does not converge at fast_hot, 3.6 V, 4 GHz

## What failed

In the stress sweep (`make stress-sweep`, doc/stress_sweep.md), the stress bench at fast_hot, 3.6 V, 125 C, with a 4 GHz input of 700 mV stops at 636 ps: ngspice reports "Timestep too small" on the bias block's helper device (xdut.xbias.xhelper) and aborts the transient. The same bench at 8 and 16 GHz, at the other corners at 4 GHz and in the signed-off stress row at 24 GHz runs through.

## Cause

The stop is numerical. The same point with gear integration (`method=gear` beside reltol=1e-4, on a copy of signoff/prescaler.toml) runs to its end and gives 1.4181 V of largest VCE and 253.26 mV of forward VBC at fast_hot, 3.6 V, 125 C, 4 GHz (`signoff sim build/gear/prescaler.toml stress --corner fast_hot -j 1 --at vdd=3.6 --at temp=125 --at iref=200u --at fin=4e9`, extracted core, one-stage limiter, 23 s of CPU). The trapezoidal log names the helper's instance, and gear, which damps what trapezoidal integration lets ring, carries the point through, so we take the stop for trapezoidal ringing there. No node was traced further.

## Fix

tools/stress_sweep.py runs every point of the sweep with gear integration, on its own copy of the configuration. The signed-off rows keep the configuration's trapezoidal default, where every row runs.
