ramp_pd
* ------------------------------------------------------------------------------
* ramp_pd.sp  Power-down current of the reference and ramp
* ------------------------------------------------------------------------------

.param vdd=1.8
.param vref=1.2
.include spice/reference.spice

* ------------------------------------------------------------------------------
* Supplies, one for each block
* ------------------------------------------------------------------------------

vdda_ref   vdda_ref   0  {vdd}
vdda_ramp  vdda_ramp  0  {vdd}
vddd       vddd       0  {vdd}
vlogic     vlogic     0  {vdd}
vref       vref_src   0  {vref}
rref       vref_src   vref  1k

* EN held low: pd, pd_b, sel and both precharge controls from kit cells
xpd        0   0 0 vlogic vlogic pd    sky130_fd_sc_hd__inv_1
xpdb       pd  0 0 vlogic vlogic pd_b  sky130_fd_sc_hd__inv_1
xsel       0   0 0 vlogic vlogic sel   sky130_fd_sc_hd__buf_1
xprea      0   0 0 vlogic vlogic pre_a sky130_fd_sc_hd__buf_1
xpreb      0   0 0 vlogic vlogic pre_b sky130_fd_sc_hd__buf_1

* ------------------------------------------------------------------------------
* Blocks and their next-stage loads
* ------------------------------------------------------------------------------

xref       vdda_ref 0 vref pd pd_b vr1b vr2 i0 ib_core ib_d1 ib_d2 ib_d3 reference
xr0a       i0 r0_1 0 sky130_fd_pr__res_high_po W=1.41 L=110 mult=1 m=1
xr0b       r0_1 r0_2 0 sky130_fd_pr__res_high_po W=1.41 L=110 mult=1 m=1
xr0c       r0_2 r0_3 0 sky130_fd_pr__res_high_po W=1.41 L=110 mult=1 m=1
xr0d       r0_3 r0_4 0 sky130_fd_pr__res_high_po W=1.41 L=110 mult=1 m=1
xr0e       r0_4 r0_5 0 sky130_fd_pr__res_high_po W=1.41 L=110 mult=1 m=1
xr0f       r0_5 r0_6 0 sky130_fd_pr__res_high_po W=1.41 L=110 mult=1 m=1
xr0g       r0_6 r0_7 0 sky130_fd_pr__res_high_po W=1.41 L=110 mult=1 m=1
xr0h       r0_7 r0_8 0 sky130_fd_pr__res_high_po W=1.41 L=110 mult=1 m=1
xdcore     ib_core ib_core 0 0 sky130_fd_pr__nfet_01v8 L=8 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
xdd1       ib_d1 ib_d1 0 0 sky130_fd_pr__nfet_01v8 L=8 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
xdd2       ib_d2 ib_d2 0 0 sky130_fd_pr__nfet_01v8 L=8 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
xdd3       ib_d3 ib_d3 0 0 sky130_fd_pr__nfet_01v8 L=8 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1

* MD off, as in the core during power-down
xmd        md 0 0 0 sky130_fd_pr__nfet_01v8 L=6 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
xramp      vdda_ramp vddd 0 vr1b md sel pre_a pre_b vc ramp

cw_vr1b    vr1b  0  40f
cw_vc      vc    0  20f
cw_md      md    0  30f

* both capacitors left precharged when EN fell
.ic v(xramp.ca)=0.95 v(xramp.cb)=0.95

.control
set num_threads=1
save i(vdda_ref) i(vdda_ramp) i(vref)
tran 20n 20u

* Leakage is averaged over the second half, after the nodes have settled.
meas tran i_ref  avg i(vdda_ref)  from=10u to=20u
meas tran i_vref avg i(vref)      from=10u to=20u
meas tran i_ramp avg i(vdda_ramp) from=10u to=20u
let ref_ipd_na = -(i_ref + i_vref) * 1e9
let ramp_ipd_na = -i_ramp * 1e9
echo "ref_ipd_na = $&ref_ipd_na"
echo "ramp_ipd_na = $&ramp_ipd_na"
.endc

.end
