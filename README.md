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
of `.ci/run` on a clean clone of commit 76472de with an empty HOME, made on
2026-12-21. It ended SIGNOFF PASS, and so did the configuration of each drawn
cell (DRC, LVS, extraction and its row). The five drawn cells (nmos_array,
pmos_mirror, ota1, ota2 and i0_mirror) were simulated from their extracted
layout in every bench, and every other block from its schematic, so signoff
labels each figure "on the schematic". Every row ran at tt, ss_cold and
ff_hot, and the spread over 20 fixed seeds at tt. The rows of the model bench
compare the real-number model with a whole-circuit transient at each corner.
`make check` took 2996 s of wall time on 8 cores, against the 30 minutes
aimed at, which stays open in `signoff/pending` with the other figures of the
plan that are not met. A second run of `.ci/run` on commit 297e24b, which
changes documents and the records made outside CI, gave the same table and
verdicts in 2388 s of `make check`. The commits after it change documents
and one comment of the Makefile only.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Frequency before trim at 27 C, 1.8 V, typical; signed off with the core extracted | at least 127.5, at most 172.5 | 145.39 | kHz | tt | 145.39 | 145.39 | met on the schematic |
| Frequency before trim at every corner, within the trim range | at least 75, at most 300 | 111.87 | kHz | ff_hot | 111.87 | 181.82 | met on the schematic |
| Mismatch spread before trim at 27 C over 20 fixed seeds, sigma/mean; 3 sigma within 6 % | at most 0.02 | 0.013932 |  | tt, sigma/mean of 20 samples | 0.013932 | 0.013932 | met on the schematic |
| Residual after two-point trim and batch polynomial, -40 to 125 C at seven temperatures, exact temperature | at most 1 | 0.0253 | % | ss_cold vdd=1.8 | 0.0043 | 0.0253 | met on the schematic |
| Residual after trim, stretch target | at most 0.5 | 0.0253 | % | ss_cold vdd=1.8 | 0.0043 | 0.0253 | met on the schematic (stretch) |
| Frequency change from 1.62 to 1.98 V; signed off with the core extracted | at most 2 | 0.5704 | %/V | ss_cold | 0.1522 | 0.5704 | met on the schematic |
| Enable to the first period within 1 % of the settled period | at most 100 | 51.289 | us | ff_hot | 31.299 | 51.289 | met on the schematic |
| Wake-up, stretch target | at most 30 | 51.289 | us | ff_hot | 31.299 | 51.289 | missed on the schematic (stretch) |
| Supply current while running, VDDA, VDDD and VREF together | at most 60 | 23.252 | uA | tt | 23.252 | 23.252 | met on the schematic |
| Power-down current of the analog blocks, VDDA and VREF together | at most 0.5 | 0.020953 | uA | ff_hot | 0.020953 | 0.020953 | met on the schematic |
| Self-biased core from enable to within 1 % of its settled current | at most 50 | 25.551 | us | ss_cold | 15.95 | 25.551 | met on the schematic |
| Phase margin of the loop that holds R0 at VR | at least 45 | 54.428 | deg | ff_hot | 54.428 | 65.735 | met on the schematic |
| Phase margin of the low-voltage mirror servo, the core's own loop | at least 45 | 89.836 | deg | ss_cold | 89.836 | 97.378 | met on the schematic |
| Least phase margin of the reference block's loops (V-to-I and Vr1 buffer) | at least 45 | 52.573 | deg | ss_cold | 52.573 | 59.491 | met on the schematic |
| Real-number model against the transistors on frequency | at most 1 | 0.2264 | % | ff_hot | 0.1489 | 0.2264 | met on the schematic |
| Failed checks in the sequencer's self-checking bench | at most 0 | 0 |  | tt | 0 | 0 | met |
| Outputs left unknown after reset | at most 0 | 0 |  | tt | 0 | 0 | met |
| Worst setup slack of the routed sequencer, slow and fast corners | at least 0 | 0.3613 | ns | tt | 0.3613 | 0.3613 | met |
| Worst hold slack of the routed sequencer, slow and fast corners | at least 0 | 0.2777 | ns | tt | 0.2777 | 0.2777 | met |
| Detailed-routing violations and unrouted nets of the sequencer | at most 0 | 0 |  | tt | 0 | 0 | met |
| Overshoot of I1 beyond 5 % after a 1 % step of I0, 1 if it rings | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Settling of I1 to 0.1 % after a 1 % step of I0 | at most 50 | 27.755 | us | ff_hot | 17.967 | 27.755 | met on the schematic |
| Half periods of the ten measured periods more than 0.2 % from their capacitor's median, oscillator bench | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Half-period faults of the runs at 1.62 V and 1.98 V | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Half-period faults of the nine trim temperatures | at most 0 | 0 |  | tt vdd=1.8 | 0 | 0 | met on the schematic |
| Largest forward bias of a junction on ca, cb, vc or vr1b over the measured periods | at most 100 | -473.81 | mV | ff_hot | -474.73 | -473.81 | met on the schematic |
| Largest junction forward bias at 1.62 V and 1.98 V | at most 100 | -473.7 | mV | tt | -474.74 | -473.7 | met on the schematic |
| Largest junction forward bias over the nine trim temperatures | at most 100 | -470.84 | mV | ff_hot vdd=1.8 | -475 | -470.84 | met on the schematic |
| Frequency of the real-number model at 27 C, 1.8 V, typical | at least 127.5, at most 172.5 | 145.61 | kHz | tt | 145.61 | 145.61 | met on the schematic |

The residual after trim was 0.0043 % at tt (the corner at which the batch
polynomial was fitted), 0.0253 % at ss_cold and 0.0181 % at ff_hot, with
B = -1.481, -1.477 and -1.484. The supply sensitivity was 0.152, 0.570 and
0.199 %/V. No whole-circuit run had a half-period fault, and every junction
on the timing nodes stayed reverse biased by at least 470 mV. The sequencer
met its testbench (0 failed checks), its reset test in both views, and the
stock OpenROAD flow with 0.361 ns of setup slack, 0.278 ns of hold slack and
no routing violation.

![One period at tt](doc/osc_period.png)

![Frequency and residual after trim](doc/trim_corners.png)

![Core layout](doc/core_layout.png)

The first two plots are made by `make plots` from the runs of the osc and
trim benches of `make check`. The third shows the five drawn cells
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
settling time, READY's delay and supply current (about 5 CPU minutes):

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
