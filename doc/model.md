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

The model's figures for the shipped circuit, with the two-stage limiter and the 0.8 and 1.25 mA clock followers, come from the CI run of commit 1d4971d and from `make sensitivity` and `make output-sweep` at commit a0a8d40, with the same circuit. They are given in the datasheet (Sensitivity and Output) and the README, and not repeated here. The model agrees with the transistors at 24 GHz, tt, but not at 30 GHz, so model_agreement_30 is not met and stands in signoff/pending. The fitted figures at each corner (free-running frequency, edge time and steering factor) and the model bench's run time are printed in each run's log, and none is recorded here for this circuit. The latch_load_slip fault, which the model sees through model_curve, is described with the CI run's faults in the README.

## Limits of the model

- One time constant serves all six latches. Under a 16 GHz clock of 50 mV per side at tt the drawn core of commit c21ec9d (one-stage limiter, 1.2 mA clock followers) had its masters switching in 28 ps and its slaves, which also drive M1's vote and the long wires back to it, in 35 ps. A second time constant for the slaves, fitted to that ratio, moved the model's 30 GHz figure by less than the 0.25 dB step and was left out.
- The steering factor is fitted on edge times under one clock at 16 GHz. The model's curve at other frequencies and amplitudes rests on the form of the equations.
- Near the notch the model divides at lower amplitudes than the transistors, by more than 3 dB at 30 GHz, tt, on the shipped circuit.
- The follower's loss is taken in limiting at 4 GHz. On the circuit of commit c21ec9d it was 0.99 at tt and its small-signal AC loss 0.87 at 1 GHz, and with its pole the model's clock at the bases met the AC response of limiter_gain within 0.2 dB at 24 and 30 GHz, where the sensitivity is judged.
