.. ----------------------------------------------------------------------------
.. design_notes.rst  Design failures met while building, with cause and fix
.. ----------------------------------------------------------------------------

===================
Germu design notes
===================

Each note gives a failure met while the first cut was built, its cause and
its fix. Figures come from schematic simulations at the corner named.

1 Reference
===========

1.1 Reference oscillated at ff_hot
   The start-up pull-up (pfet 0.7/32) gave about 1 uA at ff, 125 C, more than
   the detector could sink, so the kick device kept switching and I0 sat at
   1.36 uA. The pull-up is now four units of 0.45/76 and the detector two 8/10
   units.

1.2 Power-down current of 14 uA
   The follower that holds the Rvi-side drain near i0 stayed on in power-down,
   because i0 can sit near V(A) while the follower's source was clamped low. A
   pfet_01v8 header gated by pd now opens the follower's drain.

1.3 Power-down current of 97 nA at ff_hot
   The buffer's lvt output device leaked with its gate at VDDA and vr1b
   clamped to VSS. A pfet_01v8 header (20/0.6, gated by pd) stops it. The
   block now leaks 5.8 nA there.

1.4 Precharge error of 36 mV at the end of the window
   The first Vr1 buffer had 33 degrees of margin with the precharge load, and
   its first stage wound up during the charge-sharing dip and overshot by 25 to
   80 mV. The output device grew to 32/1.1, the zero resistor moved to 205 kOhm
   near the loaded output pole, the first stage got 1.5 uA and the output sink
   4 uA, and vr1b got 7.2 pF.

1.5 Unloaded buffer unstable
   Once the zero resistor passed about 180 kOhm with no output capacitor, the
   flat loop gain above the zero stayed above one. The 7.2 pF output capacitor
   ends it.

1.6 Buffer offset of 0.77 mV
   A 16/1 output device against 2/4 loads made a systematic offset. The output
   and load sizes now keep the ratio of their currents (32/1.1 against
   12/2.2), which leaves 0.05 to 0.3 mV.

1.7 V-to-I input device out of headroom at ff_hot
   With 4/16 NMOS loads its drain-source margin was 0.03 V. 8/10 loads give
   0.12 V, at about 0.5 mV more systematic offset.

2 Core
======

2.1 Capacitor from D3 to A made OA1 unstable
   A first attempt at the fix of OA2's loop placed the capacitor between D3
   and node A. M3's current then reached A through it, a second path of gain
   about two with a pole near 150 kHz inside OA1's loop. The capacitor now goes
   from D3 to VSS, with a start-up tie of D3 to A.

2.2 Relaxation at about 80 kHz after power-down
   OA1 slewed at 0.05 V/us out of power-down and the start-up kick kept
   firing. The D3 tie, a held first-stage output and a start-up boost of OA1's
   tail end it.

2.3 Bench I0 that did not follow the resistor corner
   A fixed 1 uA I0 let VR = I0 R0 follow the resistor corner (0.225 V at ss),
   so I1 rose to 0.88 uA and OA2 saturated. The core benches now derive I0 and
   ib_core from VR over a copy of Rvi, as the macro does.

2.4 OA1 offset of 2 mV
   A degenerated input pair (added for slew rate) let the lvt load's mismatch
   dominate, giving 2.4 % of I1. The pair is now undegenerated in weak
   inversion, the load has low gm, and slew is boosted only during start-up.
   The offset is 0.61 mV (20 samples at tt).

2.5 OA1 Miller zero in the right half-plane
   Rz of 104 kOhm was below 1/gm of the second stage, so the margin was 50 to
   60 degrees at 86 kHz. Eight resistor units for Rz added about 30 degrees
   and allowed Cc = 3 pF.

2.6 D3 tie that did not conduct at ss_cold
   An nfet alone had 0.6 V of gate drive at the 1 V level, so D3 ran above A
   and I1 overshot. The tie is a transmission gate with an lvt pfet.

2.7 OA2 tails that track I1
   Full tracking gave a positive loop gain of one at the mirror gate and 36
   degrees of margin, half tracking loaded A and lowered the zero (32 to 54
   degrees). OA2's tail is a fixed copy of ib_core.

2.8 Sizes on bin edges
   Switches at L = 0.5 um sat on an nfet bin edge and moved to 0.6 um.

3 Ramp, comparator and sequencer cells
======================================

3.1 Comparator edge too slow for a flip-flop clock
   One inverter after the second stage gave a 3 ns edge and the toggle
   flip-flop lost edges. Three inverters and a Schmitt trigger now give one
   clean edge.

3.2 Short-channel pfet leakage in power-down
   pfet_01v8 at L = 0.15 um leaks about 220 nA/um at ff, 125 C, and the
   comparator drew 594 nA. Every logic and clamp pfet is now 0.35 um long
   (about 4 pA/um), which leaves 12 nA.

3.3 Gap in the steering switches
   Two inverters left both switches off for a moment and md dipped. A
   make-before-break drive shared charge between C_A and C_B and moved the
   half period by 10 to 20 ns with the time step. The drive now pairs one
   inverter with an always-on transmission gate of matching delay.

