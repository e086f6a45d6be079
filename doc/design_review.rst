.. ----------------------------------------------------------------------------
.. design_review.rst  Faults found in the plan and their coverage
.. ----------------------------------------------------------------------------

=====================
Germu design review
=====================

1 Scope
=======

The plan of Germu was reviewed before any circuit was built, by reading and
hand calculation against the SKY130 models, with no simulation. A second
reading of the plan added case R2.1. The first cut was then reviewed by a CI
run on a clean clone, by reading its netlists, benches and open items, and by
one more run of the oscillator at ff, 125 C, 1.62 V, which gave cases R3.1 to
R3.7 (section 3). The built specification was reviewed in the same way, by a
CI run on a clean clone and by two more runs of the oscillator, which gave
cases R4.1 to R4.4 (section 4); R4.5 corrects two statements of the
datasheet. Each case below was fixed in the plan, in the circuit or in the
datasheet, or is open on the pending list, and each names the bench or run
that covers it, or says that none does. A run marked "to come" has not been
made yet.

2 Cases
=======

The table gives each failing case, its severity, the fix and the covering test.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Tag
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR1
     - A power-down switch at the ladder's ground end carries the ladder
       current below the VR tap, so its on-resistance (set by VDDD) enters
       VR/VREF. About 3.6 % of f and 10 %/V.
     - serious
     - The ladder is opened at its VREF end by a pfet_01v8_lvt whose gate is
       at VSS while running, so every tap scales alike.
     - Bench supply in CI (commit 76472de): 0.152 %/V (tt), 0.570 %/V
       (ss_cold) and 0.199 %/V (ff_hot). Block bench ref_ladder gave VR/VREF =
       0.1665 at 1.62 V and 1.98 V at tt, ss_cold and ff_hot (at most
       1.4 ppm/V of change).
   * - DR2
     - A two-stage OA2 and the high-impedance drain of M4 make two
       integrators, and the path through node A is an all-pass with a
       right-half-plane zero near gm1/C_A. The core's loop oscillates.
     - serious
     - Replaced by the fix of R2.1.
     - Replaced by R2.1, with the same tests.
   * - DR3
     - VR = I0 R0, and I0 is a PMOS copy of the Rvi current, so the mirror's
       error counts twice in f. A small mirror gives 5 % of f, and unequal
       drains a systematic error that moves with temperature.
     - serious
     - A matched pair of its own instances, at least 760 um2 each, with
       drains equalised.
     - Block bench ref_ratio gave I(R0)/I(Rvi) = 0.9998 (tt), 1.0006
       (ss_cold) and 0.9994 (ff_hot). Row spread_mismatch.
   * - DR4
     - M1 and M2/M4 need lengths beyond the longest model bin.
     - serious
     - Series stacks of units of at most 19 um, each its own instance, with
       widths clear of bin edges.
     - Bench osc at tt runs with no model error.
   * - DR5
     - At ss, -40 C a long pfet_01v8 has a threshold near 1.15 V, so PMOS
       switches, the buffer's pair and the mirror gates run out of headroom.
     - serious
     - Vr1 and Vr2 lowered to 19/24 and 10/24 of VREF, lvt devices where a
       PMOS passes a node below 1.3 V, lvt leakage paths stacked or reverse
       biased.
     - Every bench at ss_cold and ff_hot, and make crossings
       (doc/crossings_record.txt): each block's shortest bench and the
       oscillator, with a 260 us record, at ss, -40 C, 1.62 V; ff, 125 C,
       1.62 V; ss with low passives; ff with high passives. The oscillator
       ran at 181.82, 111.95, 229.55 and 88.71 kHz there with no
       half-period fault. With the 180 us record of the osc bench, the last
       case counted one: its period still settled at 56 us, where the ten
       measured periods began.
   * - DR6
     - Every bias current is a copy of I0, so I0 = 0 is a stable state and
       nothing oscillates after EN.
     - serious
     - A start-up circuit in the reference.
     - Bench startup from power-down with a 10 us EN edge: the core settles
       in 35.5 us (tt), 30.8 us (ss_cold) and 46.2 us (ff_hot), I0 in 6 to
       8 us.
   * - DR7
     - A buffer that slews leaves 11 to 18 mV of precharge error at the end
       of the shortest window at ff, -40 C, and the error is not a power law.
     - serious
     - The Vr1 buffer sources the charge without slewing and settles to
       0.45 mV in the window.
     - Block bench ref_precharge gave 0.004 to 0.28 mV at 1.75 us over five
       corners. Bench osc prints the error at each toggle, at most 0.03 mV at
       tt, ss_cold and ff_hot. The dip of vr1b when a precharge starts is
       case R3.2.
   * - DR8
     - A capacitor precharged just above Vr2 crosses within D, the
       precharge then fires on the selected capacitor and CLK stops.
     - serious
     - pre_a = sel and sel delayed, pre_b = not sel and not sel delayed, and a
       watchdog toggles while cmp stays high.
     - make osc-dr8 starts the oscillator with C_A at Vr2 + 10 mV. At tt,
       with the logic co-simulated and the core extracted, it ran at
       146.5 kHz with a wake-up of 44.2 us and no half-period fault. The
       sequencer's Icarus testbench (bench seq) injects a second comparator
       edge 20 to 140 ns after a toggle at three ramp currents, and the
       oscillator ran on in every case (0 failed checks of 11,114).
   * - DR9
     - The comparator delay is 60 to 120 ns, not 15 ns, and the lvt pair's
       mismatch coefficient is 10.89 mV um, so the offset budget was wrong.
     - moderate
     - The comparator is biased from a copy of I1, so t_d is a fixed share
       of the half period, and its pair is sized with the lvt coefficient.
     - Block bench cmp_delay gave t_d of 150 to 180 ns, whose share still
       moves with the bias current (open). Row spread_mismatch.
   * - DR10
     - The toggle step of the comparator input (charge shared with the
       newly selected capacitor) is missing from the frequency equation.
     - moderate
     - The step enters the model as a fixed part of the ramp swing.
     - Block bench ramp_cycle gave 6.6 to 8.6 mV. The model bench measures
       the step as a share of the step between the two capacitors (1.70 to
       2.08 % over the corners) and the model agrees with the whole circuit
       within 0.15 to 0.23 % (CI run of commit 76472de).
   * - DR11
     - CI time omits the 12 s model load of each run, the fault reruns and
       the trim's nine runs in series.
     - moderate
     - The trim runs its temperatures as three parallel workers.
     - CI prints the ngspice analysis time of each bench and its wall time:
       make check took 2996 s on 8 cores in the CI run of commit 76472de,
       with 6,349 s of analysis in osc, 11,240 s in trim, 2,887 s in supply
       and 2,097 s in the model bench. The trim's 27 transients run in CI,
       three at a time for each corner. Case R3.3 holds the cost of one
       transient.
   * - R2.1
     - A Miller capacitor from the drain of M4 to the M2/M4 gates is positive
       feedback in band, because raising the gates cuts M3's current twice as
       much as M4's. The closed loop then has two right-half-plane poles,
       while the phase at crossover reads as a margin.
     - serious
     - About 12 pF of MOS capacitance from the drain of M4 to ground sets the
       dominant pole, and OA2 is a degenerated pair into a diode that shares
       the M2/M4 gate, a fast, low-gain output.
     - Bench stab, with the phase unwrapped from DC and any loop whose DC
       phase is not near zero read as -180 degrees: 94, 91 and 99 degrees at
       tt, ss_cold and ff_hot. Block bench core_step settles with no ringing
       at five corners. The planted fault ota2_miller_cap (the capacitor
       across the mirror) read -53 degrees at tt on the schematic. With OA2
       drawn, the whole circuit simulates its layout, so the fault is now
       caught by LVS in OA2's own configuration, not by the row (listed).

