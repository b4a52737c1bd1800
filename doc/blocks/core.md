# Divider core

The core holds three clock follower pairs and six current-mode latches in a twisted ring (M1 S1 M2 S2 M3 S3, with S3 crossed back into M1). M1's track stage is the majority of three equal pairs, D1 = MAJ(Q1, ~Q2, ~Q3). The core is drawn (doc/layout.md), and every figure here comes from its extraction unless it says otherwise.

## Sizing

The drawn core puts 19 to 24 fF of wiring on each slave output, 10 to 12 fF on each master output and 5 to 9 fF on each latch emitter node, three to five times what the first cut's schematic estimated. With the first cut's 159 ohm loads the output RC set the latch delay, and the ring free-ran at 2.85 GHz at slow_cold (doc/failures/core-extracted-too-slow.md). The latches were therefore resized for their wiring rather than for the devices' fT.

| item | latch | latch_fix (M1) | reason |
|---|---|---|---|
| tail | two npn13G2, each over 333 ohm rppd | the same | 0.9 mA each at the density of every other vbt tail, 0.3 V drop |
| tail current | 1.8 mA | 1.8 mA | the loads' RC, not fT, sets the delay |
| loads | 106 ohm rppd, 3 um wide | 115 ohm | dV about 190 mV; M1's larger loads hold its 2:1 votes against an early Q3 at fast_hot (doc/failures/core-mismatch-window.md) |
| common-mode resistor | 27 ohm rsil | 27 ohm rsil | 48 mV at 27 C, less at -40 C where the clock VBC is tight |
| clock devices | one track (with 12 ohm rsil) against two hold | three track against two hold | the hold pair dominates a balanced clock, which sets the free-running frequency |

The clock followers run at 1.2 mA per side (1.76k rppd pull-downs) and share one 55 ohm collector resistor per pair; each drives 17 to 21 fF of clock line and two latches' clock bases. Their coupling caps are 11.5 um square (200 fF).

At 1.8 mA an Nx=1 device runs within 7 % of its peak fT (tables/npn13g2_gm_ft.csv: 309 GHz at 1.2 mA, 329 GHz at 2.0 mA, VCE 0.8 V, 27 C), so more current helps only through the lower load resistance. A trial at 2.4 mA with 80 ohm loads free-ran at 5.3 to 7.2 GHz and cost 9 mW more.

## Results on the extraction

| figure | tt | slow_cold | slow_hot | fast_hot |
|---|---|---|---|---|
| free-running, GHz (row core_free_running: at least 3.8) | 4.85 | 4.36 | 4.07 | 5.55 |
| div24_100mv period error, % | 0.020 | 0.036 | 0.041 | 0.011 |
| div24_40mv period error, %, no samples | 0.023 | 0.038 | 0.042 | 0.013 |
| div30_100mv period error, % | 0.039 | 0.062 | 0.077 | 0.026 |
| start_8_states, input cycles (row: at most 24) | 9.21 | 12.40 | 12.55 | 9.16 |
| ring's own settling, input cycles (row start_core_settle: at most 12) | 6.02 | 6.06 | 6.19 | 5.99 |

These are the k = 1 column of doc/wireload.md (`make wireload`, which runs `signoff sim signoff/prescaler.toml BENCH --corner C -j 1 --samples 0` on the extraction of the layout built from spice/ at that revision). The mismatch samples of div24_40mv and the signed-off figures are in the README's results table.

### Start with mismatch (DR26)

`signoff sim signoff/prescaler.toml start --corner slow_cold --samples 20 -j 3` on the extracted core, from all eight forced states:

| | nominal | 20 mismatch samples |
|---|---|---|
| pins settled (start_8_states), input cycles | 12.40 | 11.28 to 12.43, sigma 0.35 |
| core settled (start_core_settle), input cycles | 6.06 | 6.03 to 6.09, sigma 0.016 |

Every sample corrects itself, with the core's own output settled within 6.1 input cycles. M1's 2:1 votes at VCE near 0.6 V hold under the kit's device mismatch at -40 C.

## Waveforms at slow_hot

At 24 GHz and 40 mV in, slow_hot, the limiter hands the core 37 to 38 mV per side (ckp, ckn) and the followers put 30 mV per side on the clock-pair bases (k2p, k2n), 59 mV differential. Each plain latch output swings 233 mV single-ended, between 2.695 V and 2.929 V at 3.0 V, and divp - divn reaches +-220 mV. M1 swings +-240 mV differential in its two full states and holds +-96 to 116 mV in its four 2:1 states, about 40 % of its full swing, before the next clock phase. The waveforms repeat every 250 ps with no slipped state over the last nanosecond, and the pins swing +-215 mV differential. The latches therefore regenerate fully from a clock of about 60 % of the 50 mV per side the plan budgeted. These traces are from the div24_40mv deck at slow_hot (nominal, no mismatch), the run of doc/wireload.md at k = 1, rerun with ngspice on one thread with the core's labelled nets written out (extracted core).

## Margins

- Free-running: 7 % above the 3.8 GHz row at slow_hot (4.07 GHz), the slowest corner; at fast_hot the ring runs at 5.55 GHz, at the top of the plan's 3.8 to 5.5 GHz window.
- Wiring: with every wiring capacitor of the extraction scaled by k (doc/wireload.md), every row holds at k = 1. At k = 1.5 div30_100mv fails at slow_hot and core_free_running falls to 3.74 GHz at slow_cold and 3.55 GHz at slow_hot. At k = 2, div24_100mv, div24_40mv, div24_duty, start_8_states and start_core_settle fail at slow_hot, div30_100mv at slow_cold and slow_hot, and core_free_running at tt, slow_cold and slow_hot. The margin is therefore less than half the drawn wiring again at the slow corners. From k = 1 to k = 2 the ring's free-running frequency at slow_hot falls by 0.77, so the wiring is about 30 % of each node's capacitance. A faster core does not fix it. At 2.4 mA with 80 ohm loads (121.1 mW) the ring free-runs at 4.27 GHz at slow_hot with the wiring doubled, but at 7.18 GHz at fast_hot with the wiring as drawn, where it slips at 40 mV and from the forced states; 90 ohm loads at 1.8 mA fail at 40 mV at fast_hot the same way, and both fail div30_100mv at slow_hot at k = 2 (doc/failures/core-wiring-margin.md). The margin needs a core whose speed spreads less over the corners, or more clock at the clock-pair bases. The k = 1.5 and k = 2 misses are listed in signoff/pending.
- Start: the ring corrects itself within 6.2 input cycles at every corner, against the 12 cycle row, and within 6.1 cycles on all 20 mismatch samples at slow_cold.
- M1: its data pairs reach 293.3 mV of forward VBC at 220 uA, 3.0 V, -40 C (slow_cold) and 301.6 mV at the crossing of bcs bipolars with wcs resistors, listed in signoff/pending (doc/failures/core-m1-vbc-crossing.md).
