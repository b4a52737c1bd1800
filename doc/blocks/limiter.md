# Limiter

The limiter squares the VCO sine into the clock for the core in two stages. The first is a pair of four Nx=1 npn13G2 per side over four degenerated vbt tails, switching 2 mA into rsil loads, with one follower per side at 0.5 mA. The second is AC-coupled from those followers through cap_cmim, a pair of two Nx=1 devices per side over its own four vbt tails (2 mA) with rppd loads, and its own followers at 1.0 mA per side drive the core's three follower pairs. A single stage gave 6.4 dB and 17.3 GHz at slow_hot, which left the core's clock-pair bases 27 to 30 mV per side for 40 mV in (doc/failures/limiter-gain-bandwidth.md).

```
 inp --600f-- bp --[4 npn]-- cp (103 rsil to top) --EF 0.5 mA-- o1p --340f-- b2p --[2 npn]-- c2p (237 rppd to top2) --EF 1.0 mA-- ckp
              |                                                              |
             vin (6.0k)                                                     vin2 (4.0k), own divider
 top: 168 ohm to vcc, bleed 238 ohm + two Vbe multipliers     top2: 229 ohm to vcc, bleed 450 ohm + two Vbe multipliers
                                                              EF collectors: cf, 359 ohm to vcc, 600 fF to vcc
```

## Second stage

- Gain. Each stage is sized from dV/(2 VT + I re/n). The second pair's swing (dV 0.47 V on 237 ohm) sets the largest clock at 700 mV in, and rppd holds it flat in temperature. The coupling passes 0.9 of the first stage's output, and neutralization caps of 13.5 fF (collector to opposite base) cancel the pair's Miller load and part of the coupling's, which adds 1.8 dB at 24 GHz at slow_hot and 0.9 dB at fast_hot. The ac response shows no peaking, and the limiter does not oscillate with its input at rest.
- Devices. Two per side is the optimum at 24 GHz, slow_hot: one gave 1.2 dB less through its own re, three and four gave 0.3 and 1.0 dB less through the coupling's load.
- Bases. The second pair's bases sit on their own copy of vin's divider (13.4k and 15.6k over a diode, 0.1 mA), 48 mV above vin at 3.0 V, -40 C (doc/failures/limiter-second-tail-reference.md).
- Common mode. top2 follows the same law as the first stage's top, with its own 229 ohm resistor and bleed, so top2 - vin2 is 0.42 V at 3.0 V, -40 C and 0.53 V at 3.6 V, -40 C.
- Followers. Their collectors share a 359 ohm resistor that drops about what top2 does, decoupled by 600 fF.

The first stage's loads went from 150 to 103 ohm and its bleed multipliers took rsil top resistors. Both hold the first pair's forward VBC at 3.0 V, 125 C, which was 400 mV (doc/failures/limiter-hot-vbc.md).

## Gain and clock

limiter_gain bench (`signoff sim signoff/prescaler.toml limiter_gain --corner C -j 1`, extracted core as the load, no top-level wire estimate on ckp):

| corner | gain at 1 GHz | to ckp at 24 GHz | to k1p at 24 GHz | -3 dB bandwidth |
|---|---|---|---|---|
| tt | 21.9 dB | 19.5 dB | 17.9 dB | 25.4 GHz |
| slow_cold | 22.8 dB | 19.8 dB | 17.9 dB | 24.0 GHz |
| slow_hot | 21.8 dB | 15.0 dB | 12.2 dB | 19.3 GHz |
| fast_hot | 19.8 dB | 17.6 dB | 16.1 dB | 26.4 GHz |

The 12 dB budget at 24 GHz, slow_hot, is met with 3.0 dB to spare. The 35 GHz bandwidth is not (19.3 GHz), and the clock rows below are what the core needs.

clock_swing bench (`signoff sim signoff/prescaler.toml clock_swing --corner C -j 1`, whole prescaler with the extracted core), amplitude per side over the last 18 of 36 input cycles:

