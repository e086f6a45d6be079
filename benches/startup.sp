Germu reference and core start-up
* -----------------------------------------------------------------------------
* startup.sp  Reference and core from power-down, slow EN edge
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

* Enable rises over 10 us into a kit buffer.
ven_in  en_in 0 pwl(0 0 5u 0 15u {vdd})
xen     en_in 0 0 vdriver vdriver en sky130_fd_sc_hd__buf_1

* The macro's blocks, as in germu.spice, with I0 metered into the core and the
* core's own supply metered. Each toggle disturbs both currents, so they are
* averaged over each period of CLK before they are judged.
xreference  vdda 0 vref pd pd_b vr1b vr2 i0_out ib_core ib_d1 ib_d2 ib_d3 reference
vmeter_i0   i0_out i0 0
vmeter_core vdda vdda_core 0
xcore       vdda_core 0 pd pd_b i0 ib_core md ib_cmp core
xramp       vdda vddd 0 vr1b md sel pre_a pre_b vc ramp
xcomparator vdda 0 vc vr2 ib_cmp pd pd_b cmp comparator
xsequencer  vddd 0 en cmp ib_d1 ib_d2 ib_d3 sel pre_a pre_b pd pd_b clk ready sequencer
xwires      0 i0 ib_core md ib_cmp vr1b vr2 vc cmp sel pre_a pre_b pd pd_b ib_d1 ib_d2 ib_d3
+           germu_wires
xload       clk 0 0 vdriver vdriver clk_b sky130_fd_sc_hd__inv_1
xload_ready ready 0 0 vdriver vdriver ready_b sky130_fd_sc_hd__inv_1

.save i(vmeter_core) i(vmeter_i0) v(en_in) v(clk)
.tran 100n 100u

.control
set num_threads=1
run
rusage all
wrdata core_current.txt i(vmeter_core)
wrdata i0_current.txt i(vmeter_i0)
wrdata en.txt v(en_in)
wrdata clk.txt v(clk)
.endc

.end