3.4 Comparator offset of 3.1 mV
   A 1/3 NMOS load contributed about twice the estimate. A 1/6 load (Vov
   0.2 V) brings sigma to 1.83 mV (20 samples at tt), and t_d rises from 115 to
   155 ns.

3.5 Second stage shrunk for speed
   A smaller second-stage device cut t_d but gave 3.45 mV of systematic offset
   at ff_hot and stuck the output in the ramp run. The matched load unit is
   back.

3.6 Comparator pair headroom at ff_hot
   With its well on its source, the pair had 0.13 V of Vsd at ff_hot. With the
   well on VDDA it has 0.25 V, and the tail keeps 0.32 V at ss_cold.

3.7 Delay-cell capacitors
   About 17 fF of parasitic capacitance made the MIM capacitors shrink to
   3.1 x 3.1 um (delay) and 10.25 x 10.25 um (watchdog).

3.8 Junctions of the timing nodes forward biased when vr1b dipped
   vr1b fell by 137 to 251 mV when a precharge started, while the wells of the
   precharge and mux pfets sat on vr1b, so the junctions on ca, cb and vc
   were forward biased by up to 220 mV (block bench ref_precharge, five
   corners). Charge sharing alone pulls vr1b down by about 0.3 V with 7.2 pF
   on it, and a softer precharge still left about 100 mV. The four wells now
   sit on VDDA, which keeps every p+ junction reverse biased by at least
   0.47 V. The body effect raises the switch's resistance to 4.3 kOhm at
   ss, -40 C, and it still passes 0.95 V. vr1b's output capacitor grew from
   7.2 to 12.8 pF, which gives the Vr1 buffer 52 to 61 degrees with its
   switches open and 57 to 73 degrees with one closed over five corners.

4 Whole circuit
===============

4.1 Lost toggles: the kit flip-flop flipped inside one solver step
   The first whole-circuit runs at tt gave periods of 0.01 to 0.4 us between
   the normal ones, and at ff, 125 C, 1.62 V CLK toggled three or four times
   within about 330 ns at most decisions. The decision bench
   (benches/decision/decision.sp, run by make decision and recorded in
   doc/decision_record.txt) shows the cause with every time point saved. With
   the logic as kit cells at transistor level, at ff, 125 C, 1.62 V and
   trapezoidal integration, 4 of 61 select edges in 100 us came with no
   toggle within 5 ns. At 8.141 us CLK fell from 1.63 V to 0.07 V in one
   2.6 ns step while cmp and the toggle net stayed at 1.62 V, so the
   flip-flop changed state with its clock high and steady. A latch whose
   nodes hold one or two femtofarads keeps its state in an implicit step h
   only through C/h. Once h is long against C over the latch's gm (tens of
   picoseconds, against the 2.6 ns step here), both states of the latch
   solve the step's equations and Newton's iteration can end in either,
   most often where other nodes move within the step (the comparator
   deciding in the first cut, trapezoidal ringing of the logic nodes here).
   First-order integration made the flips rarer but did not end them (two
   in 40 us at tt in the first cut, none in 100 us at tt in the record). The whole-circuit benches now co-simulate the synthesised
   kit-cell netlist in Icarus through d_cosim (spice/logic_cosim.spice),
   where a register changes only on its clock. Every logic input passes
   through a kit buffer at transistor level and a bridge with one threshold
   at VDDD/2 and 1 ps of delay, and every output through a kit buffer at
   transistor level, so no unknown value and no ideal element reaches the
   analog blocks. On the same bench the co-simulated view gave 36 select
   edges, every one within 5 ns of a toggle. The kit-cell netlist is still
   the one that the flow takes.

4.2 Co-simulated outputs held at 0 through the operating point
   d_cosim holds every output at 0 during the DC operating point, so pd and
   pd_b were both low there and the analog blocks started from a state that
   is not power-down. pd now leaves Icarus as its complement and a kit
   inverter restores it, and the operating point is the power-down state.

4.3 CLK chatter at ff, 125 C, 1.62 V
   The supply bench's low run at ff_hot gave no frequency, because CLK
   toggled three or four times at most decisions. It was the fault of note
   4.1. With the logic co-simulated the run gives 112.83 kHz with no
   half-period fault (schematic netlists, signoff sim of the supply bench at
   ff_hot).

