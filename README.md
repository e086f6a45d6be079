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

The table below is spec/table.md of `signoff run signoff/germu.toml` in the CI
run named under it. @@TABLE

![One period at tt](doc/osc_period.png)

![Trim sweep at tt](doc/trim_tt.png)

![Core layout](doc/core_layout.png)

The first two plots are made by `make plots` from the tt runs of the osc and
trim benches of `make check`. The third shows the four drawn core cells
(nmos_array, pmos_mirror, ota2 and ota1) as their Magic scripts draw them.

## 3 Use

The project needs `signoff`, the sign-off command installed on the design
machines, besides ngspice (with KLU and d_cosim), Icarus Verilog, xschem,
Yosys (with read_slang), Magic, netgen, KLayout, tclsh and the SKY130 PDK
under `PDK_ROOT`. `make plots` installs gnuplot where it is missing. Only a
run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that
everything that failed is listed in `signoff/pending`.

The oscillator at the typical corner, printing frequency, wake-up time and
supply current (about 5 CPU minutes):

```
make osc
```

The tests (the Tcl tests, then `signoff run` on every configuration in
`signoff/`):

```
make check
```

CI runs `bash .ci/run`, which installs what is missing and calls `make check`.
`make test` runs the Tcl tests alone and `make osc CORNER=ss_cold` runs the
oscillator at another corner. Three targets run outside CI and record what
they printed, failures too: `make crossings` runs each block's shortest bench
and the oscillator at the corner crossings (doc/crossings_record.txt), `make
decision` runs the sequencer's decisions with the logic as kit cells and
co-simulated (doc/decision_record.txt), and `make osc-dr8` starts the
oscillator with C_A just above Vr2 (doc/dr8_record.txt). `make batch-poly`
fits the trim's batch polynomial on the typical sweep.

The whole-circuit benches run the sequencer's synthesised kit-cell netlist in
Icarus through ngspice's d_cosim, with kit buffers at transistor level on every
logic input and output (spice/logic_cosim.spice), because the kit flip-flop at
transistor level changed state with its clock low in ngspice (Germu design
notes, section 4.1). The four drawn core cells are simulated from their extracted
layout in every bench, and the other blocks from their schematics.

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

## 5 Files

| Path | Contents |
|------|----------|
| xschem/ | leaf cells, xschem schematics on the kit's symbols |
| spice/ | reference, core, sequencer and top levels, hand-written SPICE, and the two views of the logic |
| rtl/ | sequencer logic, SystemVerilog, and its co-simulation wrapper |
| layout/ | Magic scripts of the drawn core cells |
| benches/ | sign-off benches, plain ngspice decks, block benches in benches/blocks/ and benches/cells/, and the configurations of the targets outside CI |
| tcl/ | frequency extraction, trim fit, whole-circuit runs, sequencer synthesis and bench scripts |
| tests/ | Tcl tests, planted faults in tests/faults/ |
| signoff/ | sign-off configurations (the whole circuit and each drawn cell), locked limits, open items |
| doc/ | design review, design notes, run records, datasheet plots and their scripts |
