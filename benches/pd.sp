Germu power-down current
* -----------------------------------------------------------------------------
* pd.sp  Power-down current of the analog blocks, EN held low
* -----------------------------------------------------------------------------

.include ../spice/germu.spice
.include ../spice/logic_cosim.spice

.param vdd=1.8
.param vref=1.2

* supplies
vdda    vdda    0 {vdd}
vddd    vddd    0 {vdd}
vdriver vdriver 0 {vdd}

* node reference, 1 kOhm source
vref_source vref_source 0 {vref}
rref        vref_source vref 1k

* enable held low by a kit buffer
xen     0 0 0 vdriver vdriver en sky130_fd_sc_hd__buf_1

* macro
xdut    vdda vddd 0 vref en clk ready germu
xload   clk 0 0 vdriver vdriver clk_b sky130_fd_sc_hd__inv_1
xload_ready ready 0 0 vdriver vdriver ready_b sky130_fd_sc_hd__inv_1

.save i(vdda) i(vddd) i(vref_source) v(clk)
.tran 10n 20u

.control
set num_threads=1
run
rusage all

* Leakage is averaged over the second half, after the nodes have settled.
meas tran i_vdda avg i(vdda)        from=10u to=20u
meas tran i_vref avg i(vref_source) from=10u to=20u
meas tran i_vddd avg i(vddd)        from=10u to=20u
let ipd = -(i_vdda + i_vref) * 1e6
let ipd_logic = -i_vddd * 1e6
echo ipd_ua = $&ipd
echo ipd_logic_ua = $&ipd_logic
.endc

.end
