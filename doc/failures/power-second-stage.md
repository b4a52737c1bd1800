# Supply power over the 113 mW aim with the second limiter stage

## What failed

div24 at tt gives 116.96 mW for the prescaler with the second limiter stage (`signoff sim signoff/prescaler.toml div24 --corner tt`, extracted core), against the aim of 113 mW that leaves room for flip-flop 4 under the 125 mW row. The first cut of the second stage, before any saving, gave 123.6 mW.

## Cause

The savings planned for the second stage came out smaller than counted:

| item | planned | taken |
|---|---|---|
| clock followers from 1.2 to 0.8 mA per side | 7.9 mW | 5.0 mW, since flip-flop 1's branch needs 1.25 mA to bring its clock level with the others (0.9 dB short at 0.8 mA, slow_hot) |
| first-stage followers from 0.97 to 0.5 mA per side | 3.3 mW | 3.1 mW |
| output buffer tail to 5.0 mA | 4.6 mW | 2.4 mW at 5.7 mA |
| second stage with its bleed | 17 mW | 16.3 mW, 0.1 mA of it for its own reference |

The buffer's transfer into 100 ohm is at most 50 ohm whatever the loads, and the loads' drop at the on side is held by the pair's VBC at 3.0 V, -40 C. 5.0 mA with 400 ohm loads would give about 185 mV at slow_hot and put the pair 0.2 V nearer saturation. At 5.7 mA with 290 ohm loads and 9.5 ohm common-mode resistance the low level is where it was, and the output is 208.4 mV at slow_hot (div24).

## What we tried

- rsil tops in both bleed multipliers, 0.9 mW.
- Second-stage followers at 0.88 mA instead of 1.0 mA, 0.9 mW, but the smallest clock fell by 4 mV at slow_hot, so they stay at 1.0 mA.
- A lower bleed knee with a steeper bleed in the second stage saved under 0.2 mW.
- Coupling the second stage straight from the first stage's collectors, without followers, saves 3.3 mW but loses 1.2 dB at 24 GHz at slow_hot.

Power stays at 116.96 mW at tt, within the 125 mW row and 4 mW over the aim.

- A lighter clock line (the core's coupling caps turned so that their bottom plates leave ckp and ckn) was checked first through the wire estimates. 4 fF less per line gives 3.7 mV more clock at the bases (stress bench at 3.0 V, -40 C, 220 uA, slow_cold, extracted core), near the 4 mV that 0.88 mA output followers lose at slow_hot for a 0.9 mW saving. It also raises reference_tolerance_vbc from 318.2 to 319.6 mV (core-clock-startup-vbc.md), which is already over its row, so the trade was not taken.

The remaining 4 mW have to come from the bleeds (1.85 mA in the two limiter stages at tt) or the buffer's followers, and both set levels that the VBC and VCE rows hold tight (limiter-cm-bleed.md, outbuf-level-shift.md).
