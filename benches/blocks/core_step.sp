core block response to a 1 % step of I0
* ------------------------------------------------------------------------------
* core_step.sp  closed-loop step of I0, settling of I1
* ------------------------------------------------------------------------------

.param vdd=1.8
.param vref=1.2
* Gear integration: with the trapezoidal rule the supply currents rang by 1.4 %
* from step to step, enough to spoil a 1 % settling band.
.option method=gear
.include spice/core.spice

* supplies
vdda   vdda   0  {vdd}
vlogic vlogic 0  1.8

* enable and power-down drivers
ven    en 0 pwl(0 0 5u 0 5.1u 1.8)
xinv1  en    0 0 vlogic vlogic pd   sky130_fd_sc_hd__inv_1
xinv2  pd    0 0 vlogic vlogic pd_b sky130_fd_sc_hd__inv_1

* reference currents
* I0 and ib_core are copies of VR/Rvi through a copy of Rvi, so VR = I0.R0 at
* every corner as in the macro
vvr    rv0 0 pwl(0 0 5u 0 6u {vref*4/24} 150u {vref*4/24} 150.1u {1.01*vref*4/24})
xrvi1 rv0 rv1 0 sky130_fd_pr__res_high_po W=1.41 L=110 mult=1 m=1
xrvi2 rv1 rv2 0 sky130_fd_pr__res_high_po W=1.41 L=110 mult=1 m=1
xrvi3 rv2 rv3 0 sky130_fd_pr__res_high_po W=1.41 L=110 mult=1 m=1
xrvi4 rv3 rv4 0 sky130_fd_pr__res_high_po W=1.41 L=110 mult=1 m=1
xrvi5 rv4 rv5 0 sky130_fd_pr__res_high_po W=1.41 L=110 mult=1 m=1
xrvi6 rv5 rv6 0 sky130_fd_pr__res_high_po W=1.41 L=110 mult=1 m=1
xrvi7 rv6 rv7 0 sky130_fd_pr__res_high_po W=1.41 L=110 mult=1 m=1
xrvi8 rv7 rv8 0 sky130_fd_pr__res_high_po W=1.41 L=110 mult=1 m=1
vmr    rv8 0 0
fi0    0 i0s vmr 1
ri0    i0s i0 1k
fib    0 ibs vmr 1
rib    ibs ib 1k

* ramp and comparator loads
vhold  hold 0 0.7
rhold  hold cm 10k
cmd    cm 0 14.7p
xsw    cm vlogic md_m 0 sky130_fd_pr__nfet_01v8 L=0.15 W=2.5 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 nrd=0.116 nrs=0.116 sa=0 sb=0 sd=0 mult=1 m=1
vmd    md_m md 0
vcmp   vdda cmp_s 0
xpcmp  ib_cmp ib_cmp cmp_s vdda sky130_fd_pr__pfet_01v8_lvt L=3.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
vsup   vdda vdda_c 0

xcore  vdda_c 0 pd pd_b i0 ib md ib_cmp core

.save i(vcmp) v(xcore.d3) v(xcore.a)

.control
set num_threads=1
tran 20n 400u 0 0.25u
rusage all

* I1 read as the comparator bias copy; step of VR by 1 % at 150 us
meas tran i_before avg i(vcmp) from=130u to=150u
meas tran i_after  avg i(vcmp) from=380u to=400u
let band = 0.001*i_after
let err = abs(i(vcmp) - i_after)
meas tran t_in when err=band cross=last from=150u
meas tran i_max max i(vcmp) from=150u to=400u
meas tran i_min min i(vcmp) from=150u to=400u
let settle_us = (t_in - 150.1u)*1e6
let step_pct = (i_after/i_before - 1)*100
let over_pct = (i_max - i_after)/(i_after - i_before)*100

* ringing: overshoot beyond 5 % of the step
let rings = 0
if over_pct > 5
  let rings = 1
end
echo step_settle_us = $&settle_us
echo step_i1_change_pct = $&step_pct
echo step_overshoot_pct = $&over_pct
echo step_rings = $&rings
.endc
.end
