# Divide-by-6 static ECL prescaler, IHP SG13G2

Hard IP for a 24 GHz FMCW radar synthesizer: it takes the VCO's differential sine and hands one sixth of its frequency, 4 GHz, to the on-chip synthesizer. The divider is synchronous and static, three master-slave ECL flip-flops of npn13G2 in a twisted ring of six current-mode latches. The first master's track stage is a majority of three pairs, D1 = MAJ(Q1, ~Q2, ~Q3), so the unused 010/101 loop falls into the divide-by-6 cycle within one clock and the ring needs no reset.

Every figure below is tagged with its view and names the run that made it:

- **extracted**: the divider core is its drawn layout's C-only extraction; the limiter, output buffer and bias are schematics with their wire-load estimates. Sign-off figures come from `signoff run signoff/prescaler.toml` in the CI run of commit 8b6faba and give the worst of the four corners.
- **schematic**: every block is its schematic with wire-load estimates (`--schematic`).
- **model**: the real-number model (model/prescaler.sv, doc/model.md), with its parameters from the block benches at the same corner.
- **estimate**: from .noise and a transient slope (doc/noise.md).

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

## Operating conditions

| item | range | basis |
|---|---|---|
| supply | 3.0 to 3.6 V | every row at its corners: tt 3.3 V, slow_cold and slow_hot 3.0 V, fast_hot 3.6 V, and vce_max at 3.6 V on all four |
| temperature | -40 to 125 C | slow_cold at -40 C, slow_hot and fast_hot at 125 C |
| process | tt, and ss with wcs bipolars, resistors and caps, ff with bcs | the corners of signoff/prescaler.limits.toml |
| reference current | 180 to 220 uA | reference_tolerance_vbc (293.3 mV at 220 uA, 3.0 V, -40 C, slow_cold) and reference_tolerance_vce (1.4488 V at 180 uA, 3.6 V, fast_hot), extracted, CI run |

One crossing outside the corners misses: with bcs bipolars against wcs resistors and caps, 220 uA, 3.0 V and -40 C, M1's data pairs reach 301.6 mV of forward VBC against 300 mV (`make crossings`, doc/crossings.md, extracted).

## Division

| figure | value | where | view, run |
|---|---|---|---|
| period error, 24 GHz, 100 mV | 0.0407 % at slow_hot (at most 5 %) | | extracted, CI run |
| duty cycle, 24 GHz, 100 mV | 49.76 % at slow_hot (45 to 55 %) | | extracted, CI run |
| output amplitude, 24 GHz, 100 mV | 215.8 mV at slow_hot (at least 150 mV) | | extracted, CI run |
| period error, 24 GHz, 40 mV | 0.0415 % at slow_hot (at most 5 %) | | extracted, CI run |
| period error, 30 GHz, 100 mV | 0.0766 % at slow_hot (at most 5 %) | | extracted, CI run |
| settling from any of the 8 flip-flop states, 24 GHz | 12.55 at slow_hot input cycles (at most 24) | | extracted, CI run |
| period error, 40 GHz, 200 mV | 0.0817 % | tt | extracted, CI run (stretch row) |
| period error, 24 GHz, 15 mV | 0.0254 % | tt | extracted, CI run (stretch row) |

With 20 mismatch samples per corner at 40 mV, one sample at slow_hot divides by 7 (0.0457 % at worst on the others); this row is not met and is listed in signoff/pending (doc/failures/core-mismatch-window.md).

## Sensitivity

![minimum input amplitude against frequency](plots/sensitivity.png)

The minimum input amplitude is the smallest differential open-circuit source amplitude at which the output divides by 6 by the rules of prescaler_meas.division, found by bisection in dB to 0.25 dB. The curve is the model's at tt (`make sensitivity`, doc/sensitivity.md). The notch lies near six times the core's free-running frequency (4.85 GHz at tt, extracted).

