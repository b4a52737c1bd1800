# Bias

The bias block turns the 200 uA reference into three levels: vbt for every tail, vfb for the clock followers and vin for the limiter bases. vbt comes from an npn mirror with 2.0k of degeneration and a beta helper, and vfb and vin come from resistor dividers with Vbe diodes, decoupled by cap_cmim. The sizing reasons are in spice/bias.spice and doc/failures/bias-*.md.

## Levels tilted with temperature

The tails saturate at 3.0 V, -40 C and approach VCE 1.5 V at 3.6 V, 125 C, so a fixed divider ratio cannot give them room at both ends (doc/failures/bias-vfb-linear-divider.md). Three resistors of opposite temperature coefficient tilt the levels instead:

- a quarter of the mirror's degeneration is rsil (0.50k of 2.0k), so vbt sits 16 mV lower at -40 C (wcs) and 20 to 35 mV higher at 125 C than with rppd alone;
- the vfb divider's top is rsil and half its bottom rhigh, so its ratio a is 0.77 at -40 C (wcs), 0.70 at 27 C and 0.61 at 125 C (bcs), and vfb rises 64 mV at 3.0 V, -40 C against the old divider and 27 mV at 3.6 V, 125 C;
- 4 % of the vin divider's top is rsil, which lifts vin 6 mV at 3.0 V, -40 C and lowers it 5 mV at 3.6 V, 125 C, both away from the limiter tail's limits.

| corner | VCC | vbt | vfb | vin | one buffer tail |
|---|---|---|---|---|---|
| tt, 27 C | 3.3 V | 1.1832 V | 3.0566 V | 2.0593 V | 1.185 mA |
| slow_cold, -40 C | 3.0 V | 1.2667 V | 2.9059 V | 1.9420 V | 1.154 mA |
| slow_hot, 125 C | 3.0 V | 1.1821 V | 2.6960 V | 1.8437 V | 1.268 mA |
| fast_hot, 125 C | 3.6 V | 1.0687 V | 3.0934 V | 2.1580 V | 1.213 mA |

Command: `signoff sim signoff/prescaler.toml bias_levels --corner C --at vdd=V -j 1` (the bias block's schematic, with the extracted core as a load). The project row bias_devices_vce (largest VCE of a bias device at 3.6 V) gives 1.384 V at fast_hot, on the helper.

## Reference tolerance

vbt is Vbe plus the reference current times the degeneration, so a reference 10 % high lifts vbt about 40 mV and every vbt tail moves toward saturation with it. The stress bench takes the reference current from SIGNOFF_IREF, and two project rows hold its figures at 180 and 220 uA: reference_tolerance_vbc (forward VBC at 3.0 V, -40 C, slow_cold) and reference_tolerance_vce (VCE at 3.6 V, slow_cold and fast_hot). With the tilted levels, the stress bench on the extracted core gives:

| run | 180 uA | 200 uA | 220 uA |
|---|---|---|---|
| forward VBC at 3.0 V, -40 C, slow_cold | 235.7 mV | 263.1 mV | 293.3 mV |
| VCE at 3.6 V, slow_cold | 1.4458 V | 1.4349 V | 1.4222 V |
| VCE at 3.6 V, fast_hot | 1.4488 V | 1.4043 V | 1.3600 V |

These are the slow_3v6_cold and fast_3v0_hot runs of doc/crossings.md, whose stress rows run at the rows' own supply, temperature and reference (`signoff sim build/crossings/prescaler.toml stress --corner C -j 1`). The worst forward VBC at 220 uA is on M1's data pairs, whose 115 ohm loads store a large swing (doc/failures/core-mismatch-window.md); at the crossing of fast bipolars with slow resistors it is 301.6 mV, 1.6 mV over (doc/failures/core-m1-vbc-crossing.md).

The tails are not independent of the reference current's value: vbt still carries the reference times the degeneration, which keeps the tail currents within 5 % over the resistor corners. A vbt made only from Vbe, VCC and resistor ratios would not follow the rppd corner and would move the tail currents by about 10 %. The tilt gives the tails the room to take the 10 % reference error instead.
