# Wider loads collided in the latch cell

## What failed

When the loads and the common-mode resistor were widened from 2 um to 3 or 4 um, lvs read each latch's rotated common-mode resistor as rsil W=3.87 L=14.3 against W=4 L=10.2 in the schematic, and DRC found EXTBlock, ContBar and GatPoly spacing errors between it and the loads. The series resistor of the track clock emitter also came within 0.02 um of the tail's pSD.

## Cause

The script placed the common-mode resistor and the series resistors at fixed offsets sized for 2 um wide devices, so the wider bodies overlapped their neighbours and the extraction merged the poly.

## Fix

Both are now placed from each device's measured width: the common-mode resistor half its width plus 1 um above the load tops, and each series resistor 0.9 um plus half its width clear of the tail row, with its lower contact returning on whichever side keeps 0.65 um from the clock emitters' landings.
