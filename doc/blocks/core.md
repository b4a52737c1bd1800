# Divider core

The core holds three clock follower pairs and six current-mode latches in a twisted ring (M1 S1 M2 S2 M3 S3, with S3 crossed back into M1). M1's track stage is the majority of three equal pairs, D1 = MAJ(Q1, ~Q2, ~Q3). The core is drawn (doc/layout.md), and every figure here comes from its extraction unless it says otherwise.

## Sizing

The drawn core puts 19 to 24 fF of wiring on each slave output, 10 to 12 fF on each master output and 5 to 9 fF on each latch emitter node, three to five times what the first cut's schematic estimated. With the first cut's 159 ohm loads the output RC set the latch delay, and the ring free-ran at 2.85 GHz at slow_cold (doc/failures/core-extracted-too-slow.md). The latches were therefore resized for their wiring rather than for the devices' fT.

| item | latch | latch_fix (M1) | reason |
|---|---|---|---|
| tail | two npn13G2, each over 333 ohm rppd | the same | 0.9 mA each at the density of every other vbt tail, 0.3 V drop |
| tail current | 1.8 mA | 1.8 mA | the loads' RC, not fT, sets the delay |
| loads | 106 ohm rppd, 3 um wide | 95 ohm | dV about 190 mV (171 mV in M1, whose five clock devices pull its outputs further) |
| common-mode resistor | 27 ohm rsil | 27 ohm rsil | 48 mV at 27 C, less at -40 C where the clock VBC is tight |
| clock devices | one track (with 12 ohm rsil) against two hold | three track against two hold | the hold pair dominates a balanced clock, which sets the free-running frequency |

At 1.8 mA an Nx=1 device runs within 7 % of its peak fT (tables/npn13g2_gm_ft.csv: 309 GHz at 1.2 mA, 329 GHz at 2.0 mA, VCE 0.8 V, 27 C), so more current helps only through the lower load resistance. A trial at 2.4 mA with 80 ohm loads free-ran at 5.3 to 7.2 GHz and cost 9 mW more.

## Results on the extraction

| figure | tt | slow_cold | slow_hot | fast_hot | bench |
|---|---|---|---|---|---|
| free-running, GHz (row: at least 3.8) | 4.94 | 4.43 | 4.20 | 5.70 | core_free |
| core supply, mA | 15.9 | 15.3 | 14.9 | 16.5 | core_free |
| div30 period error, % | 0.040 | | 0.100 | 0.027 | div30 |
| div24_40mv period error, % | | | 0.039 | | div24_40mv, no samples |
| core_div24 period error, % | 0.003 | | 0.005 | | core (signoff/core.toml) |
| ring's own settling, input cycles (row: at most 12) | | 6.09 | 6.20 | | start |

Each figure is from `signoff sim signoff/prescaler.toml BENCH --corner C -j 1` (or signoff/core.toml for core) on the extraction of the layout built from spice/ at that revision.

## Waveforms at slow_hot

At 24 GHz and 40 mV in, slow_hot, the limiter hands the core 33 mV per side (ckp, ckn) and the followers put 25 mV per side on the clock-pair bases (k2p, k2n). Each latch output swings 213 mV single-ended between 2.72 V and 2.93 V at 3.0 V, with flat tops and no sign of a slipped state, and the output pins swing 200 mV differential. The latches therefore regenerate fully from a clock about half the 50 mV per side that the plan budgeted, which is where the margin at 40 mV comes from. These traces are from the div24_40mv deck at slow_hot with the core's inner nets saved (extracted).

## Margins

- Free-running: 10 % above the 3.8 GHz row at slow_hot, the slowest corner. The ring runs 0.2 GHz above the plan's 5.5 GHz at fast_hot, as the first cut did.
- Wiring: with every wiring capacitor of the extraction scaled by k, the rows that depend on speed are recorded in doc/wireload.md. The design holds at the extraction (k = 1) and fails at k = 2 at slow_hot. Tolerating twice the drawn wiring would need about three times the tail current, which the 125 mW power row does not allow.
- Start: the ring corrects itself within 6.2 input cycles at every corner run, against the 12 cycle row.
