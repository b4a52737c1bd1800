# Divide-by-6 static ECL prescaler on IHP SG13G2

This is hard IP for a 24 GHz FMCW radar sensor on IHP SG13G2. It takes the VCO's differential sine at 24 GHz from 50 ohm per side, AC-coupled on chip, and hands a 4 GHz differential clock to the on-chip synthesizer, into 100 ohm in parallel with 50 fF. It runs from 3.0 to 3.6 V over -40 to 125 C, biased by a 200 uA reference current.

The divider is synchronous and static. Three master-slave ECL flip-flops of npn13G2 form a twisted ring of six current-mode latches, which divides by 6. The first master's track stage is a majority of three equal pairs, D1 = MAJ(Q1, ~Q2, ~Q3), so the unused 010/101 loop falls into the divide-by-6 cycle within one clock and the ring needs no reset. The divider core is drawn by a short gdstk script (doc/layout.md), and every row below is simulated on its extraction. A real-number SystemVerilog model (model/, doc/model.md) takes its parameters from block benches at each corner and predicts the sensitivity curve and the output amplitude. The datasheet is doc/datasheet.md.

```
 inp/inn --cap_cmim--> LIMITER, two stages --ckp/ckn--> [ DIVIDER CORE, drawn                                   ] --divp/divn--> OUTBUF --> outp/outn
  (50 ohm per side)     4+4 Nx=1 pair, rsil loads,       cap_cmim --> FOLLOWERS --> six LATCHES (twisted ring)              EF1, EF2, DC      100 ohm || 50 fF
                        0.5 mA EFs, cap_cmim,            (one pair per flip-flop,   M1* S1 M2 S2 M3 S3                      level shift,
                        2+2 Nx=1 pair, rppd loads,        flip-flop 1's at 1.25 mA, * majority gate in M1                   diff pair
                        1.0 mA EFs                        the others at 0.8 mA)
 iref --> BIAS: beta-helper mirror gives vbt (every tail), dividers with Vbe diodes give vfb (followers) and vin (limiter bases)
```

## Results

Every figure below comes from `signoff run signoff/prescaler.toml` in the clean-clone CI run of commit 1d4971d, which ended in SIGNOFF OPEN, with reference_tolerance_vbc and model_agreement_30 unmet and listed in signoff/pending (signoff/core.toml ended in SIGNOFF PASS). The divider core is its drawn layout's C-only extraction (tagged extracted); the limiter, output buffer and bias are schematics with estimated wire loads. signoff words every row of this configuration "met on the schematic", because three of its four cells are schematics; the netlist it simulates for the core is the Magic extraction. The worst value over the four corners of the locked limits is given: tt (3.3 V, 27 C), slow_cold (wcs, 3.0 V, -40 C), slow_hot (wcs, 3.0 V, 125 C) and fast_hot (bcs, 3.6 V, 125 C).

| row | limit | worst, extracted core |
|---|---|---|
| function_tt, period error at 24 GHz, 100 mV | at most 5 % | 0.0246 % (tt) |
| div24_100mv | at most 5 % | 0.0538 % at slow_hot |
| div24_duty | 45 to 55 % | 49.774 % at fast_hot |
| div24_vout | at least 150 mV | 208.37 mV at slow_hot |
| div24_40mv | at most 5 % | 0.0497 % at slow_hot |
| div24_40mv_mismatch, 20 samples per corner | at most 5 % | 0.0618 % at slow_hot, sample 5; all 80 samples divide |
| div24_700mv | at most 5 % | 0.0572 % at slow_hot |
| div30_100mv | at most 5 % | 0.1083 % at slow_hot |
| start_8_states | at most 24 input cycles | 15.74 input cycles at slow_hot |
| vce_max at 3.6 V | at most 1.5 V | 1.4389 V at slow_cold |
| no_saturation at 3.0 V, -40 C | at most 300 mV | 277.29 mV at slow_cold |
| power at 3.3 V, 27 C | at most 125 mW | 116.963 mW |
| bias_stability | at least 60 deg | 71.38 deg at fast_hot |
| model_agreement, model against transistors at 24 GHz | at most 3 dB | 0.704 dB |
| model_chirp, 22 to 26 GHz at 100 mV | 0 slips | 0 slips |
| div40_200mv (stretch, tt) | at most 5 % | 0.106 % at tt |
| div24_15mv (stretch, tt) | at most 5 % | 0.0231 % at tt |

Project rows of the same run:

