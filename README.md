# Germu

Germu is a 150 kHz relaxation oscillator on SKY130 whose frequency follows the
electron mobility of an nfet_01v8 pair. It is the crystal-free timebase of an
industrial wireless sensor node. Firmware reads the node's temperature sensor
and cancels the law f = A·T^B, with A and B set per part by a two-point trim at
-27 C and 105 C and one batch residual polynomial, to ±1 % from -40 C to 125 C.
It runs through the node's sleep windows and powers down to leakage when EN is
low.

## 1 Block diagram

```
            VREF                      VDDA                          VDDD
             |                         |                              |
   +---------v----------+    i0   +----v-------------+         +------v------+
   | reference          |-------->| core             |   md    | ramp        |
   |  ladder VR Vr1 Vr2 | ib_core |  M1/M3, MD array |-------->|  C_A, C_B   |
   |  V-to-I, I0 mirror |-------->|  OA1 (R0 = VR/I0)|         |  precharge  |
   |  Vr1 buffer        |  vr1b   |  OA2, M2/M4      |         |  steering   |
   |  start-up          |------------------------------------->|  mux        |
   +--+-----------------+         +----+-------------+         +------+------+
      | vr2                            | ib_cmp (copy of I1)          | vc
      |                          +-----v--------------+               |
      +------------------------->| comparator         |<--------------+
                                 +-----+--------------+
                                       | cmp
      ib_d1..3                   +-----v--------------+  sel, pre_a, pre_b
      -------------------------->| sequencer          |-----------------> ramp
                           EN -->|  logic, delay x2,  |  pd, pd_b -------> all
                                 |  watchdog          |-----------------> CLK
                                 +--------------------+
```

