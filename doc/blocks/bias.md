# Bias

The bias block turns the 200 uA reference into three levels: vbt for every tail, vfb for the clock followers and vin for the limiter bases. vbt comes from an npn mirror with 2.0k of rppd degeneration and a beta helper, and vfb and vin come from resistor dividers with Vbe diodes, decoupled by cap_cmim. The circuit is unchanged in this revision, and the sizing reasons are in spice/bias.spice and doc/failures/bias-*.md.

## Levels

| corner | vbt | vfb | vin | tail current |
|---|---|---|---|---|
| tt, 3.3 V, 27 C | 1.1822 V | 2.975 V | 2.057 V | 1.181 mA |
| slow_cold, 3.0 V, -40 C | 1.2827 V | 2.844 V | 1.936 V | 1.200 mA |
| slow_hot, 3.0 V, 125 C | 1.1477 V | 2.688 V | 1.851 V | 1.168 mA |
| fast_hot, 3.6 V, 125 C | 1.0487 V | 3.069 V | 2.163 V | 1.144 mA |

Command: `signoff sim signoff/prescaler.toml bias_levels --corner C --at vdd=V` (schematic). vbt does not move with VCC. The bias bench gives 69.8 to 76.0 degrees of phase margin (fast_hot lowest) with the new output buffer and limiter as loads, and bias_levels gives the largest bias device VCE as 1.412 V at fast_hot, 3.6 V.

## Reference tolerance

vbt is Vbe plus the reference current times the 2.0k degeneration (0.37 V). With the reference 10 % high, vbt rises by 40 mV and every vbt tail moves toward saturation with it. The stress bench takes the reference current from SIGNOFF_IREF, and two project rows hold the stress figures at 180 and 220 uA (reference_tolerance_vbc, reference_tolerance_vce).

| run | 180 uA | 200 uA | 220 uA |
|---|---|---|---|
| forward VBC at 3.0 V, -40 C, slow_cold | 225.7 mV | 274.7 mV | 323.6 mV (latch tail, over 300) |
| VCE at 3.6 V, fast_hot | 1.4722 V | 1.4299 V | 1.4029 V |
| VCE at 3.6 V, slow_cold | 1.4461 V | 1.4346 V | 1.4250 V |

Command: `signoff sim signoff/prescaler.toml stress --corner slow_cold,fast_hot --at iref=180u,220u` (schematic, 700 mV at 24 GHz). The 220 uA row is a listed miss in signoff/pending.

We did not find a bias that keeps vbt within 10 mV of today at every corner and still makes the tails independent of the reference. The tail current is (vbt - Vbe)/Re with Re of rppd. Today vbt carries the reference current times rppd, so the tail current holds within 5 % over the res corners (1.144 to 1.200 mA), and vbt itself moves by +47 mV (wcs) and -45 mV (bcs) against typical. A vbt that ignores the reference can only be built from Vbe, VCC and resistor ratios, none of which follows the rppd corner, so it would sit about 37 mV away from today's vbt at slow and fast corners and move the tail currents by 10 %. Splitting the drop between the reference and such a term trades the two: a quarter of it from a ratio keeps vbt within about 9 mV of today but still lets it rise 31 mV at 220 uA, which leaves the latch tails near 310 mV. What remains open:

- a temperature-flat, ratio-based part of the drop (a small bandgap-type cell) to cover the quarter of vbt that can move off the reference;
- vfb and vin that rise with the reference current, so the tails' collectors follow vbt. A resistor divider can carry at most its own weight (0.4) of such a term, and each 10 mV it carries moves the clock pairs and the limiter pair by the same amount;
- more room under the latch tails in the core itself, which is being resized for speed at the same time.
