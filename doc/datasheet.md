# Divide-by-6 static ECL prescaler, IHP SG13G2

Hard IP for a 24 GHz FMCW radar synthesizer: it takes the VCO's differential sine and hands one sixth of its frequency, 4 GHz, to the on-chip synthesizer. The divider is synchronous and static, three master-slave ECL flip-flops of npn13G2 in a twisted ring of six current-mode latches. The first master's track stage is a majority of three pairs, D1 = MAJ(Q1, ~Q2, ~Q3), so the unused 010/101 loop falls into the divide-by-6 cycle within one clock and the ring needs no reset.

Every figure below is tagged with its view and names the run that made it:

- **extracted**: the divider core is its drawn layout's C-only extraction; the limiter, output buffer and bias are schematics with their wire-load estimates. Sign-off figures come from `signoff run signoff/prescaler.toml` in the clean-clone CI run of commit 1d4971d (the CI run) and give the worst of the four corners.
- **schematic**: every block is its schematic with wire-load estimates (`--schematic`), or a block bench on schematics alone.
- **model**: the real-number model (model/prescaler.sv, doc/model.md), with its parameters from the block benches at the same corner.

## Block diagram

```
 inp/inn --cap_cmim--> LIMITER, two stages --ckp/ckn--> [ DIVIDER CORE, drawn                                   ] --divp/divn--> OUTBUF --> outp/outn
  (50 ohm per side)     4+4 Nx=1 pair, rsil loads,       cap_cmim --> FOLLOWERS --> six LATCHES (twisted ring)              EF1, EF2, DC      100 ohm || 50 fF
                        0.5 mA EFs, cap_cmim,            (one pair per flip-flop,   M1* S1 M2 S2 M3 S3                      level shift,
                        2+2 Nx=1 pair, rppd loads,        flip-flop 1's at 1.25 mA, * majority gate in M1                   diff pair
                        1.0 mA EFs                        the others at 0.8 mA)
 iref --> BIAS: beta-helper mirror gives vbt (every tail), dividers with Vbe diodes give vfb (followers) and vin (limiter bases)
```

## Pins

| pin | direction | function |
|---|---|---|
| vcc | supply | 3.0 to 3.6 V |
| gnd | supply | ground and substrate |
| inp, inn | input | VCO sine, differential, AC-coupled on chip through cap_cmim; driven from 50 ohm per side |
| outp, outn | output | divided clock, DC-coupled, for 100 ohm differential in parallel with 50 fF |
| iref | input | reference current into the bias mirror, 200 uA nominal |

### Connecting the IP

These come from the pins and output_edges benches (`signoff sim signoff/prescaler.toml pins output_edges --corner tt,slow_cold,slow_hot,fast_hot -j 2`, extracted core, 200 uA). Return loss is per side into 50 ohm, with the other side driven in antiphase. The output figures are at 24 GHz, 100 mV in, into 100 ohm in parallel with 50 fF, with rise and fall from 20 to 80 % of the differential swing.

| figure | tt | slow_cold | slow_hot | fast_hot |
|---|---|---|---|---|
| input return loss at 24 GHz | 0.46 dB | 0.50 dB | 0.72 dB | 0.42 dB |
| input return loss at 30 GHz | 0.59 dB | 0.65 dB | 0.87 dB | 0.52 dB |
| input impedance per side at 24 GHz | 10.6 - j131 ohm | 10.7 - j126 ohm | 14.6 - j122 ohm | 10.5 - j139 ohm |
| iref pin voltage at 180, 200, 220 uA | 1.946, 1.991, 2.036 V | 2.096, 2.142, 2.188 V | 1.862, 1.918, 1.974 V | 1.725, 1.770, 1.815 V |
| output common mode at rest | 2.425 V | 2.147 V | 2.067 V | 2.705 V |
| output common mode, dividing | 2.419 V | 2.141 V | 2.063 V | 2.701 V |
| output rise, 20 to 80 % | 12.8 ps | 16.5 ps | 18.9 ps | 11.9 ps |
| output fall, 20 to 80 % | 13.0 ps | 16.7 ps | 19.1 ps | 12.2 ps |

