# Clock devices and tails saturating in the first clock cycle at 220 uA

## What failed

reference_tolerance_vbc (at most 300 mV at 3.0 V, -40 C with 180 and 220 uA) gives 318.2 mV at slow_cold, 220 uA, on M3's and M2's clock devices (xm3_xqct 318.2 mV, xm2_xqct 317.5 mV), and 306.3 mV on a latch tail (`signoff sim signoff/prescaler.toml stress --corner tt,slow_cold,slow_hot,fast_hot -j 4`, extracted core). The limiter of one stage gave 193 mV on xm3_xqct and 293.3 mV on the tails in the same case. At 200 uA (no_saturation) the clock devices stay under M1's data pairs at 277.3 mV.

## Cause

The peak comes 27 ps after the start, in the first input cycle. The stress run starts the ring from its symmetric operating point, where every latch's data sits at mid-swing, so each track emitter (the clock device's collector) is 64 mV below its level in running. In the same cycle k3p rises 190 mV above its operating point, against 90 mV per side once running. The limiter's output followers slew the clock lines (about 100 fF with the core's 38.5 fF of coupling-cap bottom plates and tree) on falling edges only at their pull-down current, so ckp's mean sits 75 mV above its operating point once running. The core's 200 fF couplings absorb that shift with 0.4 ns, and until they do, the first high half-cycle reaches the bases in full. The latch tails see the mirror of it on the first low half-cycle. 220 uA adds 10 % to every tail and so to the latch swing and to the second stage's swing.

## What we tried

Design runs of the limiter with the extracted core, outside the committed benches, reading the highest clock-pair base over the whole run at 3.0 V, -40 C, 220 uA:

| change | highest base | smallest clock at 40 mV, slow_hot |
|---|---|---|
| as built | 2.183 V | 55.6 mV in the design run (55.3 mV in clock_swing) |
| output followers at 1.2 mA, loads 211 ohm | 2.166 V | 57.9 mV |
| output followers at 1.5 mA, loads 193 ohm | 2.155 V | 60.4 mV |
| 19 fF from each second-stage collector to its follower's emitter | 2.178 V | 39.3 mV |

About 2.15 V would hold the clock devices near 290 mV. Stronger output followers cost 2 to 3.3 mW, which the power aim does not have (power-second-stage.md).

We then checked whether a lighter clock line would do the same, by taking capacitance off ckp and ckn in the limiter's and the top's wire estimates (a stand-in for turning the core's coupling caps, whose bottom plates would leave the clock lines). Stress bench, one setting (`signoff sim signoff/prescaler.toml stress --corner slow_cold --at vdd=3.0 --at temp=-40 --at iref=220u`, extracted core):

| clock line load | vbc_max_mv | clock_base_swing_min_mv |
|---|---|---|
| as built | 318.2 | 94.06 |
| 4 fF less per line | 319.6 | 97.73 |
| 14.8 fF less per line | 322.8 | 108.95 |

A lighter line makes the first cycle worse. The clock at the bases grows by more than the followers' slewing shift shrinks, and the peak VBC follows the clock. Turning the coupling caps was therefore not drawn, and the estimates stay as they were.

Last, the limiter's output followers at 1.5 mA per side with 193 ohm second-stage loads, in the committed benches (`signoff sim signoff/prescaler.toml stress --corner slow_cold`, clock_swing at slow_hot and fast_hot, div24 at tt, extracted core): reference_tolerance_vbc 313.97 mV, no_saturation 285.3 mV (from 277.3), forward VBC at 3.0 V, 125 C on the slow_cold models 298.38 mV, the smallest clock 59.45 mV and the largest 134.63 mV, and 120.17 mW at tt. It gains 4 mV on the row for 3.2 mW and takes margin from the other two VBC figures, so it was not kept.

## Status

Unmet: 318.2 mV against 300 mV, listed in signoff/pending. Of the changes tried, only more current in the limiter's output followers lowers the first-cycle peak. A lighter clock line raises it along with the clock, so it does not help here.
