Germu model bench: reference and core bias
* -----------------------------------------------------------------------------
* bias.sp  Ramp current at Vr1 and Vr2, taps and comparator bias
* -----------------------------------------------------------------------------

.include ../../spice/reference.spice
.include ../../spice/core.spice

.param vref=1.2

* Gear integration: with the trapezoidal rule the current of the source that
* holds the ramp node alternates by 5 % from step to step.
.option method=gear

* supplies
vdda    vdda    0 {vdd}
vddd    vddd    0 {vdd}

* node reference, 1 kOhm source
vref_source vref_source 0 {vref}
rref        vref_source vref 1k

* enable at 2 us, power-down from kit cells
ven_in  en_in 0 pwl(0 0 2u 0 2.001u {vdd})
xen     en_in 0 0 vddd vddd en   sky130_fd_sc_hd__buf_1
xpd     en    0 0 vddd vddd pd   sky130_fd_sc_hd__inv_2
xpd_b   pd    0 0 vddd vddd pd_b sky130_fd_sc_hd__inv_2

* reference and core
xreference  vdda 0 vref pd pd_b vr1b vr2 i0 ib_core ib_d1 ib_d2 ib_d3 reference
xcore       vdda 0 pd pd_b i0 ib_core md ib_cmp_core core

* Each bias output carries its own block's input as its load.
vmeter_cmp  ib_cmp ib_cmp_core 0
vvc         vc_source 0 0.95
rvc         vc_source vc 1k
xcomparator vdda 0 vc vr2 ib_cmp pd pd_b cmp comparator
xcmp_load   cmp 0 0 vddd vddd cmp_b sky130_fd_sc_hd__buf_1
xdelay_a    vddd 0 0 late_a ib_d1 delay
xdelay_b    vddd 0 0 late_b ib_d2 delay
xwatchdog   vddd 0 0 late_w ib_d3 watchdog

* The ramp node is held at Vr1, then at Vr2, where each ramp starts and ends.
vmd     md 0 pwl(0 0.95 70u 0.95 70.5u 0.5)

.save i(vmd) i(vmeter_cmp) v(vr1b) v(vr2)
.tran 20n 90u

.control
set num_threads=1
run
rusage all
meas tran i_top    avg i(vmd)        from=60u to=70u
meas tran i_bottom avg i(vmd)        from=80u to=90u
meas tran i_cmp    avg i(vmeter_cmp) from=60u to=70u
meas tran v1       avg v(vr1b)       from=60u to=70u
meas tran v2       avg v(vr2)        from=60u to=70u
echo "bias_i_top = $&i_top"
echo "bias_i_bottom = $&i_bottom"
echo "bias_i_cmp = $&i_cmp"
echo "bias_v1 = $&v1"
echo "bias_v2 = $&v2"
wrdata md_current.txt i(vmd)
.endc

.end