Every ramp is one capacitor discharged by MD's 4·I1 from Vr1 to Vr2, and a
period is two ramps, so f = 1 / (2·(C·ΔV'/(4·I1) + t_d)). VR, Vr1 and Vr2 are
taps of one ladder on VREF, and I1 is set by VR across the M1/M3 pair, so f
follows µn·Cox/C_MIM and holds no threshold voltage to first order.

## 2 Results

The table below is spec/table.md of `signoff run signoff/germu.toml` in a run
of `.ci/run` on a clean clone of commit b9de548 with an empty HOME, made on
2026-12-21. It ended SIGNOFF OPEN: every row of the specification was met,
and the two rows of the project's own that the supply step misses (the
largest period error and the error while READY is high) stand on
`signoff/pending` with their attempts. The configuration of each drawn cell
(DRC, LVS, extraction and its row) ended SIGNOFF PASS. The five drawn cells
(nmos_array, pmos_mirror, ota1, ota2 and i0_mirror) were simulated from their
extracted layout in every bench, and every other block from its schematic,
but for the sequencer's logic, which was co-simulated in Icarus with its delay
fixed at its tt value (datasheet, section 1), so signoff labels each figure
"on the schematic". Every row ran at tt, ss_cold
and ff_hot, and the spread over 20 fixed seeds at tt. The rows of the model
bench compare the real-number model with a whole-circuit transient at each
corner. `make check` took 1004 s of wall time on 8 cores, with 6,669,142
transient iterations, against 2452 s and 7.33 million in the run of commit
63ea172: OA2's loop now settles sooner (settle_us 57.8, 52.1 and 67.8 µs
against 87.1, 115.9 and 114.0 µs), so every record is 20 µs shorter, and the
benches that run several ngspice processes start one only while a core is
free.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Frequency before trim at 27 C, 1.8 V, typical; signed off with the core extracted | at least 127.5, at most 172.5 | 145.39 | kHz | tt | 145.39 | 145.39 | met on the schematic |
| Frequency before trim at every corner, within the trim range | at least 75, at most 300 | 111.86 | kHz | ff_hot | 111.86 | 181.81 | met on the schematic |
| Mismatch spread before trim at 27 C over 20 fixed seeds, sigma/mean; 3 sigma within 6 % | at most 0.02 | 0.013477 |  | tt, sigma/mean of 20 samples | 0.013477 | 0.013477 | met on the schematic |
| Residual after two-point trim and batch polynomial, -40 to 125 C at seven temperatures, exact temperature | at most 1 | 0.0262 | % | ss_cold vdd=1.8 | 0.0048 | 0.0262 | met on the schematic |
| Residual after trim, stretch target | at most 0.5 | 0.0262 | % | ss_cold vdd=1.8 | 0.0048 | 0.0262 | met on the schematic (stretch) |
| Frequency change from 1.62 to 1.98 V; signed off with the core extracted | at most 2 | 0.5988 | %/V | ss_cold | 0.1484 | 0.5988 | met on the schematic |
| Enable to the first period within 1 % of the settled period | at most 100 | 58.865 | us | ff_hot | 35.603 | 58.865 | met on the schematic |
| Wake-up, stretch target | at most 30 | 58.865 | us | ff_hot | 35.603 | 58.865 | missed on the schematic (stretch) |
| Supply current while running, VDDA, VDDD and VREF together | at most 60 | 23.345 | uA | tt | 23.345 | 23.345 | met on the schematic |
| Power-down current of the analog blocks, VDDA and VREF together | at most 0.5 | 0.020953 | uA | ff_hot | 0.020953 | 0.020953 | met on the schematic |
| Self-biased core from enable to within 1 % of its settled current | at most 50 | 31.979 | us | ff_hot | 22.68 | 31.979 | met on the schematic |
| Phase margin of the loop that holds R0 at VR | at least 45 | 54.371 | deg | ff_hot | 54.371 | 65.646 | met on the schematic |
| Phase margin of the low-voltage mirror servo, the core's own loop | at least 45 | 74.649 | deg | tt | 74.649 | 76.934 | met on the schematic |
| Least phase margin of the reference block's loops (V-to-I and Vr1 buffer) | at least 45 | 52.608 | deg | ss_cold | 52.608 | 59.491 | met on the schematic |
| Real-number model against the transistors on frequency | at most 1 | 0.1873 | % | ss_cold | 0.1455 | 0.1873 | met on the schematic |
| Failed checks in the sequencer's self-checking bench | at most 0 | 0 |  | tt | 0 | 0 | met |
| Outputs left unknown after reset | at most 0 | 0 |  | tt | 0 | 0 | met |
| Worst setup slack of the routed sequencer, slow and fast corners | at least 0 | 0.2189 | ns | tt | 0.2189 | 0.2189 | met |
| Worst hold slack of the routed sequencer, slow and fast corners | at least 0 | 0.2888 | ns | tt | 0.2888 | 0.2888 | met |
| Detailed-routing violations and unrouted nets of the sequencer | at most 0 | 0 |  | tt | 0 | 0 | met |
| Overshoot of I1 beyond 5 % after a 1 % step of I0, 1 if it rings | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Settling of I1 to 0.1 % after a 1 % step of I0 | at most 50 | 8.9263 | us | ff_hot | 7.7416 | 8.9263 | met on the schematic |
| Half periods of the ten measured periods more than 0.2 % from their capacitor's median, oscillator bench | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Half-period faults of the runs at 1.62 V and 1.98 V | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Half-period faults of the nine trim temperatures | at most 0 | 0 |  | tt vdd=1.8 | 0 | 0 | met on the schematic |
| Largest forward bias of a junction on ca, cb, vc or vr1b over the measured periods | at most 100 | -473.79 | mV | ff_hot | -474.69 | -473.79 | met on the schematic |
| Largest junction forward bias at 1.62 V and 1.98 V | at most 100 | -473.68 | mV | tt | -474.7 | -473.68 | met on the schematic |
| Largest junction forward bias over the nine trim temperatures | at most 100 | -470.8 | mV | ff_hot vdd=1.8 | -474.95 | -470.8 | met on the schematic |
| Enable to the end of the first run of five periods after which the median of every such run lies within 0.01 % of the settled period | at most 160 | 67.805 | us | ff_hot | 52.103 | 67.805 | met on the schematic |
| Enable to the rise of READY | at most 100 | 54.393 | us | ff_hot | 43.853 | 54.393 | met on the schematic |
| Largest half-period error of CLK once READY is asserted | at most 1 | 0.0584 | % | ff_hot | 0.0131 | 0.0584 | met on the schematic |
| Largest period error from the start of a supply step from 1.8 V to 1.62 V in 5 us | at most 2 | 4.6303 | % | ss_cold | 1.5095 | 4.6303 | missed on the schematic |
| Largest period error from 40 us after the start of the supply step | at most 0.1 | 0.0213 | % | ss_cold | 0.0061 | 0.0213 | met on the schematic |
| Half-period faults of the run with a supply step | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Largest half-period error of CLK after the supply step while READY is asserted | at most 2 | 6.7749 | % | ff_hot | 2.545 | 6.7749 | missed on the schematic |
| Frequency of the real-number model at 27 C, 1.8 V, typical | at least 127.5, at most 172.5 | 145.6 | kHz | tt | 145.6 | 145.6 | met on the schematic |

The residual after trim was 0.0048, 0.0262 and 0.0230 % at tt, ss_cold and
ff_hot (the batch polynomial was fitted at tt), with B = -1.481, -1.477 and
-1.484. The supply sensitivity was 0.148, 0.599 and 0.197 %/V, without the
change of the logic's delay with the supply, which adds to it. Wake-up took
37.2, 35.6 and 58.9 µs, settling to 0.01 % took 57.8, 52.1 and 67.8 µs, and
READY rose 47.5, 43.9 and 54.4 µs after EN, after which no half period of CLK
was more than 0.07 % off. After a supply step from 1.8 to 1.62 V in 5 µs the
largest period error was 1.51, 4.63 and 4.38 %, and 40 µs after the step
every period was within 0.021 % of the settled one. No whole-circuit run had
a half-period fault, and every junction on the timing nodes stayed reverse
biased by at least 470 mV. The sequencer met its testbench, its reset test in
both views, and the stock OpenROAD flow with 0.219 ns of setup slack,
0.289 ns of hold slack and no routing violation.

