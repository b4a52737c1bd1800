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

The clock followers of flip-flops 2 and 3 run at 0.8 mA per side (2.62k rppd pull-downs) and share one 82 ohm collector resistor per pair. Flip-flop 1's branch drives five clock bases against three, and at 0.8 mA its clock was 0.9 dB under the others at 24 GHz, slow_hot (limiter_gain with the extracted core), so its own pair (follower_fix) runs at 1.25 mA with 1.67k pull-downs and a 55 ohm collector resistor. Its clock-pair bases then get 56.6 mV per side for 40 mV in against 55.3 mV for the smallest of the others (clock_swing, slow_hot, extracted core). Each follower drives 17 to 21 fF of clock line. Their coupling caps are 11.5 um square (200 fF).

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

With the two-stage limiter, 0.8 mA clock followers and flip-flop 1's 1.25 mA pair (`signoff sim signoff/prescaler.toml BENCH --corner C -j 4`, extracted core):

| figure | tt | slow_cold | slow_hot | fast_hot |
|---|---|---|---|---|
| free-running, GHz (core_free) | 4.86 | 4.37 | 4.07 | 5.55 |
| div24_100mv period error, % | 0.0246 | 0.0439 | 0.0538 | 0.0132 |
| div24_40mv, 20 mismatch samples, worst period error, % | 0.028 | 0.0532 | 0.0618 | 0.015 |
| div24_700mv period error, % | | 0.0445 | 0.0572 | 0.0141 |
| div30_100mv period error, % | | 0.0789 | 0.1083 | 0.0291 |

The drawn core alone (`signoff sim signoff/core.toml core --corner slow_hot`) divides with 0.0037 % error.

### Start with mismatch (DR26)

`signoff sim signoff/prescaler.toml start --corner slow_cold --samples 20 -j 3` on the extracted core, from all eight forced states:

| | nominal | 20 mismatch samples |
|---|---|---|
| pins settled (start_8_states), input cycles | 12.40 | 11.28 to 12.43, sigma 0.35 |
| core settled (start_core_settle), input cycles | 6.06 | 6.03 to 6.09, sigma 0.016 |

Every sample corrects itself, with the core's own output settled within 6.1 input cycles. M1's 2:1 votes at VCE near 0.6 V hold under the kit's device mismatch at -40 C.

## Waveforms at slow_hot

At 24 GHz and 40 mV in, slow_hot, on mismatch sample 5 (the slowest-settling sample of `signoff sim signoff/prescaler.toml div24_40mv --corner slow_hot --samples 20`, extracted core, rerun with ngspice on one thread with the core's labelled nets written out), over the last nanosecond:

| net | amplitude per side | differential |
|---|---|---|
| ckp, ckn (limiter output) | 74.1 mV | |
| k1p, k1n (flip-flop 1) | 57.1, 55.5 mV | 107.2 mV |
| k2p, k2n | 55.9, 55.8 mV | 105.8 mV |
| k3p, k3n | 56.2, 52.3 mV | 103.9 mV |

M1 swings -259 to +256 mV differential in its full states and holds 94 to 101 mV in its 2:1 states before the next clock phase. The other latches swing +-216 to +-231 mV differential, each output between about 2.68 V and 2.93 V at 3.0 V. The clock is now above the plan's 50 mV per side at every base, against 30 mV with one limiter stage, and every one of the 20 samples divides with 0.0618 % at worst.

## Margins

- Free-running: 7 % above the 3.8 GHz row at slow_hot (4.07 GHz), the slowest corner; at fast_hot the ring runs at 5.55 GHz, at the top of the plan's 3.8 to 5.5 GHz window.
- Wiring: with every wiring capacitor of the extraction scaled by k (doc/wireload.md), every row holds at k = 1. At k = 1.5 div30_100mv fails at slow_hot and core_free_running falls to 3.74 GHz at slow_cold and 3.55 GHz at slow_hot. At k = 2, div24_100mv, div24_40mv, div24_duty, start_8_states and start_core_settle fail at slow_hot, div30_100mv at slow_cold and slow_hot, and core_free_running at tt, slow_cold and slow_hot. The margin is therefore less than half the drawn wiring again at the slow corners. From k = 1 to k = 2 the ring's free-running frequency at slow_hot falls by 0.77, so the wiring is about 30 % of each node's capacitance. A faster core does not fix it. At 2.4 mA with 80 ohm loads (121.1 mW) the ring free-runs at 4.27 GHz at slow_hot with the wiring doubled, but at 7.18 GHz at fast_hot with the wiring as drawn, where it slips at 40 mV and from the forced states; 90 ohm loads at 1.8 mA fail at 40 mV at fast_hot the same way, and both fail div30_100mv at slow_hot at k = 2 (doc/failures/core-wiring-margin.md). The margin needs a core whose speed spreads less over the corners, or more clock at the clock-pair bases. The k = 1.5 and k = 2 misses are listed in signoff/pending.
- Start: the ring corrects itself within 6.2 input cycles at every corner, against the 12 cycle row, and within 6.1 cycles on all 20 mismatch samples at slow_cold. With the two-stage limiter, start at slow_cold gives 11.54 input cycles at the pins and 6.3 for the core.
- Clock: 55.3 mV per side at the smallest clock-pair base for 40 mV in (slow_hot) and 136.0 mV at the largest for 700 mV in (fast_hot), clock_swing on the extraction. The first clock cycle of the stress run takes M3's clock devices to 318.2 mV of forward VBC at 220 uA, slow_cold, over the reference_tolerance_vbc row (doc/failures/core-clock-startup-vbc.md).
- M1's loads stay at 115 ohm. 106 and 110 ohm each let one fast_hot sample divide by 5 at 40 mV (doc/failures/core-m1-loads-firm-clock.md).
- M1: its data pairs reach 293.3 mV of forward VBC at 220 uA, 3.0 V, -40 C (slow_cold) and 301.6 mV at the crossing of bcs bipolars with wcs resistors, listed in signoff/pending (doc/failures/core-m1-vbc-crossing.md).
