# Majority latch stalls at slow_cold

## What failed

While trimming the free-running frequency we gave M1 three hold clock devices against its three track devices, plus a 51 ohm rsil resistor in each track clock emitter. The ring still ran at 4.5 GHz at tt, but at slow_cold it did not oscillate at all (free_ghz 0 in a core_free run).

## Cause

At a balanced clock M1 changes state only on a 2:1 vote, so its net track current is a single pair's share. With three hold devices that share is a sixth of the tail against half of it on the hold pair, and the emitter resistors take a few mV more. The offset of the resistors is larger in units of VT at -40 C, so at cold the vote could no longer override the hold pair.

## Fix

M1 went back to three track devices against two hold devices, with no emitter resistors. The ring is now trimmed in the plain latches only, which have no 2:1 vote. core_free gives 3.82 GHz at slow_cold.
