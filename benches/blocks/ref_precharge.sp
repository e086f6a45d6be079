ref_precharge
* ------------------------------------------------------------------------------
* ref_precharge.sp  Vr1 buffer precharging the ramp block
* ------------------------------------------------------------------------------

.param vdd=1.8
.param vref=1.2
.param imd=2u
.param ibc=0.5u
.include spice/reference.spice

* ------------------------------------------------------------------------------
* Supplies and reference
* ------------------------------------------------------------------------------

vdda     vdda      0  {vdd}
vddd     vddd      0  {vdd}
vlogic   vlogic    0  {vdd}
vbias    vbias     0  {vdd}
vref     vref_src  0  {vref}
rref     vref_src  vref  1k

* running from the start, so the operating point holds the settled reference
vpd      pd        0  0
vpdb     pd_b      0  {vdd}

xref     vdda 0 vref pd pd_b vr1b vr2 i0 ib_core ib_d1 ib_d2 ib_d3 reference

* reference outputs into their next stages
xr0a     i0 r0_1 0 sky130_fd_pr__res_high_po W=1.41 L=110 mult=1 m=1
xr0b     r0_1 r0_2 0 sky130_fd_pr__res_high_po W=1.41 L=110 mult=1 m=1
xr0c     r0_2 r0_3 0 sky130_fd_pr__res_high_po W=1.41 L=110 mult=1 m=1
xr0d     r0_3 r0_4 0 sky130_fd_pr__res_high_po W=1.41 L=110 mult=1 m=1
xr0e     r0_4 r0_5 0 sky130_fd_pr__res_high_po W=1.41 L=110 mult=1 m=1
xr0f     r0_5 r0_6 0 sky130_fd_pr__res_high_po W=1.41 L=110 mult=1 m=1
xr0g     r0_6 r0_7 0 sky130_fd_pr__res_high_po W=1.41 L=110 mult=1 m=1
xr0h     r0_7 r0_bot 0 sky130_fd_pr__res_high_po W=1.41 L=110 mult=1 m=1
va       r0_bot 0 0.8
xdcore   ib_core ib_core 0 0 sky130_fd_pr__nfet_01v8 L=8 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
xdd1     ib_d1 ib_d1 0 0 sky130_fd_pr__nfet_01v8 L=8 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
xdd2     ib_d2 ib_d2 0 0 sky130_fd_pr__nfet_01v8 L=8 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
xdd3     ib_d3 ib_d3 0 0 sky130_fd_pr__nfet_01v8 L=8 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1

* wire loads between blocks, as at the top level
cw_vr1b  vr1b  0  40f
cw_vr2   vr2   0  30f
cw_vc    vc    0  20f
cw_md    md    0  30f

* ------------------------------------------------------------------------------
* Discharge and comparator bias sinks
* ------------------------------------------------------------------------------

imdref   vbias  gmd  {imd}
xmdref   gmd gmd 0 0 sky130_fd_pr__nfet_01v8 w=4 l=6
xmd      md  gmd 0 0 sky130_fd_pr__nfet_01v8 w=4 l=6
icref    vbias  gcb  {ibc}
xcbref   gcb gcb 0 0 sky130_fd_pr__nfet_01v8 w=2 l=6
xcb      ibc gcb 0 0 sky130_fd_pr__nfet_01v8 w=2 l=6

* ------------------------------------------------------------------------------
* Select and precharge sequence from kit cells
* ------------------------------------------------------------------------------

vrst     rstb  0  pwl(0 0 50n 0 52n {vdd})
xtog     cmp d rstb 0 0 vlogic vlogic q  sky130_fd_sc_hd__dfrtp_1
xqb      q     0 0 vlogic vlogic qb     sky130_fd_sc_hd__inv_1

* D follows qb about 200 ns late, so it still equals Q when the comparator
* pulse ends.
rhold    qb     dhold  100k
chold    dhold  0      3p
xhold    dhold  0 0 vlogic vlogic d     sky130_fd_sc_hd__buf_1
xselb    q      0 0 vlogic vlogic selb  sky130_fd_sc_hd__inv_1
xsel     selb   0 0 vlogic vlogic sel   sky130_fd_sc_hd__inv_1

* sel delayed by about 150 ns (D) through an RC into a buffer
rdly     sel     seldrc  100k
cdly     seldrc  0       1.6p
xseld    seldrc  0 0 vlogic vlogic seld   sky130_fd_sc_hd__buf_1
xprea    sel seld 0 0 vlogic vlogic pre_a sky130_fd_sc_hd__and2_1
xpreb    sel seld 0 0 vlogic vlogic pre_b sky130_fd_sc_hd__nor2_1

* ------------------------------------------------------------------------------
* Ramp and comparator
* ------------------------------------------------------------------------------

