# First limiter pair saturating at 3.0 V, 125 C

## What failed

The limiter_swing bench gave 384.7 mV of forward VBC on the first pair at 700 mV in at slow_hot (3.0 V, 125 C), and 401 mV with the first cut of the second stage. No row judged it until no_saturation_hot (at most 300 mV at 3.0 V, 125 C) was added.

## Cause

At the input peak the on device's base sits about 0.3 V above vin and its collector dV plus the neutralization's kick below the top. rsil loads raise dV with temperature (0.45 V at 125 C, wcs, for 150 ohm at 27 C), while the bleed's Vbe knee falls with temperature and pulls the top down, so top - vin is smallest when the swing is largest.

## Fix

- Loads of 103 ohm at 27 C (dV 0.3 V at 125 C). The second stage makes up the gain.
- The bleed multipliers' upper resistors are rsil, sized to the former rppd values at -40 C, so the cold levels did not move and the knee rises with temperature. The top sits 70 mV higher at 3.0 V, 125 C and the bleed draws 0.3 mA less at 27 C.

The first pair now reaches 227.5 mV at 3.0 V, 125 C (stress, slow_hot, extracted core), and 89 ohm loads with rppd multipliers gave 253 mV in a design run. At 3.6 V, 125 C (fast_hot) the higher top puts the first pair at VCE 1.33 V, well under the first tail's 1.41 V.
