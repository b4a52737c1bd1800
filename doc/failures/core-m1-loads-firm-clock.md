# M1's loads toward 106 ohm with the two-stage limiter

## What failed

With the second limiter stage the clock at the clock-pair bases is 55 mV per side or more at 40 mV in. We tried M1's loads at 106 and 110 ohm again, with `signoff sim signoff/prescaler.toml div24_40mv --corner fast_hot --samples 20 -j 2` and the same at slow_hot, extracted core:

| M1 loads | fast_hot, 20 samples | slow_hot, 20 samples |
|---|---|---|
| 106 ohm | sample 19 divides by 5 (100 %) | sample 5 does not simulate (transient operating point, timestep too small) |
| 110 ohm | sample 2 divides by 5 (100 %) | every sample divides, 0.0635 % at worst |
| 115 ohm | every sample divides, 0.015 % at worst | every sample divides, 0.0618 % at worst |

## Cause

At fast_hot the ring runs fastest (5.55 GHz free), and M1's 2:1 states store only a third of its swing. A change of Q3 early in the hold phase still gets through with the smaller loads, as in doc/failures/core-mismatch-window.md, and a firmer clock does not help a hold-phase upset.

## Fix

None taken. M1 keeps 115 ohm. Its data pairs give 277.3 mV of forward VBC at 3.0 V, -40 C (no_saturation, slow_cold) and 287.9 mV at 3.0 V, 125 C (no_saturation_hot, slow_hot), the largest of the whole circuit in both rows.
