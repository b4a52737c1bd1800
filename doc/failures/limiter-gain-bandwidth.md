# Limiter gain and bandwidth short of target

## What failed

The limiter was to give 12 dB or more at 24 GHz at slow_hot with a -3 dB bandwidth of 35 GHz or more. The limiter_gain bench (schematic, core as the load) gives, from the source's open-circuit voltage to ckp/ckn:

| corner | gain at 1 GHz | gain at 24 GHz | from the pins at 24 GHz | bandwidth |
|---|---|---|---|---|
| tt | 10.9 dB | 8.8 dB | 9.5 dB | 28.9 GHz |
| slow_cold | 11.0 dB | 8.8 dB | 9.7 dB | 28.4 GHz |
| slow_hot | 11.7 dB | 7.1 dB | 8.0 dB | 19.0 GHz |
| fast_hot | 10.2 dB | 8.0 dB | 8.7 dB | 28.7 GHz |

## Cause

At slow_hot the pair's loads are 223 ohm (rsil, wcs, 125 C) for dV 0.45 V, and each collector carries about 30 fF (four devices' base-collector and collector-substrate capacitance, the neutralization cap, the followers and wiring). That pole sits near 24 GHz and takes 3.2 dB. The followers drive about 65 fF through roughly 85 ohm and take 1.6 dB more, and the input network takes 1.4 dB. The pair's own gain below the poles is 13.3 dB, short of the hand estimate because re is 32 to 36 ohm per Nx=1 device at wcs.

## What we tried

- Neutralization caps (6 fF, collector to opposite base) lifted the base signal by 1.1 dB at 24 GHz but loaded the collectors. They gain 0.5 dB at tt and nothing at slow_hot. They are kept, because they help the 40 mV case more than the 700 mV case.
- A 600 fF coupling cap instead of 300 fF gave 0.3 to 0.4 dB.
- Two follower devices per side at the same current gave 0.4 dB at slow_hot.
- A 3 mA tail with the loads scaled for the same dV gave 0.2 dB at slow_hot.

More swing would buy gain at slow_hot, but dV at -40 C is already at the edge of the on-device VBC limit (see limiter-cm-bleed.md) and rsil moves dV with temperature. Reaching 12 dB needs a second gain stage or a much larger current, which the plan does not have. The target stays unmet.
