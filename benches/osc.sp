Germu whole oscillator from enable
* -----------------------------------------------------------------------------
* osc.sp  Whole oscillator from enable: frequency, wake-up, current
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

* enable from a kit buffer, with a real edge
ven_in  en_in 0 pwl(0 0 2u 0 2.001u {vdd})
xen     en_in 0 0 vdriver vdriver en sky130_fd_sc_hd__buf_1

* macro, its clock and READY each loaded by a kit inverter
xdut    vdda vddd 0 vref en clk ready germu
xload   clk 0 0 vdriver vdriver clk_b sky130_fd_sc_hd__inv_1
xload_ready ready 0 0 vdriver vdriver ready_b sky130_fd_sc_hd__inv_1

.save v(clk) v(ready) v(en) i(vdda) i(vddd) i(vref_source) v(xdut.vc) v(xdut.vr2) v(xdut.cmp)
+ v(xdut.sel) v(xdut.xramp.ca) v(xdut.xramp.cb) v(xdut.vr1b) v(vdda) v(record_over)

* record length
* Each corner's record holds its settling to 0.01 % and eleven settled
* periods, by the same estimate as the command benches' records (55 us of
* settling at 0 C and below, 0.5 us more for each degree above, 10 us of
* margin). At ss_cold the supply is 1.62 V, where settling took up to 91 us
* against the estimate's 55 us (Germu design notes, section 4.15), so its
* record stays at that settling and ten periods. The run stops at the length
* of its corner, told by temperature.
.param record_cold = 146e-6
.param record_typ  = 154e-6
.param record_hot  = 226e-6
brecord record_over 0 v = time > (temper < -10 ? record_cold : temper < 80 ? record_typ : record_hot) ? 1 : 0
.tran 100n 300u

.control
set num_threads=1
stop when v(record_over) > 0.5
run
rusage all
let record_end = time[length(time) - 1]
let record_us = record_end * 1e6
echo record_us = $&record_us
wrdata clk.txt v(clk)
wrdata ready.txt v(ready)
wrdata en.txt v(en)

* nodes for t_d and the precharge error
wrdata vc.txt v(xdut.vc)
wrdata vr2.txt v(xdut.vr2)
wrdata cmp.txt v(xdut.cmp)
wrdata sel.txt v(xdut.sel)
wrdata ca.txt v(xdut.xramp.ca)
wrdata cb.txt v(xdut.xramp.cb)
wrdata vr1b.txt v(xdut.vr1b)
wrdata vdda.txt v(vdda)

* running current over the last 60 us
let current_from = record_end - 60e-6
meas tran i_vdda avg i(vdda)        from=$&current_from to=$&record_end
meas tran i_vddd avg i(vddd)        from=$&current_from to=$&record_end
meas tran i_vref avg i(vref_source) from=$&current_from to=$&record_end
let idd = -(i_vdda + i_vddd + i_vref) * 1e6
echo idd_ua = $&idd
.endc

.end
