# Limiter

The limiter squares the VCO sine into the clock for the core. A pair of four Nx=1 npn13G2 per side over four degenerated vbt tails switches 2 mA into rsil loads, and two followers per side drive the core's three follower pairs. This note covers the pair's common-mode drop and its bleed, which were resized for power. Gain, bandwidth and the clock window are in doc/failures/limiter-gain-bandwidth.md and limiter-clock-window.md and did not change.

## With the drawn core as its load

Block benches with the extracted core as the limiter's load (`signoff sim signoff/prescaler.toml limiter_gain --corner C -j 1`, and limiter_swing):

| corner | gain at 1 GHz | gain at 24 GHz, to k1p, k1n | -3 dB bandwidth | ckp, ckn at 40 mV in | k1p at 40 mV in | k1p at 700 mV in | largest VCE | largest forward VBC |
|---|---|---|---|---|---|---|---|---|
| tt | 10.9 dB | 6.9 dB | 26.9 GHz | 51.4 mV | 43.5 mV | 94.8 mV | 1.333 V | 207.6 mV |
| slow_cold | 10.8 dB | 6.3 dB | 26.1 GHz | 49.3 mV | 40.4 mV | 75.9 mV | 1.342 V | 234.3 mV |
| slow_hot | 12.1 dB | 3.6 dB | 17.3 GHz | 40.7 mV | 30.2 mV | 81.4 mV | 1.203 V | 384.7 mV |
| fast_hot | 10.5 dB | 6.7 dB | 26.8 GHz | 49.9 mV | 42.5 mV | 115.4 mV | 1.408 V | 207.2 mV |

The clock figures are per side, at the core's inputs (ckp, ckn) and at the first follower pair's clock-pair base (k1p), over the last nanosecond of a 2 ns run. The VCE and VBC columns are of the limiter's devices at the corner's own supply and temperature, so the slow_hot VBC is at 3.0 V, 125 C; the rows judge 3.6 V for VCE and 3.0 V, -40 C for VBC (doc/crossings.md and the stress bench). At slow_hot the bandwidth falls to 17.3 GHz, and the clock-pair bases get 30 mV per side for 40 mV in against the 50 mV the plan budgeted, which is where div24_40mv_mismatch misses (doc/failures/core-mismatch-window.md). The sections below are of the first cut's resizing for power, on a schematic core.

## Common-mode drop

The pair's collectors must follow vin (0.5 VCC + 0.5 Vbe), so the drop from VCC to the load top must rise from about 0.6 V at 3.0 V to 0.8 V at 3.6 V (-40 C, wcs). The first cut made the slope with a bleed of two diodes and 177 ohm under a 97 ohm common-mode resistor, which drew 3.5 mA at tt (limiter-cm-bleed.md).

The tail and follower currents (about 3.5 to 4.3 mA) now drop 0.59 V on their own in a 140 ohm resistor at 3.0 V, -40 C (wcs), so the bleed is needed only for the slope. It starts at about 2.6 Vbe, which puts its knee just under the load top at 3.0 V. Two Vbe multipliers of 1.32 in series with 242 ohm make the knee, because one multiplier of 2.6 would carry 2.4 V across its own collector and emitter at -40 C (see doc/failures/limiter-bleed-knee.md).

```
 vcc --140--+-- top (600 fF to vcc) -- rsil loads -- pair ... 
            +--242-- bl1 --[Q, 995/3153]-- bl2 --[Q, 995/3153]-- gnd
```

| case (models, temp, VCC) | top - vin, first cut | top - vin, now | bleed, first cut | bleed, now |
|---|---|---|---|---|
| wcs, -40 C, 3.0 V | 0.468 V | 0.466 V | 2.12 mA | 0.41 mA |
| wcs, -40 C, 3.6 V | 0.564 V | 0.565 V | 3.58 mA | 1.26 mA |
| typ, 27 C, 3.3 V | 0.520 V | 0.528 V | 3.52 mA | 1.20 mA |
| wcs, 125 C, 3.0 V | 0.503 V | 0.485 V | 2.78 mA | 0.94 mA |
| bcs, 125 C, 3.6 V | 0.566 V | 0.568 V | 5.43 mA | 2.44 mA |
| bcs, -40 C, 3.0 V | 0.458 V | 0.487 V | 2.77 mA | 0.57 mA |

These are operating points of the limiter with the bias block and 50 ohm inputs (ngspice op runs outside the committed benches, schematic). The knee's temperature slope is steeper than the old diodes', so the top sits 18 to 21 mV lower at 125 C with wcs models. That only lowers the off device's VCE there.

## Levels at 700 mV in

limiter_swing (schematic, core as the load), worst limiter device over the run, first cut against now:

| condition | first cut | now | device |
|---|---|---|---|
| VCE at 3.6 V, tt | 1.372 V | 1.376 V | pair |
| VCE at 3.6 V, slow_cold | 1.442 V | 1.443 V | pair |
| VCE at 3.6 V, slow_hot | 1.326 V | 1.303 V | pair, tail |
| VCE at 3.6 V, fast_hot | 1.433 V | 1.433 V | tail |
| VBC at 3.0 V, -40 C, tt | 204.6 mV | 192.3 mV | pair |
| VBC at 3.0 V, -40 C, slow_cold and slow_hot | 244.5 mV | 246.6 mV | pair |
| VBC at 3.0 V, -40 C, fast_hot | 158.8 mV | 132.7 mV | tail |

Commands: `signoff sim signoff/prescaler.toml limiter_swing --corner C --at vdd=3.6`, and `--at vdd=3.0 --at temp=-40` for VBC. The multipliers sit at VCE 1.10 to 1.24 V with their base-collector reverse biased (stress, whole circuit). The whole-circuit stress runs give vce_max 1.4346 V (limiter pair, slow_cold at 3.6 V) and 1.4299 V (limiter tail, fast_hot), as before.

## Clock at the core

| corner | core_40mv_mv, first cut | now | core_700mv_mv, first cut | now |
|---|---|---|---|---|
| tt | 48.127 | 48.152 | 117.183 | 117.262 |
| slow_cold | 47.678 | 47.663 | 98.438 | 98.338 |
| slow_hot | 36.043 | 35.892 | 109.250 | 108.385 |
| fast_hot | 44.570 | 44.575 | 135.531 | 135.543 |

(`signoff sim signoff/prescaler.toml limiter_swing --corner C`, schematic.) The 40 mV clock is 0.15 mV smaller at slow_hot and 0.015 mV smaller at slow_cold, and the 700 mV clock is 0.08 mV larger at tt and 0.01 mV larger at fast_hot. These are misses of the rule that neither may move the wrong way, though at most 0.4 %. The slow_hot loss follows the lower top at 125 C, where the on device is deeper in saturation.

## Margins

- The pair's VBC at 3.0 V, -40 C (wcs) is 246.6 mV, 3 mV under the 250 mV aim and 53 mV under the row.
- The pair's VCE at 3.6 V, -40 C (wcs) is 1.443 V, 57 mV under the row, and the tail's at fast_hot 1.433 V.
- The bleed saves 2.3 mA at tt. div24 at tt gives 88.65 mW for the whole prescaler with the new output buffer, against 96.9 mW before.