![One period at tt](doc/osc_period.png)

![Frequency and residual after trim](doc/trim_corners.png)

![Core layout](doc/core_layout.png)

The first two plots are made by `make plots` from the runs of the osc and
trim benches in the CI run above. The third shows the five drawn cells
(nmos_array, pmos_mirror, ota2, ota1 and i0_mirror) as their Magic scripts
draw them. The datasheet (doc/datasheet.rst) gives every figure with its corner, its
source and its run, the error budget and the node-level accuracy.

## 3 Use

The project needs `signoff`, the sign-off command installed on the design
machines, besides ngspice (with KLU and d_cosim), Icarus Verilog, xschem,
Yosys (with read_slang), OpenROAD with the OpenROAD flow scripts under
`FLOW_HOME`, Magic, netgen, KLayout, tclsh and the SKY130 PDK under
`PDK_ROOT`. `make plots` installs gnuplot where it is missing. Only a
run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that
everything that failed is listed in `signoff/pending`.

The oscillator at the typical corner, printing frequency, wake-up time,
settling time, READY's delay and supply current (about 2 CPU minutes):

```
make osc
```

The tests (the Tcl tests, then `signoff run` on every configuration in
`signoff/`):

```
make check
```

CI runs `bash .ci/run`, which installs what is missing and calls `make check`.
`make flow` takes the sequencer through the stock OpenROAD flow alone, with
its outputs in build/flow.
`make test` runs the Tcl tests alone and `make osc CORNER=ss_cold` runs the
oscillator at another corner. Besides the oscillator, make check runs a
supply step from 1.8 V to 1.62 V in 5 µs at every corner (bench step), and
every whole-circuit record holds its corner's settling to 0.01 % and eleven
settled periods. Four targets run outside CI and record what
they printed, failures too: `make crossings` runs each block's shortest bench
and the oscillator, with a 260 us record, at the corner crossings
(doc/crossings_record.txt), `make decision` runs the sequencer's decisions
with the logic as kit cells and co-simulated (doc/decision_record.txt),
`make mismatch` runs each block alone over the seeds of the spread
(doc/mismatch_record.txt), and `make osc-dr8` starts the oscillator with C_A
just above Vr2 (doc/dr8_record.txt). `make batch-poly` fits the trim's batch
polynomial on the typical sweep. Two more targets run the real-number model
where the transistors would take too long: `make model-records` gives the
residual after trim every 5 C and the node-level accuracy
(doc/model_record.txt), and `make model-mismatch` the residual after trim over
the 20 seeds of the spread (doc/model_mismatch_record.txt).

The whole-circuit benches run the sequencer's synthesised kit-cell netlist in
Icarus through ngspice's d_cosim, with kit buffers at transistor level on every
logic input and output (spice/logic_cosim.spice), because the kit flip-flop at
transistor level changed state with its clock steady in ngspice (Germu design
notes, section 4.1). The five drawn cells are simulated from their
extracted layout in every bench, and the other blocks from their schematics.

## 4 Ports

The macro `germu` (spice/germu.spice) has these ports.

| Port | Direction | Level | Function |
|------|-----------|-------|----------|
| VDDA | supply | 1.62 V to 1.98 V | analog blocks |
| VDDD | supply | same as VDDA | sequencer and switch drivers |
| VSS | ground | 0 V | common ground |
| VREF | input | 1.2 V | ladder reference, from the node's reference |
| EN | input | VDDD logic | high runs, low is deep shutdown |
| CLK | output | VDDD logic | oscillator output |
| READY | output | VDDD logic | rises once the start is over, low while EN is low |

## 5 Files

| Path | Contents |
|------|----------|
| xschem/ | leaf cells, xschem schematics on the kit's symbols |
| spice/ | reference, core, sequencer and top levels, hand-written SPICE, and the two views of the logic |
| rtl/ | sequencer logic, SystemVerilog, its co-simulation wrapper, and the real-number model |
| flow/ | the sequencer's configuration, constraints and script for the stock OpenROAD flow |
| layout/ | Magic scripts of the drawn core cells |
| benches/ | sign-off benches, plain ngspice decks, block benches in benches/blocks/ and benches/cells/, the model's block decks and testbench in benches/model/, the sequencer's testbenches in benches/seq/, and the configurations of the targets outside CI |
| tcl/ | frequency extraction, trim fit, model parameters, whole-circuit runs, sequencer synthesis and bench scripts |
| tests/ | Tcl tests, planted faults in tests/faults/ |
| signoff/ | sign-off configurations (the whole circuit and each drawn cell), locked limits, open items |
| doc/ | datasheet, design review, design notes, run records, plots and their scripts |