| corner | ckp at 40 mV in | smallest of the six clock-pair bases, 40 mV in (row clock_min_40mv, at least 50) | flip-flop 1's bases, 40 mV in | ckp at 700 mV in | largest of the six, 700 mV in (row clock_max_700mv, at most 150) |
|---|---|---|---|---|---|
| tt | 110.8 mV | 96.2 mV | 98.2 mV | 130.8 mV | 119.5 mV |
| slow_cold | 96.3 mV | 81.6 mV | 83.0 mV | 107.1 mV | 95.3 mV |
| slow_hot | 73.6 mV | 55.3 mV | 56.6 mV | 97.2 mV | 78.9 mV |
| fast_hot | 108.2 mV | 93.7 mV | 95.8 mV | 148.7 mV | 136.0 mV |

The smallest clock keeps 5.3 mV (11 %) above its row at slow_hot, and the largest 14 mV (9 %) below its row at fast_hot. The two ends are tied through the second stage's swing, so more of one costs the other. The clock lines from the limiter to the core (5 fF in the limiter and 10 fF in the top's estimate) cost 5 mV of the smallest clock, and followers at 0.88 mA instead of 1.0 mA would cost 4 mV more (design runs of the limiter with the extracted core, outside the committed benches).

## Levels

Stress bench on the whole circuit, extracted core (`signoff sim signoff/prescaler.toml stress --corner tt,slow_cold,slow_hot,fast_hot -j 4`, which runs every row's settings), limiter devices only:

| condition | worst limiter device | value |
|---|---|---|
| VCE at 3.6 V, slow_cold | first pair | 1.439 V |
| VCE at 3.6 V, fast_hot | first tail | 1.41 V |
| VCE at 3.6 V, 180 uA, slow_cold | first pair | 1.455 V |
| VCE at 3.6 V, 180 uA, fast_hot | first tail | 1.453 V |
| forward VBC at 3.0 V, 125 C, slow_hot | first pair | 227.5 mV |
| forward VBC at 3.0 V, -40 C, slow_cold | first tail | 214.9 mV |
| forward VBC at 3.0 V, -40 C, 220 uA, slow_cold | first tail | 269.0 mV |
| forward VBC at 3.0 V, -40 C, 220 uA, slow_cold | second pair | 247.4 mV |

The worst device of the whole circuit at 3.0 V is in the core in each of these runs (doc/blocks/core.md). The second stage's output followers reach 1.39 V of VCE at 3.0 V, -40 C and up to 225 mV of forward VBC at 3.6 V, 125 C, where no row judges VBC.

## Power

The limiter and the bias block draw 10.4 mA at 3.3 V, 27 C (operating point, schematic): 2 + 2 mA of tails, 2 x 0.5 mA and 2 x 1.0 mA of followers, 1.0 and 0.85 mA of bleed, 0.1 mA for the second stage's reference. div24 at tt gives 116.96 mW for the whole prescaler, against the 113 mW aim (doc/failures/power-second-stage.md).

A lighter clock line does not buy this back. Taking 4 fF off each line's wire estimate gave 3.7 mV more clock at the bases and raised the first-cycle VBC at 3.0 V, -40 C, 220 uA from 318.2 to 319.6 mV (stress bench at that setting, slow_cold, extracted core), so the core's coupling caps keep their bottom plates on the clock lines (doc/failures/core-clock-startup-vbc.md).

## Margins

- Smallest clock 55.3 mV at slow_hot against 50 mV, largest 136.0 mV at fast_hot against 150 mV (clock_swing, extracted core).
- First pair's VCE 1.455 V at 3.6 V with 180 uA (slow_cold), 45 mV under the row.
- First pair's forward VBC at 3.0 V, 125 C 227.5 mV, 72 mV under the row no_saturation_hot. The whole circuit's worst there is M1's data pair (287.9 mV, slow_hot).
