# Real-number model

model/prescaler.sv follows the differential signal that the transistors see, from the source's open-circuit voltage to the output pins, with real nets and a fixed time step of 0.4 ps. Each stage is a first-order equation updated on a common tick, so every stage reads the others' values of the previous step. model/prescaler_tb.sv drives it with a sine or a linear chirp and writes the source, the clock at the clock-pair bases, the six latch outputs and the output pins to a file, which the project's measurement code judges exactly as it judges ngspice's wrdata files. With +core the source drives ckp - ckn directly, as the core's own bench does.

| stage | equation | parameters |
|---|---|---|
| limiter, with the source coupling | tau_l dy/dt = -y + L tanh(G x / L) | G: peak gain from the source to ckp - ckn; tau_l: from its -3 dB bandwidth; L: limiting swing at 4 GHz, 700 mV |
| clock followers | tau_f dc/dt = -c + k y | k: clock at the clock-pair bases over ckp - ckn in limiting at 4 GHz; tau_f: from the extra loss at 24 GHz |
| latch (five plain) | tau dv/dt = -v + S [s tanh(g d / S) + (1 - s) tanh(g v / S)] | g, S: track slope and swing; s = 1 / (1 + exp(-(c - c0) / vt)), the track pair's share of the tail |
| correcting latch M1 | as the latch, with the track term the mean of tanh(g x / S) over ~Q3, Q1 and ~Q2 | g, S from its three pairs driven together; c0 = vt ln(2/3) from its three track and two hold clock devices |
| output buffer | p = q + (r - 1)(q - q_l), tau_s dq_l/dt = q - q_l; tau_b dz/dt = -z + B tanh(G_b p / B) | G_b: DC gain; r: peak AC gain over G_b; tau_s: the level shift's pole; B: fully switched swing; tau_b: from its -3 dB bandwidth |

Masters track while c is positive and slaves while it is negative, and the ring closes from S3 to M1 crossed, as in spice/divcore.spice. Every latch starts at -40 mV, the forced state 000 of the division decks.

## Parameters

The model bench (`signoff sim signoff/prescaler.toml model --corner CORNER`, benches/model.py) runs six block benches at the corner through $SIGNOFF_HEADER and $SIGNOFF_NETLIST, so the core is the drawn core's extraction wherever signoff hands it over:

| bench | gives |
|---|---|
| benches/blocks/core_free.sp | the ring's free-running frequency with the clock at rest (drawn core) |
| benches/blocks/core_edge.sp | the mean 10 to 90 % edge time of the five plain latches under a 16 GHz clock of 100 mV per side through 100 ohm per side, the clock amplitude at ckp - ckn and the clock's measured frequency (drawn core) |
| benches/blocks/limiter_gain.sp | limiter gain and bandwidth, and the clock at the clock-pair bases at 24 GHz (drawn core as the load) |
| benches/blocks/limiter_limit.sp | limiting swing at ckp - ckn and at the clock-pair bases, 4 GHz, 700 mV |
| benches/blocks/latch_gain.sp | latch and correcting-latch slope and swing on track, and the track pair's share of the tail against a DC clock (schematic latches) |
| benches/blocks/outbuf_gain.sp | buffer DC gain, swing at 0.3 V per side (fully switched), peak AC gain, the frequency at which the response is halfway in dB from the DC gain to the peak, and the -3 dB bandwidth |

The latch benches use the schematic latch, because the drawn core is flat after extraction. Their figures are DC gains and shares, which the wiring does not change. Two figures of the drawn core then set what the wiring does:

- The latches' time constant tau. With the clock at rest the ring's equations scale with tau alone, so one model run at a trial tau gives the tau at which the model's ring free-runs at the core's frequency. The bench stops if the two differ by more than 1 %.
- How hard the clock steers in the running core, the steering factor.

### Steering factor

latch_gain's steering slope is the DC share curve of the clock pair. In the running core the clock pairs steer the tail more softly than that, because their diffusion charge and the tail node's capacitance must move with the clock, and the softer steering shows in the latches' edges. With the DC slope the model's clock moved the ring's timing about twice as hard as the transistors' clock does (doc/failures/model-agreement.md). The bench scales vt and both offsets c0 by one factor, which keeps every latch's share at rest, recalibrates tau for each factor, and bisects the factor between 1 and 6 until the model's mean edge time under core_edge's clock matches the core's.

The fit is made at 16 GHz, away from the 24 and 30 GHz at which the model is compared with the transistors, and the bench stops if core_edge's clock lies within 5 % of either. The clock is 100 mV per side. At 50 mV per side and 16 GHz, S1's edges at fast_hot take 55 to 60 ps because the slow clock leaves a shoulder in them, and no factor gives the model such edges (doc/failures/model-steering-fit-point.md).

A core that does not free-run with its clock at rest has no free-running frequency to give tau, as happens with the latch load slip of tests/faults/latch_load_slip.patch at tt. The bench then keeps the DC steering slope and takes tau alone from core_edge's edges, and says so in its log.

### Output buffer

The buffer's level shift passes edges through its capacitor and the level through a resistive divider, so its gain rises from 0.74 at DC to 1.53 above a few hundred MHz (outbuf_gain, tt, schematic buffer). After a long half period the pair's base overshoots each edge, so the output amplitude falls as the output frequency rises. The model puts that step ahead of the pair's tanh as a zero and a pole a factor of sqrt(r) either side of the halfway frequency, and takes B from the fully switched swing.

## Benches and figures