3 Review of the first cut
=========================

The table gives the cases found in the first cut, in the same form.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Tag
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R3.1
     - At ff, 125 C, 1.62 V the sequencer's kit flip-flop changed state inside
       one solver step with its clock low, so toggles were lost at most
       decisions there and in 2 of 20 mismatch samples at tt.
     - serious
     - The whole-circuit benches co-simulate the synthesised kit-cell
       netlist in Icarus through d_cosim (design notes, section 4.1).
     - make decision (doc/decision_record.txt): at ff, 125 C, 1.62 V, 8 of
       76 select edges with kit cells had no toggle within 5 ns, and none of
       31 with the logic co-simulated. Rows osc_half_period_faults,
       supply_half_period_faults and trim_half_period_faults gave 0 in all
       56 whole-circuit runs of the CI run of commit 76472de (osc at three
       corners and 20 samples, supply at two supplies and three corners, trim
       at nine temperatures and three corners).
   * - R3.2
     - vr1b fell about 200 mV below the timing nodes when a precharge
       started, forward biasing the junctions of the switches whose wells sit
       on vr1b.
     - moderate
     - The wells of the precharge and mux pfets moved from vr1b to VDDA, and
       vr1b's output capacitor grew to 12.8 pF (design notes, section 3.8).
     - Rows osc_junction_bias, supply_junction_bias and trim_junction_bias,
       at most 100 mV over the measured periods: every junction reverse
       biased by 470.8 to 475.0 mV in the CI run of commit 76472de.
   * - R3.3
     - A whole-circuit transient cost 3.8 s of analysis per simulated
       microsecond at ff, 125 C, 1.62 V, against 0.5.
     - serious
     - Co-simulated logic, trapezoidal integration and KLU, records sized to
       the slowest corner's wake-up and twelve periods (design notes,
       section 4.4).
     - CI prints the analysis time of each oscillator run per simulated
       microsecond: 1.2 to 2.3 s/us with eight runs at a time in the CI run
       of commit 76472de, 1.7 s/us at tt run alone. A fourth attempt found
       that ngspice forces trtol to 1 whenever XSPICE devices are present
       (design notes, section 4.4). The target of 0.5 s/us is not met
       (open).
   * - R3.4
     - CI summed log lines that the decks never printed, so every bench read
       0 s.
     - minor
     - Every whole-circuit deck ends with rusage, and CI sums "Total analysis
       time" over each bench's logs.
     - The CI log.
   * - R3.5
     - A record that lost a toggle gave no figure, which a row cannot tell
       from a run that did not happen.
     - moderate
     - osc, supply and trim print the half periods of the ten measured
       periods that lie more than 0.2 % from their own capacitor's median.
     - Rows osc_half_period_faults, supply_half_period_faults and
       trim_half_period_faults, at most 0, at every corner and sample.
       Tests freq-halves-* catch a 0.6 % half period and a median taken
       over both capacitors.
   * - R3.6
     - The mismatch spread was 2.07 % over 18 samples against 2 %, with no
       block's share measured.
     - serious
     - Each block's share was measured over the same seeds (design notes,
       section 5.1). Four attempts on the largest, the V-to-I offset, are
       recorded (sections 5.2 to 5.5). The first two failed on margin,
       start-up or headroom, the third reached 0.97 mV at the block level
       with 45.8 degrees left, and the fourth added gate capacitance on g0
       for 52 degrees and was landed.
     - Row spread_mismatch over all 20 samples: 1.39 % in the CI run of
       commit 76472de, against 2 % (2.11 % before the fourth attempt).
   * - R3.7
     - Co-simulated logic read unknown values between the bridge thresholds,
       put ideal thresholds after the comparator, ran in seconds and never saw
       the reset.
     - serious
     - Kit buffers at transistor level on every input and output, bridges
       with one threshold at VDDD/2 and 1 ps of delay, the kit's functional
       models with their level-sensitive reset under a 1 ps timescale, one
       transient for each ngspice process, and pd sent inverted so that the
       operating point is power-down.
     - make decision at tt with first-order integration and trtol = 1 in
       both views over 100 us: both views made the same 28 decisions with no
       unclocked edge, and from the sixth half period on they agree within
       0.25 ns. The start-up puts the first select edge 24.5 ns later with
       kit cells, so the edges keep an offset of about 32 ns against the
       1 ns asked (open). Rerun on the design of commit b9de548: 29 decisions
       alike, edges up to 38.2 ns and half periods up to 5.3 ns apart.

