# Output buffer coupling slows the start from a forced state

## What failed

With the whole prescaler, the start bench at tt (schematic) scored 20.5 input cycles against the limit of 24, although the core itself settled within 6 cycles from every forced state.

## Cause

The forced state holds S3 static while the operating point is found, so the output buffer's coupling caps charge to one side. The 3.0k bias resistors on the second followers and about 0.2 pF gave a time constant near 0.6 ns, and the output's low half took some 15 input cycles to cross the edge detector's hysteresis.

## Fix

The bias resistors went to 1.5k, which halves the time constant and moves the high-pass corner to about 500 MHz, still far below 4 GHz. The start bench dropped to 15.3 cycles at tt, and outbuf_amp kept 223 mV or more and a duty error under 0.01 % at every corner.