xramp    vdda vddd 0 vr1b md sel pre_a pre_b vc  ramp
xcmp     vdda 0 vc vr2 ibc 0 vddd cmp  comparator

.ic v(xramp.ca)=0.95

.save v(pre_a) v(pre_b) v(cmp) v(vc) v(vr1b) v(xramp.ca) v(xramp.cb) v(vdda)
+ v(xref.xloops.vr1)

.control
set num_threads=1

* The step is held at 0.25 ns, because at 0.5 ns the kit flip-flop sometimes
* passed D to Q on the falling clock edge.
tran 0.25n 16u 0 0.25n
let half = 0.5*v(vdda)[0]

* toggles; the first two half periods start from the initial condition
meas tran t1 when v(cmp)=$&half rise=1
meas tran t2 when v(cmp)=$&half rise=2
meas tran t3 when v(cmp)=$&half rise=3
meas tran t4 when v(cmp)=$&half rise=4
let vr1_rest = v(xref.xloops.vr1)[0]
let vr1b_rest = v(vr1b)[0]

* Precharge of C_B after t2 and of C_A after t3. The error is taken against
* the buffer's settled output (ladder tap plus offset), worst over the rest of
* the window from 1.75 us (the shortest, ff, -40 C) to the toggle, and at the
* toggle against the tap at rest.
meas tran tpb when v(pre_b)=$&half rise=1 from=t2
meas tran tpa when v(pre_a)=$&half rise=1 from=t3
let tbw = tpb + 1.75u
let taw = tpa + 1.75u
let tbe = t3 - 5n
let tae = t4 - 5n
let offset = vr1b_rest - vr1_rest
let err_b = abs(v(xramp.cb) - v(xref.xloops.vr1) - offset)
let err_a = abs(v(xramp.ca) - v(xref.xloops.vr1) - offset)
meas tran cb_err max err_b from=$&tbw to=$&tbe
meas tran ca_err max err_a from=$&taw to=$&tae
meas tran cb_end find v(xramp.cb) at=$&tbe
meas tran ca_end find v(xramp.ca) at=$&tae
let pre_err_mv = max(cb_err, ca_err) * 1e3
let toggle_err_mv = max(abs(cb_end - vr1_rest), abs(ca_end - vr1_rest)) * 1e3
let buffer_offset_mv = offset * 1e3

* ladder tap disturbed through the buffer's input pair
let vr1_move = abs(v(xref.xloops.vr1) - vr1_rest)
meas tran vr1_kick max vr1_move from=t2 to=t4
let vr1_kick_mv = vr1_kick * 1e3

* vr1b dip at the start of each precharge
meas tran vr1b_min min v(vr1b) from=t2 to=t4
meas tran vr1b_max max v(vr1b) from=t2 to=t4
let vr1b_dip_mv = (vr1b_rest - vr1b_min) * 1e3
let vr1b_peak_mv = (vr1b_max - vr1b_rest) * 1e3

* Junctions on ca, cb, vc and vr1b over one settled period. The precharge and
* mux pfets have their wells on VDDA, as does the buffer's output device, and
* every n+ diffusion on these nodes sits in the substrate at VSS.
let well = v(vdda)
let p_ca = v(xramp.ca) - well
let p_cb = v(xramp.cb) - well
let p_vc = v(vc) - well
let p_vr1b = v(vr1b) - v(vdda)
let n_low = -1 * min(min(v(xramp.ca), v(xramp.cb)), min(v(vc), v(vr1b)))
meas tran fwd_ca max p_ca from=t2 to=t4
meas tran fwd_cb max p_cb from=t2 to=t4
meas tran fwd_vc max p_vc from=t2 to=t4
meas tran fwd_vr1b max p_vr1b from=t2 to=t4
meas tran fwd_n max n_low from=t2 to=t4
let fwd_p = max(max(fwd_ca, fwd_cb), max(fwd_vc, fwd_vr1b))
let junction_fwd_mv = max(fwd_p, fwd_n) * 1e3
let junction_fwd_p_mv = fwd_p * 1e3
let junction_fwd_n_mv = fwd_n * 1e3

let half_period_us = 0.5 * (t4 - t2) * 1e6
echo "half_period_us = $&half_period_us"
echo "pre_err_mv = $&pre_err_mv"
echo "toggle_err_mv = $&toggle_err_mv"
echo "buffer_offset_mv = $&buffer_offset_mv"
echo "vr1_kick_mv = $&vr1_kick_mv"
echo "vr1b_dip_mv = $&vr1b_dip_mv"
echo "vr1b_peak_mv = $&vr1b_peak_mv"
echo "junction_fwd_p_mv = $&junction_fwd_p_mv"
echo "junction_fwd_n_mv = $&junction_fwd_n_mv"
echo "junction_fwd_mv = $&junction_fwd_mv"
.endc

.end