| row | limit | worst |
|---|---|---|
| clock_min_40mv, smallest clock per side at the six clock-pair bases, 40 mV in | at least 50 mV | 55.34 mV at slow_hot |
| clock_max_700mv, largest clock per side there, 700 mV in | at most 150 mV | 136.03 mV at fast_hot |
| no_saturation_hot, forward VBC at 3.0 V, 125 C | at most 300 mV | 287.88 mV at slow_hot |
| reference_tolerance_vbc, forward VBC at 3.0 V, -40 C, 180 and 220 uA | at most 300 mV | 318.2 mV at slow_cold, 220 uA, not met, in signoff/pending |
| reference_tolerance_vce, VCE at 3.6 V, 180 and 220 uA | at most 1.5 V | 1.4546 V at slow_cold, 180 uA |
| start_core_settle, the core's own output from the 8 states | at most 12 input cycles | 6.46 input cycles at slow_hot |
| core_free_running, no clock | at least 3.8 GHz | 4.070 GHz at slow_hot (5.554 GHz at fast_hot) |
| bias_devices_vce, bias block at 3.6 V (schematic) | at most 1.5 V | 1.380 V at fast_hot |
| model_sens30, the model's minimum input at 30 GHz (model) | at most 100 mV | 11.049 mV (slow_hot) |
| model_agreement_30, model against transistors at 30 GHz, tt | at most 3 dB | 4.16 dB, not met, in signoff/pending |

The drawn core alone is signed off by `signoff run signoff/core.toml` (kind analog): drc and lvs pass (122 devices, 8 ports), pex gives 579 fF of wiring, and core_div24 (24 GHz at 100 mV differential on the core's clock inputs through 100 ohm per side) gives 0.004 % at worst (fast_hot; 0.0017 to 0.004 % over the four corners). The core measures 106.3 um by 117.0 um (12433 um2) against a 120 um by 120 um budget. It ended in SIGNOFF PASS.

Planted faults in that run: majority_removed patches latch_fix.spice and the layout script, rebuilds the layout and fails start_8_states by value (92 input cycles at every corner); latch_load_slip draws the plain latches' loads at three times their length and fails div30_100mv (100 % at slow_cold and slow_hot) and, as a second entry, model_sens30 (the model divides at no amplitude up to 1400 mV at every corner, so the model sees the slip); clock_branch_wrong_phase puts xs2's clock pair on the master's phase in the layout script and fails lvs.

## Recorded runs

These run outside CI, and their results are committed with their generators.

| run | command | record | result |
|---|---|---|---|
| crossings of the specification's ranges | `make crossings` | doc/crossings.md | every block bench ran; with bcs bipolars against wcs resistors, reference_tolerance_vbc reaches 332 mV and no_saturation_hot 311.02 mV, and at the slow crossings reference_tolerance_vbc gives the row's 318.2 mV |
| VCE and forward VBC at 4, 8 and 16 GHz, 700 mV | `make stress-sweep` | doc/stress_sweep.md | every point ran with gear integration, within 1.5 V and 300 mV (1.4765 V and 295.78 mV at worst) |
| the drawn core's wiring doubled | `make wireload K=2` | doc/wireload.md | 8 row and corner pairs fail, all at tt and the slow corners; every row holds at k = 1 |
| division from 4 to 32 GHz at tt, 100 mV, extracted core | `make output-sweep` | doc/output_sweep.md, doc/data/output_sweep.csv | divides by 6 at all nine frequencies, 0.0543 % period error at worst (32 GHz), duty 49.776 to 49.967 %, 226.56 to 241.05 mV out, the model's output within 0.59 dB of it |
| division at 40 GHz, 200 mV, every corner | `signoff sim signoff/prescaler.toml div40 --corner tt,slow_cold,slow_hot,fast_hot` | doc/div40.md | divides at tt and fast_hot, not at slow_cold and slow_hot |
| start with 20 mismatch samples at slow_cold | `signoff sim signoff/prescaler.toml start --corner slow_cold --samples 20` | doc/blocks/core.md | pins 11.28 to 12.43 input cycles, core 6.03 to 6.09, with the one-stage limiter; not rerun |
| minimum input amplitude at 24 and 30 GHz, schematic and extracted, with the model's curve, tt | `make sensitivity` | doc/sensitivity.md, doc/data/transistor_sensitivity.csv, doc/data/model_curve.csv | transistors 2.239 and 0.740 mV extracted, 3.982 and 3.704 mV schematic; the model 0.70 and 4.16 dB off extracted, 0.45 and 1.47 dB schematic |
| additive jitter and phase-noise floor at tt | `make noise` | doc/noise.md | not run on the shipped circuit, so no estimate is given |

These records were made at commit a0a8d40, before the CI run, except the start run. The misses of these runs are listed in signoff/pending.

The datasheet's plots are drawn from these records alone by tools/datasheet_plots.py (`make datasheet`, or `make datasheet PLOTS=output` for one of them), which runs no simulation and stops on a missing or malformed CSV file: doc/plots/sensitivity.png from the sensitivity record and doc/plots/output.png from the output sweep and the model's curve.

## Run time

One div24 run at tt on the extracted core (`signoff sim signoff/prescaler.toml div24 --corner tt -j 1`) takes about 37 s of wall time on one core. The clean-clone CI run of commit 1d4971d took 802 s (13 min 22 s) of wall time and 97 minutes of CPU time on 8 cores, against the plan's 30 minutes and 200 CPU minutes. Of it, `signoff run signoff/prescaler.toml` took 754 s and 5736 s of CPU, and `signoff run signoff/core.toml` 27 s and 76 s of CPU. A second clean-clone run, of commit 4c6e7f5 (the command benches' settings read through one helper, no change to any circuit or bench), printed the same row figures in 908 s of wall time and 110 CPU minutes. The start bench runs its eight forced states as parallel simulations. The model bench runs at tt, where it searches the transistors' minimum amplitude at 24 and 30 GHz together (about 14 whole-circuit runs each), and the model_curve bench, the model alone, runs at every corner and in the latch_load_slip_model fault.