4.4 Whole-circuit transient over its time budget
   With the logic as kit cells and first-order integration, one transient of
   200 us took about 12 CPU minutes at tt, and at ff, 125 C, 1.62 V the review
   counted 31,681 accepted and 18,636 rejected time points and 218,900
   iterations for 170 us. Three attempts were made on the oscillator bench at
   tt over 150 us with the cells as schematics (signoff sim on a machine
   shared with other runs, so the seconds are high by up to a third).

   * Co-simulated logic with second-order Gear: 16,471 accepted and 6,921
     rejected points, 117,202 iterations, 152 s, that is 1.0 s per simulated
     microsecond. KLU alone took this to 137 s.
   * Trapezoidal integration with KLU: 11,436 accepted and 4,557 rejected
     points, 97,846 iterations, 127 s (0.85 s/us). The period agreed with the
     Gear run within 0.012 %.
   * A larger Newton limit (itl4 of 30 and 100), trtol of 20 and 50,
     vntol = 10 uV with abstol = 10 pA, and a 1 us step limit each changed
     the iterations by less than 3 %, most by none, and on the decision
     bench neither slower bridge edges (1 ns) nor a longer co-simulation
     delay (1 ns) changed them by more than 8 %.

   Each decision costs about 370 accepted time points, mostly within 3 ns of
   the comparator's edge (steps of 20 to 50 ps while its output stage
   switches), at the fall of cmp 30 to 100 ns later, and at the start of the
   precharge. With the four core cells extracted an iteration took about
   2.8 ms against 1.3 ms on the schematics, though the two were timed at
   different loads of the machine. The layouts add 55 shorted dummy devices
   and about 370 wiring capacitors, and which of them costs the time has not
   been measured. Run alone, the bench at tt took 317 s for 180 us (1.8 s/us),
   and in CI, eight runs at a time, 1.6 to 3.1 s/us.

   A fourth attempt traced every solver attempt and Newton iteration of a
   60 us copy of the oscillator bench at tt through libngspice (5,179
   accepted and 2,138 rejected points, 45,372 iterations). Once settled, a
   half period costs about 2,190 iterations, of which only 70 fall on the
   ramp. The rest sit at the decision (446), in the logic edges just after the
   toggle (528), at the fall of cmp (422) and at the start of the precharge
   (367). Rejected steps take 41 % of the iterations and 30 Newton failures,
   all within 9 ns of a cmp edge where the comparator's Schmitt trigger snaps,
   take 12 %. Two overrides of ngspice explain why tolerances had no effect.
   With any XSPICE device in the deck it forces trtol to 1 (its log says so),
   and it raises a transient iteration limit below 100 to 100. Loosening the
   step control through xtrtol lets one step cross the comparator's edge, so
   the input bridge sees the decision late. xtrtol of 7 lost an edge and moved
   f by 1.0 %, and xtrtol of 2 put the events 9.5 ns late with t_d scattered
   over 11 ns. chgtol = 1e-13 moved f by 0.11 %, bypass by 1.6 %, and xmu,
   rshunt and a step limit gained nothing. The input buffers of the
   co-simulated logic now carry the kit's pin capacitance of the cells they
   drive, which they lacked, and which cut the iterations by 3 %. Without the
   Schmitt trigger's feedback the iterations fell by 20 %, but its
   hysteresis guards the select register against a slow, noisy comparator
   edge, so it stays. The target of 0.5 s/us is not met and stays open. In
   the CI run of commit 76472de the oscillator runs took 1.2 to 2.3 s/us and
   make check took 2996 s.

4.5 Benches on the macro's own blocks
   The start-up bench now runs the macro's blocks with I0 and the core's
   supply metered. Both currents jump at each toggle (the core's supply
   between 2.7 and 4.6 uA around 4.03 uA at tt), so each is averaged over
   every period of CLK before the 1 % band is applied. The stability bench
   loads the core with the real reference, ramp, comparator, delay cells and
   wire loads, and each reference loop with the real core and the same
   blocks. Its logic outputs are held (C_A selected) and MD's drain is held
   at 0.7 V through 10 kOhm, because at DC the selected capacitor would
   discharge to VSS. With these loads the margins at tt, ss_cold and ff_hot
   are 62.4, 66.1 and 54.8 degrees for OA1, 93.4, 89.8 and 97.3 degrees for
   OA2, and 59.4, 58.1 and 57.7 degrees for the least of the reference's
   loops (signoff sim of the stab bench, the four core cells extracted).