The input is a small capacitive load (the cap_cmim and the first pair's bases), so it reflects almost all of a 50 ohm source's power. A matched VCO buffer needs its own termination on the radar chip. The output common mode follows VCC, so the synthesizer's input must take 2.0 to 2.8 V.

## Operating conditions

| item | range | basis |
|---|---|---|
| supply | 3.0 to 3.6 V | every row at its corners: tt 3.3 V, slow_cold and slow_hot 3.0 V, fast_hot 3.6 V, and vce_max at 3.6 V on all four |
| temperature | -40 to 125 C | slow_cold at -40 C, slow_hot and fast_hot at 125 C |
| process | tt, and ss with wcs bipolars, resistors and caps, ff with bcs | the corners of signoff/prescaler.limits.toml |
| reference current | 180 to 220 uA, with one miss | reference_tolerance_vce (at 180 uA, 3.6 V) 1.4546 V at slow_cold, 180 uA, and reference_tolerance_vbc (at 220 uA, 3.0 V, -40 C) 318.2 mV at slow_cold, 220 uA against 300 mV, not met (extracted, stress bench, CI run) |
| supply ramp | 0 to VCC in 1 us or longer | a faster ramp lifts the limiter's input pair above VCE 1.5 V for a few ns after VCC arrives, because its bases lag VCC through vin's divider and the 6 kohm base feeds while its collectors follow VCC at once. No ramp is simulated in the project (the stress benches start from the operating point). |

At 220 uA, 3.0 V and -40 C the clock devices of M2 and M3 are forward biased by up to 318 mV in the first input cycle of a 700 mV input, while the ring leaves its mid-swing start (doc/failures/core-clock-startup-vbc.md). At 200 uA the same run stays at 277.29 mV at slow_cold (at most 300 mV). With bcs bipolars against wcs resistors and caps the same case reaches 332 mV, and forward VBC at 3.0 V, 125 C reaches 311.02 mV (`make crossings`, doc/crossings.md, extracted).

## Division

| figure | value | view, run |
|---|---|---|
| period error, 24 GHz, 100 mV (div24_100mv) | 0.0538 % at slow_hot (at most 5 %) | extracted, CI run |
| duty cycle, 24 GHz, 100 mV (div24_duty) | 49.774 % at fast_hot (45 to 55 %) | extracted, CI run |
| output amplitude, 24 GHz, 100 mV (div24_vout) | 208.37 mV at slow_hot (at least 150 mV) | extracted, CI run |
| period error, 24 GHz, 40 mV (div24_40mv) | 0.0497 % at slow_hot (at most 5 %) | extracted, CI run |
| period error, 24 GHz, 40 mV, 20 mismatch samples per corner (div24_40mv_mismatch) | 0.0618 % at slow_hot, sample 5; all 80 samples divide (at most 5 %) | extracted, CI run |
| period error, 30 GHz, 100 mV (div30_100mv) | 0.1083 % at slow_hot (at most 5 %) | extracted, CI run |
| input cycles to divide from any of the 8 flip-flop states, at the pins (start_8_states) | 15.74 input cycles at slow_hot (at most 24) | extracted, CI run |
| the same in the core's own output (start_core_settle) | 6.46 input cycles at slow_hot (at most 12) | extracted, CI run |
| period error, 40 GHz, 200 mV (stretch row div40_200mv) | 0.106 % at tt | extracted, CI run |
| period error, 24 GHz, 15 mV (stretch row div24_15mv) | 0.0231 % at tt | extracted, CI run |

At 40 GHz and 200 mV the core divides at tt and fast_hot and not at the slow corners (doc/div40.md, extracted).

## Clock at the core

The limiter has two stages, the second AC-coupled onto its own reference (doc/blocks/limiter.md). The clock amplitude per side at the six latches' clock-pair bases, over 24 GHz at 40 mV and 700 mV in, is held by two project rows on the clock_swing bench:

| figure | value | view, run |
|---|---|---|
| smallest clock per side at 40 mV in (clock_min_40mv, at least 50 mV) | 55.34 mV at slow_hot | extracted, CI run |
| largest clock per side at 700 mV in (clock_max_700mv, at most 150 mV) | 136.03 mV at fast_hot | extracted, CI run |
| limiter gain to ckp at 24 GHz, slow_hot | 15.0 dB, with 19.3 GHz of -3 dB bandwidth | extracted core as its load, limiter_gain bench (doc/blocks/limiter.md) |

## Sensitivity

![minimum input amplitude against frequency](plots/sensitivity.png)

The minimum input amplitude is the smallest differential open-circuit source amplitude at which the output divides by 6 by the rules of prescaler_meas.division, found by bisection in dB to 0.25 dB. The curve is the model's at tt, and the points are the transistors' (`make sensitivity`, doc/sensitivity.md, commit a0a8d40).

| f_in | transistors, schematic | transistors, extracted | model, extracted core |
|---|---|---|---|
| 24 GHz | 3.982 mV | 2.239 mV | 2.065 mV |
| 30 GHz | 3.704 mV | 0.740 mV | 0.459 mV |

The model agrees with the transistors within 0.704 dB at 24 GHz, tt (model_agreement, CI run). At 30 GHz it is 4.16 dB off (model_agreement_30, CI run), against 3 dB, and the row is not met (doc/failures/model-steering-fit-point.md). Its own minimum at 30 GHz is at most 11.049 mV (slow_hot) over the corners (model_sens30, model_curve bench, CI run, model). Through a linear chirp of 22 to 26 GHz in 100 ns at 100 mV the model counts 0 slips (model_chirp, CI run, model), where a slip is any move of an output edge's phase to the source by half an input period.

## Overload

| figure | value | view, run |
|---|---|---|
| period error, 24 GHz, 700 mV (div24_700mv) | 0.0572 % at slow_hot (at most 5 %) | extracted, CI run |
| largest VCE of any npn13G2, 24 GHz, 700 mV, 3.6 V, 200 uA (vce_max) | 1.4389 V at slow_cold (at most 1.5 V) | extracted, CI run, stress bench |
| largest VCE at 4, 8 and 16 GHz, 700 mV, 3.6 V | 1.4765 V (slow_hot, 4 GHz) | extracted, `make stress-sweep` with gear integration (doc/stress_sweep.md) |
| largest forward VBC, 3.0 V, -40 C, 200 uA (no_saturation) | 277.29 mV at slow_cold (at most 300 mV) | extracted, CI run, stress bench |
| largest forward VBC, 3.0 V, 125 C, 200 uA (no_saturation_hot) | 287.88 mV at slow_hot (at most 300 mV) | extracted, CI run, stress bench |
| largest VCE of the bias block's mirror and diodes at 3.6 V (bias_devices_vce) | 1.380 V at fast_hot (at most 1.5 V) | schematic (bias_levels bench on the bias block), CI run |

## Output

![output amplitude and duty cycle against frequency](plots/output.png)

The output is DC-coupled and right from the first core edge. Into 100 ohm in parallel with 50 fF at 100 mV in, tt (`make output-sweep`, doc/output_sweep.md, commit a0a8d40):

| f_in (GHz) | 4 | 8 | 12 | 16 | 20 | 24 | 28 | 30 | 32 |
|---|---|---|---|---|---|---|---|---|---|
| output amplitude (mV), extracted | 241.05 | 235.98 | 233.07 | 231.57 | 230.47 | 229.45 | 228.1 | 227.29 | 226.56 |
| duty cycle (%), extracted | 49.967 | 49.934 | 49.906 | 49.884 | 49.86 | 49.837 | 49.812 | 49.797 | 49.776 |
| output amplitude (mV), model | 234.9 | 226.5 | 221.3 | 218.1 | 216 | 214.5 | 213.4 | 212.9 | 212.5 |

The model's buffer carries its level shift's zero and pole, and stays within 0.59 dB of the transistors.

## Power

| figure | value | view, run |
|---|---|---|
| supply power at 3.3 V, 27 C, typical, 200 uA (power) | 116.963 mW (at most 125 mW) | extracted, CI run |
| bias loop phase margin (bias_stability) | 71.38 deg at fast_hot (at least 60 deg) | extracted, CI run |

## Noise

No estimate of the shipped circuit's additive jitter or phase-noise floor has been made. The method, an estimate from .noise and the clock's slope because ngspice has no periodic noise analysis, is described in doc/noise.md (`make noise`).

## Layout

![divider core layout](layout.png)

The divider core (three clock follower pairs and six latches) measures 106.3 um by 117.0 um, 12433 um2 (`signoff run signoff/core.toml`, CI run), against 120 um by 120 um. It is drawn by layout/divcore.py from the kit's npn13G2 and ptap1 cells and its rppd, rsil and cap_cmim PCells (`make layout`, doc/layout.md), and passes drc, lvs and pex. The limiter, output buffer and bias are not drawn.
