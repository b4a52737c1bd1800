Design review
=============

The plan was reviewed before design by reviewers who had no part in it and
worked from the requirement and the plan alone. They worked concrete cases by
hand (headroom, range, stability and start-up at the worst corner, the ring's
sequences, CPU time) and reported only faults they could show. A second review
of the same kind added DR15 to DR19, and a review of the first cut, with its
benches run and its measurement code fed synthetic and real waveforms, added
DR20 to DR26. The table keeps each failing case, the fix taken into the design
and the test or run that now covers it.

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