4.6 Wake-up and record length set by the D3 loop
   Wake-up is 31.3, 37.5 and 51.3 us at tt, ss_cold and ff_hot (CI run of
   commit 76472de), against the 30 us stretch row, and the whole-circuit
   records must run well past it, because the period keeps settling after
   the first one within 1 %. Two short copies of the oscillator deck, at tt
   to 50 us and at ff_hot to 70 us, saved the core's nodes (scratch copies of
   a signoff sim run of the osc bench, the five drawn cells extracted). The
   reference settles by 8 us. After about 26 us the period, V(A), the top of
   R0, g3 and the M2/M4 gate all settle together as one exponential, with a
   time constant of about 6.6 us at tt and 11 us at ff_hot (the deviation
   falls to 0.38 and 0.46 of itself in each period). That is the closed loop
   of OA2, whose crossover is 27.5, 24.4 and 26.3 kHz at tt, ss_cold and
   ff_hot (stab bench, CI run): OA2 moves the mirror gate, the mirror sets
   I1 and V(A), and V(A) sets the frequency. At tt the period is within 1 %
   at 33 us and within 0.01 % at about 68 us, and at ff_hot within 0.01 % at
   about 85 us, so a record of ten settled periods ends near 140 us at tt
   and 175 us at ff_hot. In the trim runs of the CI run of commit 76472de,
   the two halves of the ten measured periods still differ by up to 0.043 %
   at ss, 125 C, whose 207 us record holds 18 periods.

   In a first attempt, four of OA2's eight 15/15 capacitors on D3 were
   removed from the extracted OA2. A copy of the stab deck at tt gave a
   crossover of 44.2 kHz and 53.9 degrees against 27.5 kHz and 93.4 degrees,
   and the start-up at tt rang: the period overshot to 9.49 us at 25 us
   (38 % slow) before it turned back. With two capacitors left it rang
   harder. OA2's right-half-plane zero (145 kHz at tt, 95 kHz at ff_hot) and
   OA1's closed loop (146 kHz at ff_hot) leave no room for a faster OA2 loop
   by its capacitor alone, as the plan's limit of 50 kHz says. Nothing was
   changed.

   A second attempt worked on the start-up (core_startup), which ties D3 to
   A while its detector y is high. The settled D3 sits 11 mV below A at tt,
   98 mV above it at ss_cold and 112 mV below it at ff_hot, because OA2's
   own offset changes sign over the corners (its tails do not track I1). A
   tie to A therefore leaves the mirror gate far from its settled level at
   ss_cold and ff_hot, and the slow D3 loop makes up the rest. Five variants
   of the tie were run in the osc bench (schematic, the five drawn cells
   extracted). Holding the tie about 4 us longer gave 39.6, 50.8 and
   50.6 us at tt, ss_cold and ff_hot. Doubling the D3 loop's gain for 6 us
   made the loop overshoot (54.7 us at tt) and, through the leakage of its
   off switches onto D3, moved f by 0.26 % at ff_hot. A tie to a copy of A
   made y fire again and lost ten half periods at ff_hot. Releasing the tie
   with the kick detector x in place of y gave 32.8, 45.1 and 26.3 us, with
   f within 0.002 % and the start-up and power-down rows still met, so it
   helps the hot corner and hurts the cold one. Nothing was changed. The
   wake-up waits on OA2's offset over the corners, which stays open with
   the D3 loop's speed.

4.7 Half-period fault at ff with high passives
   The first crossing run on this design counted one half-period fault at ff,
   125 C, 1.98 V with high resistors and capacitors (89 kHz, wake-up 54 us).
   No toggle was lost. The ten measured periods of the 180 us record began at
   56 us, where the period was still 0.38 % short, and the frequency read
   0.05 % high. make crossings now runs the oscillator bench with a 260 us
   record, which counts no fault at any crossing and gives 88.71 kHz there.

4.8 Precharge at ss, -40 C, 1.98 V
   The block bench ref_precharge gave 1.14 mV at 1.75 us there, against the
   plan's 0.45 mV, because the switch wells on VDDA slow the switch. In the
   whole circuit at that corner (signoff sim of the osc bench at ss_cold with
   the supply at 1.98 V, the five drawn cells extracted) the worst error of
   the newly selected capacitor against vr1b at a toggle, over the settled
   toggles, is 0.0285 mV: the precharge window of the running oscillator is
   a half period long, not 1.75 us. The figure is harmless there.

4.9 Logic views 1.4 ns apart in the half period
   On the decision bench at tt with first-order integration, the kit-cell
   view's settled half periods were 1.1 to 1.7 ns shorter than the
   co-simulated view's, although its logic is 0.7 ns slower from cmp to sel.
   Copies of both runs with the comparator's nodes saved showed the same vc,
   vr2, comparator bias and internal nodes up to the crossing, after which
   the first stage's output rose faster in the kit-cell view, so the
   comparator decided 2.2 ns earlier (156.9 against 159.1 ns from the
   crossing to cmp). A kit buffer added on cmp moved that by 0.06 ns, and a
   co-simulation delay of 1 ns in place of 300 ps moved the half period by
   the 0.7 ns of added delay and left the comparator's at 159.1 ns. The
   cause was the solver. ngspice forces trtol to 1 when XSPICE devices are
   present, so only the kit-cell view ran at the default of 7, and its longer
   steps through the comparator's slow first stage, integrated to first
   order, shifted the decision. With trtol = 1 in the kit-cell copy the
   comparator took 159.08 ns in both views, and the half periods differ by
   0.7 ns, the difference of the two logic delays. make decision now sets
   trtol = 1 in both first-order copies, and the co-simulation's output
   delay is 1 ns in place of 300 ps, which gives 1.40 ns from cmp to sel
   against the kit cells' 1.42 ns at tt.

