Germu reference headroom
* ------------------------------------------------------------------------------
* ref_headroom.sp  Vds - Vdsat of the V-to-I, I0 mirror and bias copies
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

* R0 replica, bottom near V(A), as in ref_ratio
xr0a   i0 r0_1 0 sky130_fd_pr__res_high_po W=1.41 L=110 mult=1 m=1
xr0b   r0_1 r0_2 0 sky130_fd_pr__res_high_po W=1.41 L=110 mult=1 m=1
xr0c   r0_2 r0_3 0 sky130_fd_pr__res_high_po W=1.41 L=110 mult=1 m=1
xr0d   r0_3 r0_4 0 sky130_fd_pr__res_high_po W=1.41 L=110 mult=1 m=1
xr0e   r0_4 r0_5 0 sky130_fd_pr__res_high_po W=1.41 L=110 mult=1 m=1
xr0f   r0_5 r0_6 0 sky130_fd_pr__res_high_po W=1.41 L=110 mult=1 m=1
xr0g   r0_6 r0_7 0 sky130_fd_pr__res_high_po W=1.41 L=110 mult=1 m=1
xr0h   r0_7 r0_bot 0 sky130_fd_pr__res_high_po W=1.41 L=110 mult=1 m=1
va     r0_bot 0 0.8

* bias loads: NMOS diodes of the core, delay cells and watchdog
xdcore ib_core ib_core 0 0 sky130_fd_pr__nfet_01v8 L=8 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
xdd1   ib_d1 ib_d1 0 0 sky130_fd_pr__nfet_01v8 L=8 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
xdd2   ib_d2 ib_d2 0 0 sky130_fd_pr__nfet_01v8 L=8 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
xdd3   ib_d3 ib_d3 0 0 sky130_fd_pr__nfet_01v8 L=8 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
xcmp   cmp_d vr2 cmp_d cmp_d sky130_fd_pr__pfet_01v8_lvt L=13 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 mult=1 m=1
vcmp   cmp_d 0 1.0
xsw    cap vdda vr1b vr1b sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
ccap   cap 0 14.7p

.control
set num_threads=1
save vr1b
tran 20n 40u

* margin of the drain-side unit of each stack, at the end of the run;
* device names are those of the schematics
let hr_vtoi_tail = abs(@m.xref.xloops.xvtoi.xmtail.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xref.xloops.xvtoi.xmtail.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let hr_vtoi_in1 = abs(@m.xref.xloops.xvtoi.xmin1.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xref.xloops.xvtoi.xmin1.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let hr_vtoi_in2 = abs(@m.xref.xloops.xvtoi.xmin2.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xref.xloops.xvtoi.xmin2.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let hr_vtoi_na = abs(@m.xref.xloops.xvtoi.xmna.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xref.xloops.xvtoi.xmna.msky130_fd_pr__nfet_01v8[vdsat])
let hr_vtoi_nb = abs(@m.xref.xloops.xvtoi.xmnb.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xref.xloops.xvtoi.xmnb.msky130_fd_pr__nfet_01v8[vdsat])
let hr_vtoi_po = abs(@m.xref.xloops.xvtoi.xmpo.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xref.xloops.xvtoi.xmpo.msky130_fd_pr__pfet_01v8[vdsat])
let hr_mirror_vi = abs(@m.xref.xloops.xmirror.xmvid.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xref.xloops.xmirror.xmvid.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let hr_mirror_i0 = abs(@m.xref.xloops.xmirror.xmi0d.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xref.xloops.xmirror.xmi0d.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let hr_mirror_cas = abs(@m.xref.xloops.xmirror.xmcas.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xref.xloops.xmirror.xmcas.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let hr_bias_core = abs(@m.xref.xloops.xbias.xmcore.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xref.xloops.xbias.xmcore.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let hr_bias_d1 = abs(@m.xref.xloops.xbias.xmd1b.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xref.xloops.xbias.xmd1b.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let hr_bias_nb = abs(@m.xref.xloops.xbias.xmnbb.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xref.xloops.xbias.xmnbb.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let vov_mirror = abs(@m.xref.xloops.xmirror.xmvid.msky130_fd_pr__pfet_01v8_lvt[vgs]) - abs(@m.xref.xloops.xmirror.xmvid.msky130_fd_pr__pfet_01v8_lvt[vth])
echo hr_vtoi_tail_v = $&hr_vtoi_tail
echo hr_vtoi_in1_v = $&hr_vtoi_in1
echo hr_vtoi_in2_v = $&hr_vtoi_in2
echo hr_vtoi_na_v = $&hr_vtoi_na
echo hr_vtoi_nb_v = $&hr_vtoi_nb
echo hr_vtoi_po_v = $&hr_vtoi_po
echo hr_mirror_vi_v = $&hr_mirror_vi
echo hr_mirror_i0_v = $&hr_mirror_i0
echo hr_mirror_cas_v = $&hr_mirror_cas
echo hr_bias_core_v = $&hr_bias_core
echo hr_bias_d1_v = $&hr_bias_d1
echo hr_bias_nb_v = $&hr_bias_nb
echo vov_mirror_v = $&vov_mirror
let hr_least = min(hr_vtoi_tail, min(hr_vtoi_in1, min(hr_vtoi_in2, min(hr_vtoi_na, min(hr_vtoi_nb, min(hr_vtoi_po, min(hr_mirror_vi, min(hr_mirror_i0, min(hr_mirror_cas, min(hr_bias_core, min(hr_bias_d1, hr_bias_nb)))))))))))
echo hr_least_v = $&hr_least
.endc

.end
