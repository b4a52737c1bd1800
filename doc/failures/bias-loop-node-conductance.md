# Bias loop with a negative node conductance

## What failed

The first run of the bias bench gave a loop gain of -693 at 1 kHz at tt, with its phase at -180 degrees, so no phase margin could be read. At slow_hot the same circuit gave a normal loop with 58 dB of gain and 72 degrees.

## Cause

The loop node is the helper's base, fed by the 200 uA reference. Below the thermal corner of the npn13G2 model (rth 11 K/mW and cth 0.43 pJ/K give about 33 MHz), a rise in the reference transistor's VCE heats it and raises its current. With 2k of emitter degeneration this is a negative output conductance of about -1 uS. The helper's input conductance is beta times smaller than its emitter load, only 0.28 uS at tt and less with bcs. The open-loop node conductance was therefore negative, so the open loop had a pole in the right half plane. At slow_hot the beta is low enough that the helper's input conductance wins.

## Fix

We added 150k of rppd from the helper base to gnd (6.7 uS), which keeps the node conductance positive at every corner. It takes about 13 uA of the reference, so the reference transistor's emitter resistor went from 1.87k to 2.0k to keep vbt at 1.18 V at tt. The DC loop gain is now 35 to 38 dB and the phase margin 70 to 76 degrees over the four corners (schematic, with a limiter stand-in).