4.10 Wake-up, third attempt, and the settling floor
   Two changes to the D3 loop were run in the whole circuit over 70 us at
   tt, ss_cold and ff_hot (scratch copies of the osc deck with the core's
   nodes saved, OA2 from its schematic, the other drawn cells extracted).
   With OA2's eight D3 capacitors replaced by 14 pF from D3 to g3, so that D3
   would follow A without charging its capacitor, the core relaxed instead
   of settling: periods swung between 3.7 and 10.8 us at tt and between 3.2
   and 14 us at ff_hot, because the capacitor loaded OA1's output and coupled
   M3's drain to its gate. With OA2's two tails fed from a copy of I1 (one
   array unit with its gate on A, through an lvt mirror), so that OA2's
   offset would follow I1 at every corner, the positive loop through A ran
   away: the supply current rose to 33 to 51 uA and CLK ran at 0.7 to
   1.5 us. Neither was kept.

   The floor was measured on copies of the osc deck whose D3 and M2/M4 gates
   (and A at ff_hot, where the start-up's tie otherwise held A at D3) were
   held by switched sources at their settled levels until 20 us after time
   zero (EN at 2 us). At tt the period lay within 0.01 % of its settled
   value from 22.9 us, and at ff_hot within 0.03 % from 18.4 us, so every
   other block has settled by about 20 us. Releasing the hold moved the
   period by 0.05 % at tt and 0.17 % at ff_hot, from the held levels' own
   error, and that decayed with the D3 loop. A start that leaves the D3 loop
   at its settled state would therefore wake within about 20 us, and the
   50 us aim for settle_us would be met. Such a start needs OA2's output at
   the tie's release to equal I1, which the tie to A does not give while
   OA2's tail is a fixed copy of ib_core. The next attempt is an OA2 whose
   balance does not depend on its tail, for example a mirror-loaded pair
   into a Miller capacitor across M4, as the plan first proposed.

4.11 Period scatter and the settling figure
   Single settled periods of one record scatter by up to 170 ppm about their
   mean at tt and up to 400 ppm at ss, 125 C (trim runs of commit 8265a00
   with 300 us records), mostly as single periods a few nanoseconds short,
   from the solver's time step at the decisions. A settling criterion of
   0.01 % on single periods therefore ends at the last such excursion.
   settle_us is taken on runs of five periods: the end of the first run
   after which the median of every run of five lies within 0.01 % of the
   median of the last ten periods. In the trim sweeps of commit 8265a00 at
   1.8 V it was 61.6 to 79.5 us at and below 0 C and grew to 111 to 135 us
   at 105 and 125 C, and at ss, 125 C the scatter kept it from settling to
   0.01 % within 300 us. Every whole-circuit record was sized from those
   sweeps, as settling (75 us up to 0 C, 0.5 us more for each degree above,
   and 10 us of margin) plus eleven periods, which made the records at the
   hot end longer than before; section 4.15 takes 20 us off that settling.

   The medians of five still wander by about 100 ppm, so the figure is set
   by where that wander last crosses 0.01 %, and it moves with the record's
   length. In make crossings, whose records run 260 us, settle_us was
   247.9 us at ss_cold and 221.3 us at ss with low passives, against
   110.4 us at ss_cold in the osc bench's 146 us record. The frequency, the
   mean of ten periods, scatters by only about 30 ppm, so the records are
   sized by the estimate above and not by each run's own figure. The trim
   bench counts the temperatures whose ten measured periods begin before
   their own settle_us (unsettled_records). In the CI run of commit a36a23f
   it gave 0, 3 and 2 at tt, ss_cold and ff_hot, and in that of commit
   63ea172, whose logic differs only by 1.5 fF of input load, 0, 4 and 0,
   which shows how much of the figure is the wander.

4.12 Supply step
   With VDDA and VDDD taken from 1.8 to 1.62 V in 5 us at 60 us (tt) or
   110 us (ss_cold, ff_hot), the largest period error was -9.9, -12.3 and
   -8.2 % (scratch copies of the osc deck with the reference and core nodes
   saved). The gate of M3 (OA1's output) fell 30 mV below its level while
   the supply fell, because OA1's output device is a pfet whose gate is tied
   to the output by the 3 pF Miller capacitor, so the falling supply drives
   about 100 nA through Cc into the first stage, which OA1 corrects only
   through an input error of about 25 mV. M3 then lost about a third of its
   current, D3 integrated the deficit and rose by 58 mV, and OA2 raised I1.
   VR also dipped by 1.7 % as the V-to-I pair's common source followed the
   supply. A share of D3's capacitance moved from VSS to VDDA returns charge
   to D3 as the supply falls, against the deficit, in proportion to the
   step. With ideal capacitors at tt, 3 pF of 14.5 pF gave -2.3 % and 4.5 pF
   gave +1.4 %. 3.9 pF gave -0.8, -4.7 and +3.7 % at tt, ss_cold and ff_hot,
   with wake-up and the settled period unchanged. The two corners pull
   opposite ways, so no single share brings all three within 2 %. OA2 now
   holds six of its eight 15/15 MOS capacitors on D3 to VSS and a 45 x 45 um
   MIM capacitor (about 4.1 pF) from D3 to VDDA. With OA2 drawn and
   extracted, the step bench (step at 90 us, CI run of commit 63ea172)
   gives a largest period error of +1.33, -2.43 and +3.50 % at tt, ss_cold
   and ff_hot, and 40 us after the step every period lies within 0.007,
   0.024 and 0.142 % of the settled one. OA2's crossover in its own configuration moved from 26.7,
   23.8 and 25.5 kHz to 25.6, 22.1 and 25.0 kHz. The remaining error
   follows OA1's supply rejection, whose cure is an output stage that the
   supply does not drive through Cc.

4.13 READY count
   READY rises at the 14th comparator-ended toggle. In the oscillator runs
   of commit 8265a00 at the fastest crossing (ss, -40 C, 1.62 V, low
   resistors and capacitors, 229.6 kHz, no watchdog toggles), the half
   periods were within 1 % of their settled values from the 11th toggle,
   and at the slowest (ff, 125 C, 1.98 V, high resistors and capacitors,
   88.7 kHz) five watchdog toggles came first and the 23rd toggle fell at
   about 93 us after EN. 14 leaves about three toggles of margin at each
   end. With READY built, make crossings gave ready_us of 36.2, 47.1, 58.6
   and 72.0 us at ss with low passives, ss_cold, ff, 125 C, 1.62 V and ff
   with high passives, and the largest half-period error while READY was
   high was 0.18 to 0.26 %.

   A count that went up to 13 left one half adder's sum unused in the
   flow's synthesis, and the flow's own check found that driver without
   parasitics. The count now runs down to zero from 13, which uses every
   output of the decrement.

4.14 Run cost: step control at the decisions, and the machine's load
   A further attempt on the step control was run on copies of the CI run's
   osc deck at tt (commit 63ea172, the five drawn cells extracted, 174 us),
   one at a time on an otherwise idle machine. As it stands the deck took
   101,908 iterations (12,552 accepted and 4,979 rejected points) and 91.5 s
   of analysis, with f = 145.4012 kHz, t_d = 159.7 ns and no half-period
   fault.

   * xtrtol = 7 cut the iterations to 36,820, but one 100 ns step (the step
     limit) crossed the comparator's whole decision: cmp went from 0 to
     1.795 V within it, t_d fell to 120.9 ns, f moved by -0.30 % and two
     half periods were faults. The charge tolerance does not see the snap
     of the comparator's output stage, whose nodes hold 1 to 2 fF.
   * A voltage-controlled switch on each input bridge's node, whose own
     step control shortens the steps as its control nears VDDD/2, changed
     nothing (37,043 iterations, two faults): the edge is crossed in one
     step before the switch sees it move.
   * xtrtol = 7 with chgtol and abstol divided by 7 gave 49,497 iterations
     and eight faults; xtrtol = 3 gave 55,999 iterations and ten faults.
   * A step limit of 10, 20 or 40 ns with xtrtol = 7 gave 82,501, 51,739
     and 46,622 iterations, with f moved by -0.07 and -0.27 % or nine
     faults; the 10 ns run took 128 s of wall time against 95 s, because it
     holds more points. xtrtol = 3 with 20 ns gave 68,520 iterations and f
     moved by -0.025 %, but settle_us rose from 80.2 to 162.8 us.
   * trtol = 1 with a 20 ns step limit gave 99,150 iterations and f moved by
     -0.028 %, which is the deck's own sensitivity to its step limit.

   No setting cut the iterations without moving f by more than the
   0.01 % that the records resolve or adding faults, so the step control
   was not changed.

   The machine's load was measured with 40 us copies of the same deck. One
   alone took 24.1 s of analysis; eight at once took 23.2 to 29.4 s each;
   16 at once 52.8 to 61.8 s, against 48 s for a fair share; 24 at once 103
   to 112 s, against 72 s, so with three runs a core the machine does only
   two thirds of its work. In the CI run of commit 63ea172, 17 to 19 ngspice
   processes ran at once for most of the sign-off (read from the end times
   and elapsed times in the run logs), because the trim bench ran three at
   each corner beside sign-off's eight benches, and the last of the trim's
   three waves ran nearly alone. The command benches now start a further
   ngspice process only while fewer ngspice processes than cores run on
   the machine (the first always starts), and queue their longest records
   first; the trim bench may run all nine temperatures at once where cores
   are free. The runs and their results are the same; only their order and
   overlap change. In the CI run of commit b9de548, which also holds the
   shorter records of section 4.15, at most 10 and mostly 8 ngspice
   processes ran at once (read from the run logs as above), the 108 runs
   of the sign-off took 6170 s of elapsed time together over 830 s, and
   make check took 1004 s.

4.15 Settling, fourth attempt: a faster D3 loop
   Copies of the CI run's osc decks at tt, ss_cold and ff_hot (commit
   63ea172) with the core's nodes saved show where the time goes. At ff_hot
   D3 - A reaches -106 mV of its settled -112 mV by 15 us, and the period is
   still 7 % short at 20 us, 1.5 % at 45 us and 0.05 % at 80 us: the last
   millivolts of D3 - A move the period by 0.5 to 1 % each (12 mV for 6.5 %
   at ff_hot between 20 and 50 us, 1.8 mV for 1.8 % at tt between 25 and
   40 us), and they settle with the loop's time constant. Even a preset of
   D3 to within 1 mV would leave the period 0.5 to 1 % off, which a loop of
   about 10 us then takes some 45 us to bring within 0.01 %. The loop itself
   is overdamped: OA2's margin was 96, 93 and 100 degrees at a crossover of
   26, 23 and 26 kHz (stab bench), well under the plan's limit of 50 kHz.

   Two, three and four of OA2's six 15/15 capacitors on D3 were taken out of
   the extracted OA2 in those decks (the MIM to VDDA kept):

   * stab bench: margins of 84, 84 and 85, 75, 77 and 75, and 63, 68 and 61
     degrees at crossovers of 31, 28 and 29, 35, 32 and 32, and 40, 37 and
     35 kHz at tt, ss_cold and ff_hot;
   * single periods within 0.01 % from about 68 and 98 us at tt and ff_hot
     before, from about 46 and 70 us with three taken out, and from 60 and
     70 us with four, and the largest half-period error while READY is high
     fell from 0.05, 0.24 and 0.27 % to 0.01 to 0.05 %;
   * the start rings harder: with three taken out, the periods at ff_hot ran
     +38 % and -34 % at 28 and 34 us before they settled, and wake_us went
     from 32.1, 44.3 and 51.5 us to 37.2, 35.6 and 58.8 us;
   * the supply step (step bench, MIM 45 x 45 um) gave a largest period
     error of 1.52, 4.59 and 4.34 % with three taken out (1.33, 2.43 and
     3.50 % before) and 1.83, 5.38 and 5.39 % with four, but every period
     was within 0.02 % of the settled one 40 us after the step at every
     corner (0.14 % at ff_hot before). A smaller MIM moved the error from
     ss_cold to ff_hot: 38 x 38 um gave 4.49, 8.74 and 1.68 %, 32 x 32 um
     9.06, 12.47 and 2.55 %.

   OA2 now holds four 15 x 11.25 um capacitors, the gate area of three
   15/15 ones, in the two facing rows of its layout, and keeps the MIM.
   Drawn and extracted, its own configuration gives a crossover of 30.9 to
   34.4 kHz, and in the whole circuit (scratch copies as above, and
   signoff sim of the stab, core_step and startup benches at the three
   corners) the margins are 74.6 to 76.9 degrees, the core's step response
   settles in 7.7 to 8.9 us without ringing, and the core starts in 22.7 to
   32.0 us. The trim sweeps at the three corners (signoff sim of the trim
   bench) gave settle_us of 43.2 to 94.2 us at tt, 50.9 to 79.4 us at ss up
   to 70 C and 36.3 to 80.5 us at ff, against 68.8 to 130.0, 86.4 to 146.8
   and 62.3 to 137.5 us before, so the records now take 55 us of settling
   at 0 C and below and 0.5 us more for each degree above, with 10 us of
   margin, 20 us less than before. At ss_cold, 1.62 V, the oscillator took
   90.6 us in the scratch copy (52.1 us in the CI run below, since the
   figure is noise-limited), and that record stays at 146 us.

   The trade is the supply step: its error at ss_cold and ff_hot grows by
   about 2 and 1 points, and READY's error after it with them, while its
   recovery is met at every corner. Its cure stays an OA1 output stage that
   the supply does not drive through Cc (section 4.12).

   In the CI run of commit b9de548, with the records shortened, settle_us
   was 57.8, 52.1 and 67.8 us at tt, ss_cold and ff_hot and 57.1 to 59.8 us
   over 19 of the 20 samples (100.4 us in the other, whose medians of five
   wander by 0.013 % after 70 us), wake_us 37.2, 35.6 and 58.9 us, the step
   errors 1.51, 4.63 and 4.38 % with recovery to 0.011, 0.021 and 0.006 %,
   and the benches took 6.67 million transient iterations in all, against
   7.33 million in the CI run of commit 63ea172.

5 Mismatch
==========

5.1 Block shares of the spread
   Each block was run alone over the 20 seeds of spread_mismatch at tt
   (make mismatch, doc/mismatch_record.txt). As shares of sigma(f)/f: the
   reference 2.26 % (the V-to-I OTA's offset 2.00 %, the Vr1 buffer's offset
   0.53 %, the I0 mirror 0.52 %), the core at a fixed I0 0.92 % (OA1's
   offset through I1 1.01 %, MD against M1 0.29 %), the comparator 0.48 %
   (t_d sigma 16.4 ns) and the capacitor ratio 0.004 %. Their root sum
   square is 2.49 %, against the plan's budget of 1.4 %. A block run alone
   draws other random values than the same seed in the whole circuit, so the
   shares compare in spread only.

5.2 V-to-I offset, first attempt: resizing
   Its offset sigma is 1.79 mV over 60 samples. From the operating-point gm,
   the lvt input pair gives 1.03 mV, the four nfet mirror devices 1.14 mV
   and the pfet mirror 0.63 mV. A 30/30 pair, longer loads (16/20 with an
   8/32 pfet mirror), a larger I0 mirror and a 60/7.5 pair were each run at
   tt, ss_cold and ff_hot. Each cut the offset to 0.8 to 1.4 mV but took the
   loop below 45 degrees (33 degrees at ss_cold), I0's start-up past 10 us
   (up to 24 us) or the pair's headroom at ff_hot below 0.1 V (0.077 V).
   Larger comparator pairs cut its offset from 2.15 to 1.4 mV at 6 to 28 ns
   more t_d. Nothing was changed.

5.3 V-to-I offset, second attempt: degenerated mirrors
   res_high_po degeneration of the nfet and pfet mirrors, with and without a
   doubled pair and extra capacitance on g0, gave an estimated 0.83 to
   1.59 mV. Every variant that cut it by more than 10 % lost phase margin
   (26 to 43 degrees), I0's start-up at ss_cold (11.8 to 24.9 us) or the
   pair's headroom at ff_hot (0.084 V). At ss_cold the start-up kick pulls
   g0 to 0.15 V, I0 overshoots to about 2.8 uA and Mnb sits in triode for
   about 3.5 us, and degeneration adds its drop exactly there. Nothing was
   changed. A gentler start-up kick, which would free start-up time for a
   larger pair and degeneration, was the next attempt.

5.4 V-to-I offset, third attempt: a gentler start-up kick
   The kick device (ref_startup) was narrowed to 0.5/1 with 51 kOhm in
   series, and a diode-connected lvt copy of the I0 mirror (9/4), switched
   in through a 2/0.5 pfet while the kick is on, stops g0 near its running
   level, so I0 no longer overshoots. On the old OTA this alone took I0's
   start-up from power-down to 5.4 to 7.0 us. With that start-up, three
   15/15 pair units a side, nfet mirrors of 16/10 each over 51 kOhm and a
   20/20 lvt gate capacitor on g0, the offset sigma fell to 0.97 mV over the
   20 seeds (0.97 % of f), with I0's start-up at 7.9 to 8.8 us and the
   reference's current unchanged (block benches of benches/mismatch, the
   cells as schematics). The loop kept only 45.8 degrees at ss_cold and
   45.5 degrees at ss, -40 C, 1.98 V, and the pair's headroom at ff, 125 C,
   1.62 V fell from 0.066 to 0.056 V, below the plan's 0.1 V, which the old
   design already missed there. The whole oscillator was not run with it,
   so it was not landed. Its sizes are given here so that the next attempt
   starts from them.


