# A correct run scored 100 % at the window's end

## What failed

Mismatch sample 5 of div24_40mv at slow_hot (extracted core) divided correctly but scored 100 %, with the reason "only 9 whole output periods". The other 19 samples scored 0.026 to 0.045 %.

## Cause

The judged window was 67 input cycles, six times eleven plus one, so eleven output periods fit at any phase with one cycle to spare. In this sample the last rising edge began in that spare cycle, and the output had not crossed the 5 mV hysteresis when the record ended, so the edge was not counted and only ten edges remained.

## Fix

The window is 69 input cycles, and the runs grew from 91 to 93 cycles to keep their 24 cycles of settling. The same waveform now scores a correct period error.
