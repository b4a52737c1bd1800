# Divide-by-6 static ECL prescaler on IHP SG13G2

This is hard IP for a 24 GHz FMCW radar sensor on IHP SG13G2. It takes the VCO's differential sine at 24 GHz from 50 ohm per side, AC-coupled on chip, and hands a 4 GHz differential clock to the on-chip synthesizer, into 100 ohm in parallel with 50 fF. It runs from 3.0 to 3.6 V over -40 to 125 C, biased by a 200 uA reference current.

The divider is synchronous and static. Three master-slave ECL flip-flops of npn13G2 form a twisted ring of six current-mode latches, which divides by 6. The first master's track stage is a majority of three equal pairs, D1 = MAJ(Q1, ~Q2, ~Q3), so the unused 010/101 loop falls into the divide-by-6 cycle within one clock and the ring needs no reset.

```
 inp/inn --cap_cmim--> LIMITER --ckp/ckn--> cap_cmim --> FOLLOWERS --> six LATCHES (twisted ring) --divp/divn--> OUTBUF --> outp/outn
  (50 ohm per side)     4+4 Nx=1 pair,                  (one pair      M1* S1 M2 S2 M3 S3                       EF1, cap_cmim,   100 ohm || 50 fF
                        rsil loads, EFs                  per DFF)      * majority gate in M1                    EF2, diff pair
 iref --> BIAS: beta-helper mirror gives vbt (every tail), dividers with Vbe diodes give vfb (followers) and vin (limiter bases)
```

## Results

Every figure below comes from `signoff run signoff/prescaler.toml` on the schematic netlists (estimated wire loads, no layout yet), at the four corners of the locked limits: tt (3.3 V, 27 C), slow_cold (wcs, 3.0 V, -40 C), slow_hot (wcs, 3.0 V, 125 C) and fast_hot (bcs, 3.6 V, 125 C). The worst value over the corners is given.

| row | limit | worst, schematic | where |
|---|---|---|---|
| function_tt, period error at 24 GHz, 100 mV | at most 5 % | 0.0046 % | tt |
| div24_100mv | at most 5 % | 0.066 % | slow_cold |
| div24_duty | 45 to 55 % | 50.19 % | slow_cold |
| div24_vout | at least 150 mV | 203.3 mV | slow_hot |
| div24_40mv | at most 5 % | 0.074 % | slow_hot |
| div24_40mv_mismatch, 20 samples per corner | at most 5 % | 0.465 % | slow_hot, sample 11 |
| div24_700mv | at most 5 % | 0.108 % | slow_hot |
| div30_100mv | at most 5 % | 0.125 % | fast_hot |
| start_8_states | at most 24 input cycles | 20.76 cycles | slow_hot |
| vce_max at 3.6 V | at most 1.5 V | 1.435 V (limiter pair) | slow_cold at 3.6 V |
| no_saturation at 3.0 V, -40 C | at most 300 mV | 275.2 mV (latch tail) | slow_cold |
| power at 3.3 V, 27 C | at most 125 mW | 96.9 mW | tt |
| bias_stability | at least 60 deg | 69.6 deg | fast_hot |
| model_agreement, model_chirp | 3 dB, 0 slips | not built yet | |
| div40_200mv (stretch, typical) | at most 5 % | 0.146 % | tt |
| div24_15mv (stretch, typical) | at most 5 % | 0.033 % | tt |

Two rows of the project's own configuration cover cases of the design review: bias_devices_vce (largest VCE in the bias block at 3.6 V, 1.414 V at fast_hot against 1.5 V) and core_free_running (the ring free-runs with no clock, 3.82 GHz at slow_cold against at least 3.8 GHz). The planted fault majority_removed (tests/faults/majority_removed.patch) reduces the majority gate to a plain track pair, and start_8_states then scores 49 cycles, because 010 and 101 never settle.

The stretch benches were also run at the other corners with `signoff sim`, on the schematic. div24_15mv divides everywhere (0.058 % worst, slow_cold). div40_200mv divides at slow_cold and fast_hot but not at slow_hot, where the output period is wrong (100 %).

One whole-circuit run (div24 at tt) takes about 9 s of wall time on one core. Two whole CI runs on a clean clone took 3 min 46 s and 4 min 14 s on 8 cores, of which `signoff run` took 223 s and 250 s, including 74 s and 80 s for the planted fault.

## Pins

| pin | direction | function |
|---|---|---|
| vcc | supply | 3.0 to 3.6 V |
| gnd | supply | ground and substrate |
| inp, inn | input | VCO sine, AC-coupled on chip through cap_cmim |
| outp, outn | output | divided clock, DC-coupled, for 100 ohm differential |
| iref | input | 200 uA reference current into the bias mirror |

## Commands

The main bench (div24 at tt, printing its figures):

    make sim

The tests (pytest on the measurement code, then `signoff run` whole on every configuration in signoff/):

    make test

The project needs these tools on PATH: `signoff` (the project's sign-off command), ngspice with the IHP SG13G2 PDK under `$PDK_ROOT`, make, and Python 3 with numpy and pytest (`pip install -r requirements.txt`). Only a SIGNOFF PASS verdict is signed off. Today the run ends in SIGNOFF OPEN, and everything that is not met or not built yet is listed in signoff/pending, which CI prints.

The IP has no synthesised logic: no reset, mode pin or register. Its only logic is the ECL ring, judged at transistor level, so no logic testbench, reset test or OpenROAD flow applies.

## Layout of the repository

| folder | content |
|---|---|
| spice/ | one hand-written subcircuit per block, and the top prescaler.spice |
| benches/ | whole-circuit decks (generated by benches/make_decks.py), the stress and bias command benches, and block benches in benches/blocks/ |
| prescaler_meas/ | measurement code: wrdata reader, edge counter, period error, duty cycle, settle cycles, supply power, sensitivity bisection |
| tables/ | npn13G2 gm/IC, fT and Vbe tables, generated by tools/devtables.py |
| tests/ | pytest tests, self-made cases in tests/cases/, planted faults in tests/faults/ |
| doc/ | design review table and one note per design failure |

## Budgets not met

These are budgets of the plan rather than rows of the specification, and every row above is met without them. Each figure is from the block benches on the schematic.

- Limiter gain at 24 GHz is 7.1 dB at slow_hot (limiter_gain), against a 12 dB budget, and its -3 dB bandwidth is 19 GHz against 35 GHz.
- The clock at the core's clock-pair bases with 40 mV in is 36 to 48 mV per side (limiter_swing), against a 50 mV budget. The core divides down to 16 mV per side at the follower inputs, which is why div24_40mv still holds.
- The limiter draws 7.4 mA at tt (24.5 mW) against a planned 13 mW, most of it in the common-mode bleed.
- The ring free-runs at 5.56 GHz at fast_hot (core_free), just above the 5.5 GHz end of its 3.8 to 5.5 GHz window.
