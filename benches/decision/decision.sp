Germu decisions with every point saved
* -----------------------------------------------------------------------------
* decision.sp  Comparator decisions and sequencer toggles from enable
* -----------------------------------------------------------------------------

.include ../../spice/germu.spice
.include ../../spice/logic_cosim.spice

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
ven_in  en_in 0 pwl(0 0 0.5u 0 0.501u {vdd})
xen     en_in 0 0 vdriver vdriver en sky130_fd_sc_hd__buf_1

* macro, its clock loaded by a kit inverter
xdut    vdda vddd 0 vref en clk ready germu
xload   clk 0 0 vdriver vdriver clk_b sky130_fd_sc_hd__inv_1
xload_ready ready 0 0 vdriver vdriver ready_b sky130_fd_sc_hd__inv_1

.save v(clk) v(xdut.cmp) v(xdut.xsequencer.toggle) v(xdut.xsequencer.watchdog)
.tran 10n 100u

.control
set num_threads=1
run
rusage all
wrdata clk.txt v(clk)
wrdata cmp.txt v(xdut.cmp)
wrdata toggle.txt v(xdut.xsequencer.toggle)
wrdata watchdog.txt v(xdut.xsequencer.watchdog)
.endc

.end
