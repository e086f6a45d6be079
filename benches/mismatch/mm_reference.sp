Germu reference mismatch
* ------------------------------------------------------------------------------
* mm_reference.sp  Reference alone: I0, VR and Vr1b - Vr2 of one sample
* ------------------------------------------------------------------------------

.param vdd=1.8
.param vref=1.2
.include spice/reference.spice

* supplies and enable
vdda   vdda 0 {vdd}
vref   vref_src 0 {vref}
rref   vref_src vref 1k
vpd    pd 0 pwl(0 {vdd} 1u {vdd} 1.01u 0)
vpdb   pd_b 0 pwl(0 0 1u 0 1.01u {vdd})

xref   vdda 0 vref pd pd_b vr1b vr2 i0 ib_core ib_d1 ib_d2 ib_d3 reference

* I0 into the top of R0, held at V(A)
* A source stands in for R0 so that R0's own mismatch stays in the core's run.
vi0    i0 0 0.93

* bias loads: NMOS diodes of the core, delay cells and watchdog
xdcore ib_core ib_core 0 0 sky130_fd_pr__nfet_01v8 L=8 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
xdd1   ib_d1 ib_d1 0 0 sky130_fd_pr__nfet_01v8 L=8 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
xdd2   ib_d2 ib_d2 0 0 sky130_fd_pr__nfet_01v8 L=8 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
xdd3   ib_d3 ib_d3 0 0 sky130_fd_pr__nfet_01v8 L=8 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1

* comparator inn gate on vr2, open precharge switch on vr1b
xcmp   cmp_d vr2 cmp_d cmp_d sky130_fd_pr__pfet_01v8_lvt L=13 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 mult=1 m=1
vcmp   cmp_d 0 1.0
xsw    cap vdda vr1b vr1b sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
ccap   cap 0 14.7p

.control
set num_threads=1
save vr1b vr2 xref.xloops.vr xref.xloops.vr1 xref.rvi i(vi0)
+ @m.xref.xloops.xmirror.xmcas.msky130_fd_pr__pfet_01v8_lvt[id]
tran 20n 50u

* levels and currents, settled
meas tran i_i0  avg i(vi0) from=35u to=50u
meas tran i_rvi avg @m.xref.xloops.xmirror.xmcas.msky130_fd_pr__pfet_01v8_lvt[id] from=35u to=50u
meas tran v_vr  avg xref.xloops.vr from=35u to=50u
meas tran v_rvi avg xref.rvi from=35u to=50u
meas tran v_vr1 avg xref.xloops.vr1 from=35u to=50u
meas tran v_vrb avg vr1b from=35u to=50u
meas tran v_vr2 avg vr2 from=35u to=50u

let i0_ua = abs(i_i0) * 1e6
let vr_mv = v_vr * 1e3
let dv_mv = (v_vrb - v_vr2) * 1e3
let vtoi_offset_mv = (v_rvi - v_vr) * 1e3
let buffer_offset_mv = (v_vrb - v_vr1) * 1e3
let rvi_kohm = v_rvi / abs(i_rvi) / 1e3
let mirror_ratio = abs(i_i0) / abs(i_rvi)
echo i0_ua = $&i0_ua
echo vr_mv = $&vr_mv
echo dv_mv = $&dv_mv
echo vtoi_offset_mv = $&vtoi_offset_mv
echo buffer_offset_mv = $&buffer_offset_mv
echo rvi_kohm = $&rvi_kohm
echo mirror_ratio = $&mirror_ratio

* shares of f, in %
* f goes as I0^2 / (Vr1b - Vr2), so the standard deviation of each figure
* below over the samples is that source's share of sigma(f)/f in %. t_d's
* few % of the half period are left out, which overstates every share alike.
let ref_f_pct = 100 * (2 * ln(abs(i_i0)) - ln(v_vrb - v_vr2))
let vr_f_pct = 200 * ln(v_vr)
let vtoi_f_pct = 200 * ln(v_rvi / v_vr)
let rvi_f_pct = -200 * ln(v_rvi / abs(i_rvi))
let mirror_f_pct = 200 * ln(abs(i_i0) / abs(i_rvi))
let ladder_dv_f_pct = -100 * ln(v_vr1 - v_vr2)
let buffer_f_pct = -100 * ln((v_vrb - v_vr2) / (v_vr1 - v_vr2))
echo ref_f_pct = $&ref_f_pct
echo vr_f_pct = $&vr_f_pct
echo vtoi_f_pct = $&vtoi_f_pct
echo rvi_f_pct = $&rvi_f_pct
echo mirror_f_pct = $&mirror_f_pct
echo ladder_dv_f_pct = $&ladder_dv_f_pct
echo buffer_f_pct = $&buffer_f_pct
.endc

.end
