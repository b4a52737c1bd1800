# Real-number model

model/prescaler.sv follows the differential signal that the transistors see, from the source's open-circuit voltage to the output pins, with real nets and a fixed time step of 0.4 ps. Each stage is a first-order equation updated on a common tick, so every stage reads the others' values of the previous step. model/prescaler_tb.sv drives it with a sine or a linear chirp and writes the source, the clock at the clock-pair bases, the six latch outputs and the output pins to a file, which the project's measurement code judges exactly as it judges ngspice's wrdata files. With +core the source drives ckp - ckn directly, as the core's own bench does.

| stage | equation | parameters |
|---|---|---|
| limiter, with the source coupling | tau_l dy/dt = -y + L tanh(G x / L) | G: peak gain from the source to ckp - ckn; tau_l: from its -3 dB bandwidth; L: limiting swing at 4 GHz, 700 mV |
| clock followers | tau_f dc/dt = -c + k y | k: clock at the clock-pair bases over ckp - ckn in limiting at 4 GHz; tau_f: from the extra loss at 24 GHz |
| latch (five plain) | tau dv/dt = -v + S [s tanh(g d / S) + (1 - s) tanh(g v / S)] | g, S: track slope and swing; s = 1 / (1 + exp(-(c - c0) / vt)), the track pair's share of the tail |
| correcting latch M1 | as the latch, with the track term the mean of tanh(g x / S) over ~Q3, Q1 and ~Q2 | g, S from its three pairs driven together; c0 = vt ln(2/3) from its three track and two hold clock devices |
| output buffer | tau_b dz/dt = -z + B tanh(G_b q / B) | G_b: gain at 1 GHz; B: limiting swing; tau_b: from its -3 dB bandwidth |

Masters track while c is positive and slaves while it is negative, and the ring closes from S3 to M1 crossed, as in spice/divcore.spice. Every latch starts at -40 mV, the forced state 000 of the division decks.

## Parameters

The model bench (`signoff sim signoff/prescaler.toml model --corner CORNER`, benches/model.py) runs six block benches at the corner through $SIGNOFF_HEADER and $SIGNOFF_NETLIST, so the core is the drawn core's extraction wherever signoff hands it over:

| bench | gives |
|---|---|
| benches/blocks/core_free.sp | the ring's free-running frequency with the clock at rest (drawn core) |
| benches/blocks/core_edge.sp | the mean 10 to 90 % edge time of the five plain latches under the core's own 24 GHz clock (50 mV per side through 100 ohm per side), and the clock amplitude at ckp - ckn (drawn core) |
| benches/blocks/limiter_gain.sp | limiter gain and bandwidth, and the clock at the clock-pair bases at 24 GHz (drawn core as the load) |
| benches/blocks/limiter_limit.sp | limiting swing at ckp - ckn and at the clock-pair bases, 4 GHz, 700 mV |
| benches/blocks/latch_gain.sp | latch and correcting-latch slope and swing on track, and the track pair's share of the tail against a DC clock (schematic latches) |
| benches/blocks/outbuf_gain.sp | buffer gain, swing and bandwidth |

The latch benches use the schematic latch, because the drawn core is flat after extraction. Their figures are DC gains and shares, which the wiring does not change. Two figures of the drawn core then set what the wiring does:

- The latches' time constant tau. With the clock at rest the ring's equations scale with tau alone, so one model run at a trial tau gives the tau at which the model's ring free-runs at the core's frequency. The bench stops if the two differ by more than 1 %.
- How hard the clock steers in the running core. latch_gain's steering slope is a DC figure. Under a 24 GHz clock the clock pairs steer more softly, which shows in the latches' edges. The bench scales vt and both offsets c0 by one factor, which keeps every latch's share at rest, recalibrates tau for each factor, and bisects the factor between 1 and 6 until the model's mean edge time under core_edge's clock matches the core's. The factor is 1.21 to 1.77 over the four corners in the CI run of commit 8b6faba.

A core that does not free-run with its clock at rest has no free-running frequency to give tau, as happens with the latch load slip of tests/faults/latch_load_slip.patch at tt and slow_cold. The bench then keeps the DC steering slope and takes tau alone from core_edge's edges, and says so in its log.

## Figures

The bench prints the model's minimum input amplitude from 4 to 32 GHz in steps of 2 GHz (bisection in dB to 0.25 dB between 0.2 mV and 1.4 V, each point judged by prescaler_meas.division over the decks' 91 input cycles), its output amplitude at 100 mV in, both into model_curve.csv in its run folder, and:

- sens30_mv, the model's minimum input amplitude at 30 GHz, held at 100 mV or less at every corner by the project row model_sens30;
- chirp_slips, from a linear chirp of 22 to 26 GHz in 100 ns at 100 mV, counted by prescaler_meas.chirp in source time after 24 input cycles;
- at tt only, sens24_error_db, the magnitude of the difference in dB between the model's and the transistors' minimum input amplitude at 24 GHz. The transistors' figure comes from the whole-circuit division deck, four amplitudes at a time (prescaler_meas.sensitivity.minimum_amplitude_batched), to 0.25 dB within a first bracket 8 dB either side of the model's figure. The other corners skip this search, because the agreement row is judged at tt and one search costs about 14 whole-circuit runs. `--at fin=30e9` moves the search to 30 GHz for the datasheet;
- model_point_cpu_s and transistor_run_cpu_s: the CPU time of one whole sensitivity point of the model (the bisection at the transistor search's frequency) and the mean CPU time of one transistor run of that search, from the same bench run.

## Results

From the model bench in the CI run of commit 8b6faba (`signoff run signoff/prescaler.toml`), with the drawn core's extraction; the transistor figure is extracted, the others are model:

| corner | core free-running (GHz) | model free-running (GHz) | steering factor | model minimum at 24 GHz (mV) | sens30_mv | chirp_slips |
|---|---|---|---|---|---|---|
| tt | 4.854 | 4.840 | 1.732 | 6.464 | 1.487 | 0 |
| slow_cold | 4.363 | 4.352 | 1.635 | 2.819 | 6.692 | 0 |
| slow_hot | 4.065 | 4.057 | 1.205 | 1.295 | 23.242 | 0 |
| fast_hot | 5.549 | 5.531 | 1.771 | 16.164 | 6.927 | 0 |

At tt the transistors divide 24 GHz down to 7.546 mV (extracted), so sens24_error_db is 1.344 dB against the 3 dB of model_agreement. sens30_mv stays at or below 23.2 mV, and the model_sens30 row (at most 100 mV) holds with 12.7 dB to spare at slow_hot. One whole sensitivity point of the model took 3.36 s of CPU time at tt against 31.9 s for one transistor run, so 9.5 model points cost one transistor run. With the latch loads drawn at twice their length (tests/faults/latch_load_slip.patch) the model's sens30_mv rises to 138 mV at slow_hot, where the transistors fail div30_100mv.

## Limits of the model

- One time constant serves all six latches. In the drawn core the slaves, which also drive M1's vote and the long wires back to it, switch in 26 to 29 ps under core_edge's clock and the masters in 19 ps (tt). The model's latches share the mean.
- The steering factor is fitted on edge times under one clock amplitude at 24 GHz. The model's curve at other frequencies and amplitudes rests on the form of the equations.
- Near the notch the model divides at lower amplitudes than the transistors (30 GHz, tt, in doc/sensitivity.md).
- The first form of the model, with the DC steering slope, divided at half the transistors' amplitude (doc/failures/model-agreement.md).
