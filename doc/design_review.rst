Design review
=============

The plan was reviewed before design by reviewers who had no part in it and
worked from the requirement and the plan alone. They worked concrete cases by
hand (headroom, range, stability and start-up at the worst corner, the ring's
sequences, CPU time) and reported only faults they could show. A second review
of the same kind added DR15 to DR19, and a review of the first cut, with its
benches run and its measurement code fed synthetic and real waveforms, added
DR20 to DR26. A review of the drawn core added DR27 to DR35, and a review of
the plan for the /8 mode, the second limiter stage and the 60 GHz front end
added DR36 to DR41; DR36, DR37 and DR39 belong to the /8 mode, which is not
built yet, and stand in signoff/pending with it. The table keeps each failing
case, the fix taken into the design and the test or run that now covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - DR1
     - A clock-pair level of VCC/2 + Vbe - 0.3 V puts vfb above a 3.0 V
       supply at -40 C. An npn buffer cannot reach it, and the latch tails
       saturate.
     - serious
     - vck is about VCC/2 + 0.45 V. vfb is a resistor-fed divider with Vbe
       diodes and no buffer, and the followers take a small collector
       resistor.
     - no_saturation row; bias_levels bench prints vfb_below_vcc_mv
   * - DR2
     - Just after an input crossing the off limiter device sees
       VCC - Vcm across it while the shared emitter is still low, 1.58 to
       1.74 V at 3.6 V.
     - serious
     - vin follows a VCC and Vbe law, the common-mode resistor drop rises
       with VCC through a bleed, and the tail is degenerated. A cascode is
       the fallback.
     - vce_max row at 3.6 V on all four corners; stress bench names the
       worst device
   * - DR3
     - Limiter followers with a small collector drop see 1.6 to 2.0 V.
     - serious
     - Follower collector resistor of about the common-mode drop.
     - vce_max row
   * - DR4
     - A ring free-running near 4 GHz is only 2.6 % off in period, so a dead
       clock path would pass every division row.
     - serious
     - Period error is 100 % unless every output period spans exactly six
       source crossings and every edge keeps its phase to the source within
       0.1 input periods.
     - tests/test_division.py (4.1 GHz square against a 24 GHz sine);
       every division row
   * - DR5
     - A model of the latches alone sees the clock about 10 dB from the pins,
       so it cannot agree with the transistors within 3 dB.
     - serious
     - The model carries the limiter, coupling and follower loss, core and
       output buffer, each from its block bench at the same corner.
     - model_agreement row (model bench at tt, doc/model.md); the model's
       clock at the bases is checked against the transistors' in
       doc/failures/model-agreement.md
   * - DR6
     - Any single-level OR or AND of the ring outputs against a reference
       reduces to D1 = ~Q3, so the 010/101 loop keeps cycling.
     - serious
     - M1's track stage is a majority of three equal pairs,
       D1 = MAJ(Q1, ~Q2, ~Q3).
     - start_8_states row; latch_margin bench; majority_removed fault
   * - DR7
     - One limiting pair gives two to four times more clock at 700 mV than
       at 40 mV, so a 75 to 100 mV window cannot hold.
     - serious
     - Clock budget of 50 mV per side or more at 40 mV in and 150 mV per side
       or less at 700 mV, with the level plan recomputed at 150 mV.
     - stress bench prints the clock-pair base swing; div24_40mv row
   * - DR8
     - Once the core is drawn, a circuit fault patched into its SPICE alone
       leaves the drawn core unchanged or breaks LVS, which is no catch.
     - serious
     - A core fault patches the schematic and the layout script, and its
       build reruns the script.
     - faults check: majority_removed patches latch_fix.spice and
       layout/divcore.py and rebuilds the layout; latch_load_slip_div30 and
       latch_load_slip_model patch latch.spice, whose sizes the layout
       script reads, rebuild the layout and must fail div30_100mv and
       model_sens30; clock_branch_wrong_phase patches the layout script
       alone and must fail lvs
   * - DR9
     - 186 whole-circuit runs of 90 s each need 35 minutes on 8 cores.
     - serious
     - Runs are 48 input cycles, measured on div24 at tt first.
     - Makefile prints the wall time of each signoff run; README records it
   * - DR10
     - vce_max runs at 3.6 V on every corner, and the limiter is worst at
       -40 C, which the level table did not check.
     - serious
     - Level table with 3.0 V at -40 C, 3.6 V at -40 C and 3.6 V at 125 C.
     - vce_max row on all four corners
   * - DR11
     - With the gate removed and 010 forced, no edge qualifies, so settle
       cycles has no value and the planted fault crashes.
     - minor
     - A run that never settles scores its length plus one.
     - tests/test_division.py (divide-by-2 waveform scores 49)
   * - DR12
     - Idle nodes rise further at 4 GHz input, and no bench records VCE
       there.
     - minor
     - A stress sweep at 4, 8 and 16 GHz, recorded as a make target.
     - make stress-sweep, recorded in doc/stress_sweep.md
   * - DR13
     - A one-device input pair has about 4.9 mV sigma of offset at 125 C.
     - minor
     - Four separate Nx=1 instances per side.
     - div24_40mv_mismatch row
   * - DR14
     - With re included the limiter reaches about 12 dB, below a 13 dB
       budget.
     - minor
     - 12 dB budget at slow_hot, sized from dV / (2 VT + I re / n).
     - limiter_gain bench
   * - DR15
     - A beta-helper mirror puts two Vbe (1.65 to 1.75 V) across its input
       device and about 2.6 V across the helper at 3.6 V.
     - serious
     - An rppd drop between the helper base and the input collector, and a
       divider on the helper collector. A bleed on vbt sets the helper
       current.
     - bias_devices_vce row (bias_levels at 3.6 V); vce_max row
   * - DR16
     - One vbt line cannot give 0.2 V tail drops in the latches and 0.3 V in
       the limiter, so the limiter tail would lose a third of its current.
     - serious
     - Every tail drops about 0.3 V at a similar current density, so one vbt
       line serves all. The limiter uses four tails of 0.5 mA, whose lower
       Vbe also keeps its tail VCE down at 3.6 V.
     - bias_levels bench prints a latch tail current; limiter_swing prints
       the limiter's swing
   * - DR17
     - With a split track current, M1 cannot override its hold pair at a
       balanced clock, so the cold ring stops instead of free-running.
     - serious
     - One common tail with three track clock devices against two hold
       devices, so a balanced clock gives the 2:1 vote the same share
       against the hold pair as a plain latch, whose clock pair is one track
       device against two hold devices. A trial with three hold devices
       stopped at slow_cold.
     - core_free_running row (the ring free-runs at every corner)
   * - DR18
     - An output that stops can score as correct division, in period error,
       settle cycles and chirp slips alike.
     - serious
     - Windows are judged in input time. Any gap between output edges, or to
       the window's ends, longer than six input periods plus tolerance fails,
       as do fewer than four whole periods.
     - tests/test_division.py (output that stops, output that sticks);
       tests/test_chirp.py (output that stops halfway, never starts)
   * - DR19
     - Resistors and Vbe diodes cannot make vin's constant term, and a
       constant made from the reference current moves with the resistor
       corner by more than the limiter's margins.
     - serious
     - vin = 0.5 VCC + 0.5 Vbe from a divider with one Vbe diode, and the
       five limiter limits are checked at both resistor corners.
     - vce_max and no_saturation rows on every corner
   * - DR20
     - With the core's wire-load estimates scaled by k, core_free_running
       fails at k = 1.04 (slow_cold), div24_40mv_mismatch slips at k = 1.5
       and div30_100mv fails at k = 2 (slow_hot). The latches run at 1.2 mA.
     - serious
     - The drawn core's extraction put three to five times the estimates on
       its nets, and the first cut's core failed on it. The latches run at
       1.8 mA with 106 ohm loads (115 ohm in M1) and the followers at
       1.2 mA, sized on the extraction itself. Every row holds at k = 1. At
       k = 1.5 div30_100mv (slow_hot) and core_free_running (slow_cold,
       slow_hot) fail, and at k = 2 ten row and corner pairs fail, all at
       the slow corners and tt. Two faster sizings (2.4 mA with 80 ohm
       loads, and 90 ohm loads) slip at 40 mV at fast_hot with the wiring as
       drawn and fail div30_100mv at slow_hot at k = 2
       (doc/failures/core-wiring-margin.md); the misses are listed in
       signoff/pending.
     - every row on the extracted core; doc/wireload.md (make wireload, the
       extraction's wiring scaled by 1, 1.5 and 2)
   * - DR21
     - From a forced state the core settles in 1.1 to 6.1 input cycles and the
       pins in 13.5 to 20.8 (slow_hot), because the buffer's coupling caps
       recover slowly.
     - serious
     - The buffer is DC-coupled: each pair base hangs on a divider between
       the second follower and a lift node, with a cap across it for the
       edges.
     - start_8_states, and the project row start_core_settle (the core's own
       output within 12 input cycles) at every corner
   * - DR22
     - At 220 uA of reference the latch tails reach 324 mV forward VBC at
       3.0 V, -40 C (slow_cold).
     - serious
     - The bias levels tilt with temperature: a quarter of the mirror's
       degeneration is rsil, and the vfb divider has an rsil top and an rhigh
       half-bottom, so the tails gain room at -40 C without nearing VCE 1.5 V
       at 125 C. The tail current still follows the reference (within 5 %
       over the resistor corners); the tails take the 10 % instead. Stress
       bench, extracted core: 293.3 mV at 220 uA, slow_cold; 1.449 V at
       180 uA, 3.6 V, fast_hot. At the crossing of bcs bipolars with wcs
       resistors M1 gives 301.6 mV at 220 uA, listed in signoff/pending
       (doc/blocks/bias.md, doc/failures/core-m1-vbc-crossing.md).
     - project rows reference_tolerance_vbc and reference_tolerance_vce on
       the stress bench at 180 and 220 uA; doc/crossings.md
   * - DR23
     - A square free-running at 3.99 or 4.01 GHz scores 0.25 % against a
       24 GHz sine, because the window is five periods and the phase band
       0.1 input periods about the mean.
     - serious
     - Lock over ten output periods, with the rising edges within 0.1 input
       periods peak to peak; the runs grew to 91 input cycles.
     - tests/test_division.py (squares at 3.97 to 4.03 GHz at five phases
       score 100 %); every division row
   * - DR24
     - An output edge within 1 ps of a source crossing flips a correct period
       to 5 or 7 crossings.
     - serious
     - Each period counts round(T_out / T_in) once the phase test has
       passed.
     - tests/test_division.py (edges at phase 0 and 1.0 input periods with
       0.05 ps jitter score near 0 %)
   * - DR25
     - A runt that dips through zero in one high half passes unseen, because
       the hysteresis is 20 % of the amplitude.
     - serious
     - 5 mV of fixed hysteresis, and every zero crossing in the window must
       belong to a counted edge.
     - tests/test_division.py (runts to -20 % and -1 % of the swing score
       100 %)
   * - DR26
     - M1 decides four of the six ring states on a 2:1 vote, and the fT table
       stopped at VCE 0.8 V while its devices sit near 0.6 V. Never simulated
       with mismatch.
     - minor
     - Tables down to VCE 0.5 V. One start run with 20 mismatch samples at
       slow_cold on the extracted core: the pins settle in 11.28 to 12.43
       input cycles and the core in 6.03 to 6.09, every sample corrected.
     - tables/npn13g2_gm_ft.csv; doc/blocks/core.md (start with mismatch)
   * - DR27
     - div24_40mv at slow_hot, mismatch sample 3, divides by 7: M1 flips on
       its 2:1 vote, so m1 is late, and S1 in that sample takes q1 only from
       -140 to +19 mV in its track phase. The clock at the clock-pair bases
       was 26.6 to 28 mV per side for 40 mV in, against 50 mV.
     - serious
     - A second limiter stage, AC-coupled through cap_cmim onto its own
       copy of vin's divider, with two Nx=1 devices per side on a 2 mA vbt
       tail, rppd loads and 1.0 mA followers with their own collector
       resistor (doc/blocks/limiter.md).
     - div24_40mv_mismatch at every corner; project row clock_min_40mv
       (clock_swing bench, the smallest clock per side over the six
       latches' clock-pair bases, at least 50 mV at every corner)
   * - DR28
     - Flip-flop 1's clock was about 7 % smaller than the others, because
       its follower pair drives five clock bases against three.
     - serious
     - Flip-flop 1's branch is its own follower subcircuit
       (spice/follower_fix.spice) at 1.25 mA per side against 0.8 mA in the
       other two.
     - clock_min_40mv reads all six latches, so the weakest sets the row
   * - DR29
     - One limiter stage gave 6.4 dB to ckp and 17.3 GHz at slow_hot,
       against 12 dB and 35 GHz.
     - serious
     - The second stage, as DR27, with neutralization caps across its pair.
       The gain to ckp at 24 GHz, slow_hot is now 15.0 dB. The 35 GHz
       bandwidth is not met (19.3 GHz at slow_hot), and the clock rows hold
       what the core needs; the README lists the bandwidth among the
       budgets not met.
     - limiter_gain bench at every corner (doc/blocks/limiter.md);
       clock_min_40mv and clock_max_700mv
   * - DR30
     - The first limiter pair reached about 385 mV forward VBC at 700 mV in
       at 3.0 V, 125 C (slow_hot), which no row judged, and M1's 115 ohm
       loads gave 301.6 mV at the crossing of hbt bcs with res and cap wcs.
     - minor
     - The first stage's loads went from 150 to 103 ohm and its bleed
       multipliers take rsil tops. M1's loads stay at 115 ohm: at 106 and
       110 ohm one fast_hot mismatch sample divides by 5 at 40 mV
       (doc/failures/core-m1-loads-firm-clock.md).
     - project row no_saturation_hot (stress bench at 3.0 V, 125 C, at most
       300 mV); `make crossings` (doc/crossings.md)
   * - DR31
     - The model's 24 GHz agreement rested on a steering factor fitted to
       core_edge under a 24 GHz clock, the 30 GHz point missed by 3.65 dB,
       and the model's output amplitude was flat over frequency.
     - serious
     - The factor is fitted on core_edge under a 16 GHz clock of 100 mV per
       side, and the bench stops if that clock comes within 5 % of 24 or
       30 GHz. The model's buffer has its level shift's zero and pole
       (doc/model.md).
     - model_agreement; project row model_agreement_30 (model bench, at most
       3 dB at tt); `make output-sweep` compares the output amplitudes
       (doc/output_sweep.md)
   * - DR32
     - The chirp counter rounded each output period on its own, so an
       output that wanders 5 input periods, or a ring free-running at
       4.000 GHz, scored 0 slips.
     - serious
     - A slip is counted whenever an output edge's phase to the source moves
       by more than half an input period, one for each whole period.
     - tests/test_chirp.py (wandering output 5 slips, free-running ring 8 or
       more, clean divider and slow drift 0)
   * - DR33
     - CI took 13 min 17 s and 76 CPU minutes, start ran its eight states in
       series and was the long pole, and the latch_load_slip_model fault
       reran the 14-run transistor search that its row never reads.
     - serious
     - start is a command bench that runs its eight states as parallel
       ngspice processes; model_sens30 reads a model_curve bench without the
       transistor searches; the model bench starts its transistor runs
       first; .ci/run makes its own virtual environment and prints the
       wall and CPU time of the whole run and of each configuration.
     - .ci/run output; tests/test_start.py (a failed or short state fails
       the bench)
   * - DR34
     - The datasheet quoted the reference-tolerance figures as vce_max and
       no_saturation, a line was garbled, doc/model.md gave 138 mV for a
       fault figure of 140.38 mV, a bias-schematic figure was tagged
       extracted, and the sensitivity record predated the model's step.
     - minor
     - Each figure names its row, bench and reference current; the record
       is rerun on the current model.
     - doc/datasheet.md; `make sensitivity` (doc/sensitivity.md)
   * - DR35
     - The division post took the file's last time as the window's end, so
       a file cut after 70 of 91 cycles scored 0.0000 %.
     - serious
     - Every post takes the deck's stop time (--stop, written from the
       same numbers as the deck) and fails when the file ends more than one
       step short of it; the start bench checks each state the same way.
     - tests/test_post.py (the 70-cycle cut fails for division and for a
       start state); tests/test_decks.py (every post's --stop equals its
       deck's)
   * - DR38
     - A second limiter pair has no DC point that fits: on the first stage's
       followers its tail is 0.6 to 0.7 V forward biased at 3.0 V, -40 C,
       and on the first stage's collectors it sees about 1.6 V at 3.6 V.
     - serious
     - The second stage is AC-coupled through cap_cmim, with its bases on
       their own divider 48 mV above vin and its own common-mode bleed.
     - vce_max, no_saturation and no_saturation_hot rows;
       reference_tolerance_vbc and reference_tolerance_vce
   * - DR40
     - With the second stage /6 would reach about 125 mW, where the budget
       counted 113 mW before flip-flop 4.
     - serious
     - The second stage is paid for by 0.8 mA clock followers, 0.5 mA
       first-stage followers and a smaller buffer tail. See the README's
       budgets for the figure against the 113 mW aim.
     - power row (div24 at tt)
   * - DR41
     - The /8 and 60 GHz rows as first planned add about 250 runs and near
       300 CPU minutes.
     - serious
     - A 200 CPU-minute budget for CI, and each new row's CPU time written
       beside it in signoff/prescaler.toml. The /8 and 60 GHz rows are not
       built yet and stand in signoff/pending.
     - .ci/run prints the whole run's CPU time against 200 minutes
   * - DR42
     - A supply ramp under 1 us lifts the limiter's input pair above VCE
       1.5 V briefly, since its bases lag VCC.
     - serious
     - The datasheet asks for a ramp of 1 us or longer.
     - none (no bench ramps VCC)