The model bench prints the model's minimum input amplitude from 4 to 32 GHz in steps of 2 GHz (bisection in dB to 0.25 dB between 0.2 mV and 1.4 V, each point judged by prescaler_meas.division over the decks' 91 input cycles, with the run's own stop time), its output amplitude at 100 mV in, both into model_curve.csv in its run folder, and:

- sens30_mv, the model's minimum input amplitude at 30 GHz;
- chirp_slips, from a linear chirp of 22 to 26 GHz in 100 ns at 100 mV, counted by prescaler_meas.chirp in source time after 24 input cycles. An output rising edge slips when its phase to the source (source edges since the first judged output edge, less six per output edge) moves more than half an input period from its reference, and counts one slip per whole input period moved;
- at tt only, sens24_error_db and sens30_error_db, the magnitude of the difference in dB between the model's and the transistors' minimum input amplitude at 24 and 30 GHz. Each transistor figure comes from the whole-circuit division deck, four amplitudes at a time (prescaler_meas.sensitivity.minimum_amplitude_batched), to 0.25 dB within a first bracket 8 dB either side of the model's figure;
- model_point_cpu_s, transistor_run_cpu_s, transistor_searchNN_cpu_s, bench_cpu_s and bench_wall_s.

The two transistor searches and the model's curve and chirp run together. The model's points at 24 and 30 GHz go first, since each search brackets about one of them, and then every simulator run waits for one of MODEL_PROCESSES slots (4 unless the environment sets it) in rank order: transistor runs first, the chirp and the searched points next, the rest of the curve last.

The model_curve bench (`python3 benches/model.py --curve`, same cells) stops after the curve and prints sens30_mv, without the chirp and the transistor searches. It carries the project row model_sens30 (at most 100 mV at every corner) and the latch_load_slip_model fault, so neither reruns a transistor search. The model bench carries model_agreement, model_agreement_30 and model_chirp, all at tt.

## Results

From the model bench at tt (`MODEL_PROCESSES=3 signoff sim signoff/prescaler.toml model --corner tt -j 1`) and the model_curve bench at the other corners, on the drawn core's extraction of today's circuit (that of commit 660eff4) with the limiter, buffer and bias schematic. The chirp runs in the model bench alone, so the other corners have no chirp figure. The transistor figures are extracted, the others are model:

| corner | core free-running (GHz) | model free-running (GHz) | core_edge (ps) | steering factor | model minimum at 24 GHz (mV) | sens30_mv | chirp_slips |
|---|---|---|---|---|---|---|---|
| tt | 4.854 | 4.840 | 16.80 | 1.908 | 7.171 | 1.649 | 0 |
| slow_cold | 4.363 | 4.352 | 17.16 | 1.732 | 2.969 | 7.048 | |
| slow_hot | 4.065 | 4.057 | 26.32 | 1.850 | 1.995 | 36.436 | |
| fast_hot | 5.549 | 5.531 | 20.61 | 2.357 | 21.688 | 9.295 | |

At tt the transistors divide 24 GHz down to 7.551 mV and 30 GHz down to 2.231 mV, so sens24_error_db is 0.448 dB and sens30_error_db 2.624 dB, both against 3 dB. The model's chirp keeps its edges within 0.068 input periods of the first edge's phase. With the steering fitted on 24 GHz edges instead (commit 660eff4's bench), the errors were 1.22 and 3.65 dB (doc/sensitivity.md).

The model bench took 450 s of CPU time and 182 s of wall time at tt on 3 processes, of which the two transistor searches took 155 and 156 s (14 runs each, 11.1 s per run). One whole model sensitivity point took 2.0 s. The model_curve bench took 123 s of CPU time and 119 s of wall time at tt on one process (the run of tools/output_sweep.py), and 115 s of CPU time at slow_cold on 3 processes.

The model's output amplitude at 100 mV in falls from 250.7 mV at 4 GHz to 223.7 mV at 32 GHz, against 258.4 to 239.0 mV for the transistors, and stays within 0.59 dB of them from 4 to 32 GHz (doc/output_sweep.md, tt, extracted core).

With the latch loads drawn at twice their length (tests/faults/latch_load_slip.patch, applied to a copy and rebuilt with make layout), model_curve prints sens30_mv = 188.35 mV at slow_hot and fails model_sens30 by value there, which catches the latch_load_slip_model fault. At tt that core no longer free-runs, the bench keeps the DC steering slope, and the model divides 30 GHz down to 30.65 mV. The transistors agree at both corners: div30 on the same copy divides at tt (0.0387 %) and fails at slow_hot (100 %). The fault's model_curve runs took 150 s of CPU time at tt and 124 s at slow_hot.

## Limits of the model

- One time constant serves all six latches. Under a 16 GHz clock of 50 mV per side at tt the drawn core's masters switch in 28 ps and its slaves, which also drive M1's vote and the long wires back to it, in 35 ps. A second time constant for the slaves, fitted to that ratio, moved the model's 30 GHz figure by less than the 0.25 dB step and was left out.
- The steering factor is fitted on edge times under one clock at 16 GHz. The model's curve at other frequencies and amplitudes rests on the form of the equations.
- Near the notch the model divides at lower amplitudes than the transistors (2.6 dB at 30 GHz, tt).
- The follower's loss is taken in limiting at 4 GHz (0.99 at tt). Its small-signal AC loss is 0.87 at 1 GHz, and with its pole the model's clock at the bases meets the AC response of limiter_gain within 0.2 dB at 24 and 30 GHz, where the sensitivity is judged.
