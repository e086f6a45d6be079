.. ----------------------------------------------------------------------------
.. datasheet.rst  Germu oscillator macro, datasheet
.. ----------------------------------------------------------------------------

==========================================================
Germu: 150 kHz mobility-referenced oscillator, SKY130
==========================================================

1 Description
=============

Germu is a relaxation oscillator whose frequency follows the electron
mobility of an nfet_01v8 pair. It is the crystal-free timebase of an
industrial wireless sensor node. Firmware reads the node's temperature sensor
and cancels the law f = A·T^B, with A and B set per part by a two-point trim at
-27 C and 105 C and one batch polynomial fitted at typical, to within ±1 % from
-40 C to 125 C at 1.8 V.

The core forces the gates of M1 and M3 apart by VR while a low-voltage mirror
makes M3 carry the current of M1, so in strong inversion

    I1 = (µn·Cox/2)·(W1/L1)·VR² / (1 − √(n/m))²,    n = 1, m = 4

The output device MD sinks 4·I1 from one of two MIM capacitors at a time. Each
ramp runs from Vr1 to Vr2, and a comparator biased from a copy of I1 ends it,
so

    f = 1 / (2·(C·ΔV'/(4·I1) + t_d)),    ΔV' = Vr1 − Vr2 − δ

where δ is the charge that the new capacitor shares with the comparator's
input at each toggle. VR, Vr1 and Vr2 are taps of one ladder on VREF, so f
follows µn·Cox/C_MIM·VREF and holds no threshold voltage to first order.

The figures of this datasheet come from transistor-level ngspice runs of
`signoff run signoff/germu.toml` in the CI run of commit b9de548 on a clean
clone (SIGNOFF OPEN, with only two of the supply step's own rows open), in
which the five drawn cells (nmos_array, pmos_mirror, ota1, ota2 and
i0_mirror) are simulated from their extracted layout and every other block
from its schematic, but for the sequencer's logic: its kit-cell netlist is
co-simulated in Icarus between kit buffers at transistor level, with its delay
fixed at 1 ns, its value at tt (spice/logic_cosim.spice), so that delay does
not move with the supply, the temperature or the process. This holds unless a
figure is marked as coming from the real-number model or names another run.

2 Ports
=======

The macro germu (spice/germu.spice) has the ports below.

========  =========  ================  ==================================================
Port      Direction  Level             Function
========  =========  ================  ==================================================
VDDA      supply     1.62 to 1.98 V    analog blocks
VDDD      supply     same as VDDA      sequencer and switch drivers
VSS       ground     0 V               common ground and substrate
VREF      input      1.2 V             ladder reference from the node
EN        input      VDDD logic        high runs, low is deep shutdown
CLK       output     VDDD logic        oscillator output, capacitor select
READY     output     VDDD logic        rises once the start is over, low while EN is low
========  =========  ================  ==================================================

3 Operating conditions
======================

The macro is specified over the conditions below. The three sign-off corners
are tt (27 C, 1.8 V), ss_cold (slow process, -40 C, 1.62 V, high resistors and
capacitors) and ff_hot (fast process, 125 C, 1.98 V, low resistors and
capacitors).

=====================  ==================  ========================================
Condition              Range               Note
=====================  ==================  ========================================
Supply VDDA, VDDD      1.62 to 1.98 V      both at the same level
Reference VREF         1.2 V               through up to 1 kOhm of source impedance
Junction temperature   -40 to 125 C        die temperature known to the firmware
Process                ss, tt, ff          with the kit's resistor and MIM corners
CLK and READY loads    one kit cell input  sky130_fd_sc_hd__inv_1 on each
=====================  ==================  ========================================

4 Characteristics
=================

4.1 Specification rows
----------------------

The table gives each row of the specification with its worst figure over the
corners that the row names. "Extracted core" means the whole circuit with the
five drawn cells extracted and every other block as schematic, the
sequencer's logic co-simulated as section 1 gives.

.. list-table::
   :header-rows: 1
   :widths: 30 14 16 12 28

   * - Parameter
     - Limit
     - Figure
     - Corner
     - Source
   * - Frequency before trim, 27 C, 1.8 V, typical
     - 127.5 to 172.5 kHz
     - 145.39 kHz
     - tt
     - extracted core, osc bench
   * - Frequency before trim, every corner
     - 75 to 300 kHz
     - 111.86 to 181.81 kHz
     - ff_hot, ss_cold
     - extracted core, osc bench
   * - Spread from mismatch, σ/mean, 20 seeds
     - at most 2 %
     - 1.35 %
     - tt
     - extracted core, osc bench
   * - Residual after trim, -40 to 125 C, 1.8 V
     - within ±1 %
     - 0.0048, 0.0262, 0.0230 %
     - tt, ss_cold, ff_hot
     - extracted core, trim bench
   * - Supply sensitivity, 1.62 to 1.98 V
     - at most 2 %/V
     - 0.148, 0.599, 0.197 %/V
     - tt, ss_cold, ff_hot
     - extracted core, supply bench; leaves out the change of the logic's
       delay with the supply (section 1), which adds to the sensitivity
   * - Enable to a period within 1 % of settled
     - at most 100 µs
     - 37.2, 35.6, 58.9 µs
     - tt, ss_cold, ff_hot
     - extracted core, osc bench
   * - Supply current, running
     - at most 60 µA
     - 23.35 µA
     - tt
     - extracted core, osc bench
   * - Power-down current, analog blocks
     - at most 0.5 µA
     - 0.0210 µA
     - ff_hot
     - extracted core, pd bench
   * - Model agreement on frequency
     - within 1 %
     - 0.146, 0.187, 0.146 %
     - tt, ss_cold, ff_hot
     - model against extracted core, model bench

4.2 Stability and start-up
--------------------------

Each feedback loop is shown stable with its real load by an AC injection
(stab bench), and the self-biased core is shown to start from power-down.

=============================================  ===========  ===================  ====
Parameter                                      Limit        tt, ss_cold, ff_hot  Unit
=============================================  ===========  ===================  ====
Phase margin, OA1 loop (R0 at VR)              at least 45  61.9, 65.6, 54.4     deg
Phase margin, OA2 loop (core's own)            at least 45  74.6, 76.9, 75.1     deg
Phase margin, reference loops (least)          at least 45  59.5, 52.6, 57.6     deg
Core start-up from EN to 1 % of its current    at most 50   22.7, 23.7, 32.0     µs
=============================================  ===========  ===================  ====

4.3 Other figures
-----------------

The benches also print figures that no row holds, so that the plan's budgets
are measured.

===================================  =========================  ======  ==========
Figure                               tt, ss_cold, ff_hot        Unit    Bench
===================================  =========================  ======  ==========
Comparator delay t_d                 160, 124, 211              ns      osc
t_d share of a half period           4.65, 4.51, 4.71           %       osc
Charge shared at a toggle, δ/ΔV      1.90, 1.70, 2.08           %       model
Ramp capacitance per capacitor       14.97, 16.78, 13.26        pF      model
Precharge error at a toggle          0.008, 0.021, -0.001       mV      osc
Half-period faults in ten periods    0, 0, 0                    count   osc
Largest junction forward bias        -473.8 to -474.7           mV      osc
===================================  =========================  ======  ==========

4.4 Start, READY and supply step
--------------------------------

Rows of the project's own hold the start and the response to a supply step.
The table gives them with the stretch row on wake-up. settle_us is taken on
medians of five periods, because single periods scatter by up to 0.04 % with
the solver's time step. The step bench takes VDDA and VDDD from 1.8 V to
1.62 V in 5 µs at 90 µs, at every corner.

===============================================  ============  =====================  ====
Parameter                                        Limit         tt, ss_cold, ff_hot    Unit
===============================================  ============  =====================  ====
Enable to a period within 1 % (stretch)          at most 30    37.2, 35.6, 58.9       µs
Enable to settling within 0.01 %                 at most 160   57.8, 52.1, 67.8       µs
Enable to READY                                  at most 100   47.5, 43.9, 54.4       µs
Half-period error while READY is high            at most 1     0.013, 0.033, 0.058    %
Period error after the supply step               at most 2     1.51, 4.63, 4.38       %
Period error from 40 µs after the step           at most 0.1   0.011, 0.021, 0.006    %
Half-period error after the step, READY high     at most 2     2.55, 4.81, 6.77       %
===============================================  ============  =====================  ====

The stretch row on wake-up, the step error at ss_cold and ff_hot and the
error while READY is high after the step are not met, and stand on the pending
list with their attempts. OA1's output lags a falling supply through its
Miller capacitor, and the MIM capacitor from D3 to VDDA in OA2 returns most of
the charge that M3 then loses, but not at every corner. OA2 holds less
capacitance on D3 than before, so its loop settles sooner, and the period is
back within 0.1 % 40 µs after the step at every corner, at the cost of a
larger error during the step (1.33, 2.43 and 3.50 % before, Germu design
notes, section 4.15). At the corner crossings (make crossings,
doc/crossings_record.txt) READY rises 34.2 to 71.0 µs after EN, the latest at
ff with high passives (88.7 kHz), with the half periods within 0.09 % of their
settled values from then on.

5 Operation
===========

While EN is low every block is off, the ladder is open and the sequencer holds
sel, pre_a and pre_b low. When EN rises, the reference and the core start
within about 32 µs. A rising comparator output toggles sel, so MD moves to the
other capacitor at once. A capacitor is precharged from the buffered Vr1 only
while it has been unselected for D (about 150 ns), so the selected one is
never precharged. A watchdog toggles sel again once the comparator output has
stayed high for Tw (about 1 µs), and then at shorter intervals while it stays
high, because its short output pulse resets its timing capacitor only in part,
so the loop starts from any state. CLK is sel and has a duty cycle of 50 %
within the two capacitors' match.

The first periods after EN are watchdog toggles and the period then settles,
so READY marks the end of the start. It rises at the select edge of the 14th
toggle made by a rising comparator output since EN rose (READY_TOGGLES in
rtl/germu_seq.sv, at most 31). Watchdog toggles are not counted, because
their number follows the start-up time. READY is low while EN is low and
falls with EN in any phase. The count is set at the fastest corner crossing
(ss, -40 C, 1.62 V, low resistors and capacitors, 229.6 kHz), where the
half periods come within 1 % of their settled values after about 11
comparator-ended toggles, and it keeps READY within 100 µs of EN at the
slowest crossing (ff, 125 C, 1.98 V, high resistors and capacitors,
88.7 kHz), where five watchdog toggles come first (oscillator runs of commit
8265a00, before OA2's loop was made faster; Germu design notes, section
4.13).

The figure below shows one period at tt.

.. image:: osc_period.png

The next figure shows the start from enable at tt.

.. image:: wake.png

6 Trim
======

Firmware measures the frequency at -27 C and 105 C, with the die temperature
known, and solves f = A·T^B (T in kelvin) for A and B. The estimate at any
temperature is then A·T^B·Q(T), where Q is the batch polynomial in
tcl/batch_poly.tcl, fitted once on the typical sweep
(Q(x) = c0 + c1·x + ... + c4·x⁴, x = (T − 27 C)/100 C). The trim command of CI
simulates the whole circuit at both trim points and at seven temperatures from
-40 C to 125 C, at each corner.

The figure below gives the frequency before trim and the residual after trim
at the three corners, from the trim runs of CI.

.. image:: trim_corners.png

7 Accuracy
==========

7.1 Error budget
----------------

Each part is trimmed alone, so every error that is a fixed ratio of f drops
out, and what remains is the part of each source that changes with
temperature or supply. The table gives each source after trim, at 1.8 V ±5 %
from -40 C to 125 C, with the run or calculation behind it.

.. list-table::
   :header-rows: 1
   :widths: 22 14 64

   * - Source
     - After trim
     - Run or calculation
   * - Mirror mismatch and offsets
     - ±0.060 %
     - Before trim the spread is 1.35 % of f (σ, osc bench over 20 seeds),
       and the core's share 0.92 % (make mismatch, before OA2's loop was
       made faster). Trimmed alone over the 20 seeds, the model's largest
       residual ranges from 0.068 to 0.140 % against 0.080 % without
       mismatch (make model-mismatch, doc/model_mismatch_record.txt, and
       make model-records at tt, both on the design of commit b9de548), so
       mismatch moves it by at most 0.060 %.
   * - Comparator offset drift and delay
     - in the rows above and below
     - t_d falls from 4.68 % of the half period at -40 C to 4.49 % at 125 C
       (model at tt, parameters of the CI run of commit 63ea172). The power law and the batch polynomial take up that
       change, and what is left is part of the fit residual. The offset's
       drift is in the mismatch row, since each seed draws the comparator's
       mismatch.
   * - Capacitor ratio
     - 0 %
     - A period is one ramp of each capacitor, so their ratio does not enter
       f. C_A and C_B match within 0.0078 % (σ, make mismatch), and the
       kit's MIM model has no temperature coefficient.
   * - Supply
     - ±0.05 %
     - 0.599 %/V at worst (supply bench, ss_cold) over ±0.09 V. The bench
       holds the sequencer logic's delay at its tt value (section 1), so it
       leaves out that delay's change with the supply, which adds to the
       sensitivity.
   * - Fit residual
     - ±0.026 %
     - Largest residual of the transistors over the three corners (trim
       bench, ss_cold). The model gives 0.072 to 0.081 % every 5 C (make
       model-records), which holds its own error in the shape of f(T), since
       it sits 0.03 to 0.23 % above the transistors over temperature, most
       at ff, -40 C.
   * - **Total**
     - **±0.14 %**
     - Linear sum of the rows.

7.2 Node-level accuracy
-----------------------

The firmware applies the law at the temperature that the node's sensor
reports, so the sensor's error adds the frequency's slope times that error.
The specification gives the slope as 0.5 to 0.65 % per degree. The law's own
slope ``|B|/T`` is 0.64 %/C at -40 C and 0.37 %/C at 125 C for B = -1.479 to
-1.485 (make model-records), so the worst temperature is -40 C, where it reaches
the top of the specification's range.

The table gives the node-level accuracy at -40 C, the worst temperature, as
the budget's ±0.14 % plus 0.65 %/C times the sensor's error.

==================  ==================
Sensor error (C)    Node accuracy (%)
==================  ==================
±0.25               ±0.30
±0.5                ±0.47
±1.0                ±0.79
±1.5                ±1.12
==================  ==================

A sensor accurate to ±1.0 C keeps the node within ±0.79 %, and the node stays
within ±1 % for a sensor error of up to ±1.3 C.

8 Real-number model
===================

rtl/germu_model.sv models the macro in SystemVerilog with real numbers. It
takes EN, the temperature and the supply, and gives CLK with the modelled
period and wake-up. Its sequencer is the synthesisable germu_seq, whose READY
is left inside the model, since the model bench judges the frequency alone.
Each ramp
discharges one capacitor C from V1 by a current that follows the capacitor's
voltage, I(v) = I_BOTTOM + g·(v − V2), and the comparator rises T_D after the
crossing of V2. The current follows temperature as a power law with curvature
in T/T0, T_D scales as 1/I because the comparator is biased from a copy of
I1, and the supply moves the ramp rate by SUPPLY_COEF per volt.

The model bench (tcl/model_bench.tcl) finds the parameters at each corner
from block runs of the transistors at that corner, runs the model, and runs one
whole-circuit transient for comparison.

==================  ===========================================================
Parameter           Block run
==================  ===========================================================
V1, V2, their TC    reference and core with the ramp node held (bias run)
I_TOP, I_BOTTOM     MD's current with its drain at Vr1 and at Vr2 (bias run)
I_EXP, I_CURV       the bias run at -40, 27 and 125 C
SUPPLY_COEF         the bias run at the other end of the supply range
C_RAMP, SHARE       ramp and comparator with the bias run's currents (ramp run)
T_D, T_RECOVER      the comparator's delay on that ramp (ramp run)
T_START             MD's current from EN to within 1 % (bias run)
==================  ===========================================================

The table below gives the model against the transistors at each corner.

=========  ==================  ==============  ===========  ==============
Corner     Transistors (kHz)   Model (kHz)     Error (%)    Model wake (µs)
=========  ==================  ==============  ===========  ==============
tt         145.39              145.60          0.146        42.8
ss_cold    181.81              182.15          0.187        35.2
ff_hot     111.86              112.02          0.146        63.3
=========  ==================  ==============  ===========  ==============

9 Sequencer
===========

The sequencer (rtl/germu_seq.sv) is mapped by Yosys to sky130_fd_sc_hd cells.
Its self-checking testbench runs it around the model's ramp and comparator and
checks, at every toggle, one toggle for each decision, that the selected
capacitor is never precharged, that a precharge starts only after D and lasts
to the next toggle, that a second comparator edge 20 to 140 ns after a toggle
leaves the oscillator running, that the watchdog restarts a stuck comparator
within Tw, and that EN low returns every output to its power-down value.
It also checks that READY rises at the select edge of the Nth
comparator-ended toggle and not before, that watchdog toggles and cmp edges
inside a watchdog pulse leave the count unchanged, and that READY falls with
EN in every phase and rises again only after N new comparator-ended toggles.
A reset test holds EN low in every input combination and from a running
state, on the RTL and on the kit-cell netlist, and counts any output that is
unknown or off its power-down value.

The script flow/flow_bench.tcl takes the RTL through the stock OpenROAD flow
on sky130hd, with the slow (ss, -40 C, 1.60 V) and fast (ff, -40 C, 1.95 V)
Liberty corners and a 5 % derate, and times the two 100 C views as well. The
constraints time cmp and the watchdog as clocks of 10 ns, twice the rate of
the closest decisions (a second cmp edge 20 ns after a toggle), since no
clock of its own drives the register. The table gives the results of the CI
run.

==================================  ========  =====================
Figure                              Limit     Result
==================================  ========  =====================
Failed checks of the testbench      0         0 of 20,834
Unknown outputs after reset         0         0 (RTL and kit cells)
Worst setup slack, routed           ≥ 0 ns    0.219 ns
Worst hold slack, routed            ≥ 0 ns    0.289 ns
Routing violations                  0         0
==================================  ========  =====================

10 Layout
=========

The M1/M3/MD array, the M2/M4 mirror, OA1, OA2 and the I0 mirror are drawn
common-centroid by Magic Tcl scripts (layout/) and are extracted in every
whole-circuit bench.
Each has its own configuration of kind analog with DRC, LVS and one row.

.. image:: core_layout.png