## Pins

| pin | direction | function |
|---|---|---|
| vcc | supply | 3.0 to 3.6 V |
| gnd | supply | ground and substrate |
| inp, inn | input | VCO sine, AC-coupled on chip through cap_cmim |
| outp, outn | output | divided clock, DC-coupled, for 100 ohm differential |
| iref | input | 200 uA reference current into the bias mirror |

## Commands

The main bench (div24 at tt on the extracted core, printing its figures):

    make sim

The tests (builds the drawn core from source, runs pytest on the measurement code, then `signoff run` whole on every configuration in signoff/):

    make test

The project needs these tools on PATH: `signoff` (the project's sign-off command), ngspice with the IHP SG13G2 PDK under `$PDK_ROOT`, make, GNU time (/usr/bin/time), the KLayout Python module in `$PYTHON_EXE` (default /opt/eda/bin/python3) for the kit's PCells, Icarus Verilog 13 (iverilog -g2012, vvp) for the model, and Python 3 with numpy, pytest, gdstk and matplotlib. Only a SIGNOFF PASS verdict is signed off. Everything that is not met or not built yet is listed in signoff/pending, which CI prints.

The Python packages go into a virtual environment of the project's own, because Debian's python3 refuses pip outside one. CI (.ci/run) does the same:

    python3 -m venv build/venv
    build/venv/bin/python3 -m pip install -r requirements.txt
    export PATH=$PWD/build/venv/bin:$PATH

With build/venv/bin first on PATH, make, pytest and the post scripts that signoff starts with `python3` all use it. `make test` prints each configuration's wall and CPU time, and .ci/run prints the whole run's against the plan's budget of 200 CPU minutes.

The IP has no synthesised logic: no reset, mode pin or register. Its only logic is the ECL ring, judged at transistor level, so no logic testbench, reset test or OpenROAD flow applies.

## Layout of the repository

| folder | content |
|---|---|
| spice/ | one hand-written subcircuit per block, and the top prescaler.spice |
| layout/ | the core's layout scripts: kit PCells into a device file, the gdstk script, a cell check and the plot |
| model/ | the real-number model in SystemVerilog and its testbench |
| benches/ | whole-circuit decks and the core's deck (generated by benches/make_decks.py), the stress, bias and model command benches, and block benches in benches/blocks/ |
| prescaler_meas/ | measurement code: wrdata reader, edge counter, transition times, lock and period error, duty cycle, settle cycles, supply power, sensitivity bisection, chirp slip counter |
| tables/ | npn13G2 gm/IC, fT and Vbe tables, generated by tools/devtables.py |
| tools/ | table generator, the recorded runs (crossings, stress sweep, wiring margin, output sweep, noise estimate, sensitivity) and the datasheet plots |
| tests/ | pytest tests, self-made cases in tests/cases/, planted faults in tests/faults/ |
| doc/ | design review table, layout note, block notes, recorded runs with their CSV data in doc/data/, plots in doc/plots/, and one note per design failure |

## Budgets not met

These are budgets of the plan rather than rows of the specification. Each figure names its bench or run, all with the extracted core.

- Supply power at tt is 116.963 mW (power row, CI run, extracted core) against the plan's 113 mW, which would leave room for a fourth flip-flop under the 125 mW row. The second limiter stage cost more than the clock followers, the first stage's followers and the buffer's tail gave back (doc/failures/power-second-stage.md).
- The limiter's -3 dB bandwidth is 19.3 GHz at slow_hot against 35 GHz (`signoff sim signoff/prescaler.toml limiter_gain --corner slow_hot -j 1`, extracted core as its load). Its gain to ckp at 24 GHz there is 15.0 dB against 12 dB, and the clock rows at the core's bases are met (doc/blocks/limiter.md).
- The ring free-runs at 5.554 GHz at fast_hot (core_free_running in the CI run), above the 5.5 GHz end of its 3.8 to 5.5 GHz window.
- The core's wiring margin: with the extraction's wiring doubled, div24_40mv, div30_100mv, start_8_states, start_core_settle and core_free_running fail at the slow corners (`make wireload K=2`, doc/wireload.md), and two faster sizings were no better (doc/failures/core-wiring-margin.md).
