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

* macro, its clock loaded by a kit inverter
xdut    vdda vddd 0 vref en clk germu
xload   clk 0 0 vdriver vdriver clk_b sky130_fd_sc_hd__inv_1

.save v(clk) v(en) i(vdda) i(vddd) i(vref_source) v(xdut.vc) v(xdut.vr2) v(xdut.cmp)
+ v(xdut.sel) v(xdut.xramp.ca) v(xdut.xramp.cb) v(xdut.vr1b) v(vdda)
.tran 100n 180u

.control
set num_threads=1
run
rusage all
wrdata clk.txt v(clk)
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

* running current
meas tran i_vdda avg i(vdda)        from=100u to=180u
meas tran i_vddd avg i(vddd)        from=100u to=180u
meas tran i_vref avg i(vref_source) from=100u to=180u
let idd = -(i_vdda + i_vddd + i_vref) * 1e6
echo idd_ua = $&idd
.endc

.end