| f_in | transistors, schematic | transistors, extracted | model, extracted core |
|---|---|---|---|
| 24 GHz | 14.926 mV | 7.551 mV | 7.171 mV |
| 30 GHz | 12.341 mV | 2.231 mV | 1.649 mV |

These points come from `make sensitivity` (doc/sensitivity.md), with the model's steering fitted at 16 GHz. The model is 0.45 dB from the extracted transistors at 24 GHz and 2.62 dB at 30 GHz.

The model agrees with the transistors within 1.34 dB at 24 GHz, tt (model_agreement, CI run), and holds sens30_mv at 23.2 mV (slow_hot) or less at every corner (model_sens30, CI run, model). Through a linear chirp of 22 to 26 GHz in 100 ns at 100 mV the model counts no slip (model_chirp, CI run, model).

## Overload

| figure | value | view, run |
|---|---|---|
| period error, 24 GHz, 700 mV | 0.0437 % at slow_hot (at most 5 %), worst corner | extracted, CI run |
| largest VCE of any npn13G2, 24 GHz, 700 mV, 3.6 V | 1.4488 VMAX (at most 1.5 V), worst corner | extracted, CI run (stress) |
| largest VCE at 4, 8 and 16 GHz, 700 mV, 3.6 V | 1.459 V; fast_hot at 4 GHz did not converge | extracted, `make stress-sweep` (doc/stress_sweep.md) |
| largest forward VBC, 3.0 V, -40 C | 293.3 mV0 (at most 300 mV) | extracted, CI run |

## Output

![output amplitude and duty cycle against frequency](plots/output.png)

The output is DC-coupled and right from the first core edge. Into 100 ohm in parallel with 50 fF at 100 mV in, tt:

| f_in (GHz) | 4 | 8 | 12 | 16 | 20 | 24 | 28 | 30 | 32 |
|---|---|---|---|---|---|---|---|---|---|
| output amplitude (mV), extracted | 258.4 | 251.3 | 247.2 | 245.0 | 242.7 | 241.7 | 240.5 | 239.8 | 239.0 |
| duty cycle (%), extracted | 49.97 | 49.94 | 49.92 | 49.90 | 49.87 | 49.84 | 49.80 | 49.78 | 49.76 |

These come from `make output-sweep` (doc/output_sweep.md). The model's output amplitude at 100 mV in falls from 250.7 mV at 4 GHz to 223.7 mV at 32 GHz (doc/data/model_curve.csv), within 0.59 dB of the transistors' at every swept frequency (doc/output_sweep.md).

## Power

| figure | value | view, run |
|---|---|---|
| supply power at 3.3 V, 27 C, typical, with the 200 uA reference | 111.2 mW (at most 125 mW) | extracted, CI run |
| bias loop phase margin | 71.3 deg at fast_hot (at least 60 deg), worst corner | extracted, CI run |

## Noise

ngspice has no periodic noise analysis and its devices are silent in transient, so these are estimates from .noise at tt (`make noise`, doc/noise.md): the limiter's and clock follower's noise at the clock-pair bases and a latch's noise referred to its clock pair, divided by the clock's slope at its crossing.

| input amplitude | additive jitter per output edge | phase-noise floor at the 4 GHz output |
|---|---|---|
| 40 mV | 165 fs rms | -146.7 dBc/Hz |
| 100 mV | 92 fs rms | -151.7 dBc/Hz |
| 700 mV | 86 fs rms | -152.3 dBc/Hz |

The estimate leaves out the output buffer's and the bias's noise, flicker noise and its upconversion, and noise that changes over the clock cycle.

## Layout

![divider core layout](layout.png)

The divider core (three clock follower pairs and six latches) measures 106.3 um by 117.0 um, 12433 um2 (`signoff run signoff/core.toml`, CI run), against 120 um by 120 um. It is drawn by layout/divcore.py from the kit's npn13G2 and ptap1 cells and its rppd, rsil and cap_cmim PCells (`make layout`, doc/layout.md), and passes drc, lvs and pex. The limiter, output buffer and bias are not drawn.
