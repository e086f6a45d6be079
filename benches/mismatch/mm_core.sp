Germu core mismatch
* ------------------------------------------------------------------------------
* mm_core.sp  Core alone at a fixed I0: I1 and MD's current of one sample
* ------------------------------------------------------------------------------

.param vdd=1.8
.param vref=1.2
* Gear integration, as in core_op: the trapezoidal rule made the supply
* currents ring from step to step.
.option method=gear
.include spice/core.spice

* supplies
vdda   vdda   0  {vdd}
vlogic vlogic 0  1.8

* enable and power-down drivers
ven    en 0 pwl(0 0 5u 0 5.1u 1.8)
xinv1  en    0 0 vlogic vlogic pd   sky130_fd_sc_hd__inv_1
xinv2  pd    0 0 vlogic vlogic pd_b sky130_fd_sc_hd__inv_1

* reference currents, as in core_op
* The Rvi copy draws its own mismatch, so every figure below is taken
* against the I0 of its own sample.
vvr    rv0 0 pwl(0 0 5u 0 6u {vref*4/24})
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

* ramp and comparator loads, md at mid ramp
vhold  hold 0 0.7
rhold  hold cm 10k
cmd    cm 0 14.7p
xsw    cm vlogic md_m 0 sky130_fd_pr__nfet_01v8 L=0.15 W=2.5 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 nrd=0.116 nrs=0.116 sa=0 sb=0 sd=0 mult=1 m=1
vmd    md_m md 0
vcmp   vdda cmp_s 0
xpcmp  ib_cmp ib_cmp cmp_s vdda sky130_fd_pr__pfet_01v8_lvt L=3.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1

xcore  vdda 0 pd pd_b i0 ib md ib_cmp core

.save v(xcore.a) v(xcore.d3) v(xcore.g3) v(i0) i(vmd) i(vmr) i(vcmp)
.save @m.xcore.xarray.xm1a.msky130_fd_pr__nfet_01v8[id]

.control
set num_threads=1
tran 20n 120u 0 0.25u

* settled currents and levels
meas tran i_i0  avg i(vmr) from=100u to=120u
meas tran i_m1  avg @m.xcore.xarray.xm1a.msky130_fd_pr__nfet_01v8[id] from=100u to=120u
meas tran i_md  avg i(vmd) from=100u to=120u
meas tran i_cb  avg i(vcmp) from=100u to=120u
meas tran v_a   avg v(xcore.a) from=100u to=120u
meas tran v_d3  avg v(xcore.d3) from=100u to=120u
meas tran v_g3  avg v(xcore.g3) from=100u to=120u
meas tran v_top avg v(i0) from=100u to=120u

let i0_ua = abs(i_i0) * 1e6
let i1_ua = i_m1 * 1e6
let md_ua = i_md * 1e6
let cmp_bias_ua = i_cb * 1e6
let vr_core_mv = (v_top - v_g3) * 1e3
let oa1_offset_mv = (v_top - v_a) * 1e3
let d3_minus_a_mv = (v_d3 - v_a) * 1e3
echo i0_ua = $&i0_ua
echo i1_ua = $&i1_ua
echo md_ua = $&md_ua
echo cmp_bias_ua = $&cmp_bias_ua
echo vr_core_mv = $&vr_core_mv
echo oa1_offset_mv = $&oa1_offset_mv
echo d3_minus_a_mv = $&d3_minus_a_mv

* shares of f, in %
* f goes as MD's current, and that goes as I0^2 through VR = I0 R0, so
* dividing by I0^2 leaves the core's own part. The standard deviation of
* each figure over the samples is that share of sigma(f)/f in %.
let core_f_pct = 100 * (ln(i_md) - 2 * ln(abs(i_i0)))
let i1_f_pct = 100 * (ln(i_m1) - 2 * ln(abs(i_i0)))
let md_m1_f_pct = 100 * ln(i_md / i_m1)
let r0_f_pct = 200 * ln((v_top - v_g3) / abs(i_i0))
echo core_f_pct = $&core_f_pct
echo i1_f_pct = $&i1_f_pct
echo md_m1_f_pct = $&md_m1_f_pct
echo r0_f_pct = $&r0_f_pct
.endc
.end