4 Review of the built specification
===================================

The table gives the cases found in the built specification, in the same
form. Each failing case gives the figures that the review found, and each
test or run the figures of the CI run named in the README, on the schematic
with the five drawn cells extracted.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Tag
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R4.1
     - Wake-up was 31.3, 37.5 and 51.3 us at tt, ss_cold and ff_hot against
       the 30 us stretch row, and every whole-circuit record ran 180 to
       207 us, because the D3 loop settles as one exponential of 6.6 to
       11 us from a start that ties D3 to A while OA2's settled offset is
       -11, +98 and -112 mV.
     - serious
     - Partly fixed. A third attempt (design notes, section 4.10) referred
       D3's capacitor to g3, which made the core relax, and fed OA2's tails
       from a copy of I1, which ran away. With the D3 loop held at its
       settled state the period settles within about 20 us. A preset can't
       reach that, since each millivolt of D3 - A moves the period by 0.5 to
       1 %, so the fourth attempt (section 4.15) made the loop itself faster:
       OA2 holds four 15 x 11.25 um capacitors on D3 in place of six 15/15
       ones, which takes its margin from 93 to 100 degrees down to 75 to 77
       degrees at 32 to 35 kHz. The start rings before READY, and wake-up
       moved from 32.1, 44.3 and 51.5 us to 37.2, 35.6 and 58.9 us. osc and
       every trim temperature print settle_us, taken on medians of five
       periods because single periods scatter by up to 0.04 % (section
       4.11), and each record is sized to settling plus eleven periods, now
       20 us shorter. The command benches start a further ngspice process
       only while a core is free (section 4.14).
     - Rows osc_settling (at most 160 us: 57.8, 52.1 and 67.8 us, from
       87.1, 115.9 and 114.0 us) and wake (37.2, 35.6 and 58.9 us), rows
       ota2_phase_margin (74.6, 76.9 and 75.1 degrees) and ota2_crossover
       (OA2's configuration, 30.9 to 34.4 kHz). wake_stretch, the 50 us aim
       for settle_us and the trim records whose settling is not resolved
       stand on signoff/pending with their best figures. CI prints each
       bench's transient iterations: 6.67 million in all (7.33 million
       before), and make check took 1004 s (2452 s before).
   * - R4.2
     - A supply step from 1.8 to 1.62 V in 5 us shortened the next periods
       by 11 % at tt, and the period took 40 us to recover.
     - moderate
     - OA1's output lags the falling supply through its Miller capacitor, so
       M3 loses current and D3 integrates it (design notes, section 4.12).
       A 45 x 45 um MIM capacitor from D3 to VDDA holds part of D3's
       capacitance in OA2 (27 % with six MOS capacitors beside it, 42 % with
       the four of R4.1) and returns that charge as the supply falls.
     - Bench step at tt, ss_cold and ff_hot with rows step_error (2 %:
       1.51, 4.63 and 4.38 %), step_recovery (0.1 %: 0.011, 0.021 and
       0.006 %), step_half_period_faults (0) and step_ready_error (2 %:
       2.55, 4.81 and 6.77 %). With OA2's six capacitors the errors were
       1.33, 2.43 and 3.50 %, 0.007, 0.024 and 0.142 % and 1.45, 3.02 and
       3.71 %: the faster D3 loop of R4.1 (design notes, section 4.15)
       brought the recovery within 0.1 % at every corner and raised the
       error during the step, since the MIM now holds about 42 % of D3's
       capacitance. The rows that miss stand on signoff/pending.
   * - R4.3
     - CLK starts with watchdog runts of about 1 us and shorter, which a
       firmware interval counter started at EN would count.
     - moderate
     - The sequencer's READY output rises at the select edge of the 14th
       comparator-ended toggle, ignores watchdog toggles and falls with EN
       (design notes, section 4.13).
     - The sequencer testbench (0 of 20,834 checks failed) and reset test,
       the flow, rows osc_ready (100 us: 47.5, 43.9 and 54.4 us) and
       osc_ready_error (1 %: 0.066 % at worst over the corners and the
       samples), step_ready_error, and make crossings (34.2 to 71.0 us, and
       0.09 % at worst while READY is high, doc/crossings_record.txt).
   * - R4.4
     - The missed stretch row wake_stretch stood on signoff/pending only
       inside another item's reason.
     - minor
     - Every figure that is not met stands on signoff/pending under its own
       key, with its best figure and its attempts.
     - signoff/pending.
   * - R4.5
     - The datasheet timed every watchdog toggle at Tw, and gave the supply
       sensitivity without saying that the co-simulated logic's delay is fixed.
     - minor
     - Datasheet sections 1, 4.1, 5 and 7.1 state both.
     - Documents only; no run.