5.5 V-to-I offset, fourth attempt: V7 with more capacitance on g0
   The sizes of section 5.4 were kept, and the lvt gate capacitor on g0
   (Mcg) grew from 20/20 to 40/19 for the loop's phase margin, its length
   clear of the 20 um bin edge. 32/19 left 49.9 degrees at ss_cold, and
   45/19 or 50/19 took I0's start-up past 9 us at tt. With 40/19 the V-to-I
   loop kept 61.6, 52.4 and 68.0 degrees at tt, ss_cold and ff_hot and 52.3
   degrees at ss, -40 C, 1.98 V (block bench ref_stab), I0 started from
   power-down in 8.8, 8.7 and 7.1 us and in 9.6 us at ss, -40 C, 1.98 V
   (block bench ref_startup), the offset sigma stayed at 0.97 mV over the
   20 seeds, and the pair's headroom at ff, 125 C, 1.62 V stayed at
   0.056 V. In the whole circuit (osc bench, schematic with the four core
   cells extracted) the spread over the 20 seeds at tt fell from 2.11 % to
   1.35 %, and the osc, pd, startup and stab benches held every row at tt,
   ss_cold and ff_hot. This variant was landed. In the CI run of commit
   089f0bc, with the I0 mirror drawn as well, the spread was 1.39 %.

   make mismatch, rerun on this design (doc/mismatch_record.txt), gives the
   block shares of sigma(f)/f now: the reference 1.16 % (the V-to-I OTA's
   offset 0.97 %, the Vr1 buffer's offset 0.57 %, the I0 mirror 0.49 %), the
   core at a fixed I0 0.92 %, the comparator 0.46 % and the capacitor ratio
   0.004 %, 1.55 % in root sum square against the plan's 1.4 %. The whole
   circuit's 1.39 % is the figure that the row judges.

6 Model and sequencer
=====================

6.1 Ramp current alternating in the model's bias run
   With the ramp node held by a source, the trapezoidal rule made the
   source's current alternate between 1.98 and 2.09 uA from step to step at
   tt, and MD's current never settled within 1 % for the start-up figure. The
   bias run of the model bench now uses Gear integration. Its currents moved
   by less than 0.05 % against the mean of the alternating ones.

6.2 Model 0.85 % fast at tt
   The first ramp run moved the select to A about 0.4 of a half period after
   B's decision, so B had fallen to about 0.33 V and the comparator's input
   pair was fully on. A then shared 2.47 % of the step with the comparator's
   input, against 2.06 % in the whole circuit, and the model ran 0.85 % fast.
   The bench now runs the ramp twice and moves the select 2 ns after B's
   decision in the second run. The model then agreed within 0.15, 0.17 and
   0.26 % at tt, ss_cold and ff_hot (model bench, schematic with the four
   core cells extracted).

6.3 Sequencer outputs unknown with EN low from power-up
   The register sel_q is reset by the falling edge of EN, so with EN held low
   from time zero the RTL kept sel, clk and pre_a unknown in 12 of 16 input
   cases of the reset test (128 wrong outputs). The kit-cell netlist passed,
   because its flip-flop model resets on the level. The select is now gated
   by EN, which holds every output at its power-down value in both views
   (0 wrong outputs in 576 cases each), at the cost of one and2 cell.
