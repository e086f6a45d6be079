Germu comparator mismatch
* ------------------------------------------------------------------------------
* mm_comparator.sp  Comparator alone: t_d on the ramp and offset, one sample
* ------------------------------------------------------------------------------

.param vdd=1.8
.param vref=1.2
.param islope=2u

* ------------------------------------------------------------------------------
* Supplies, references and static logic
* ------------------------------------------------------------------------------
vdda     vdda    0  {vdd}
vddd     vddd    0  {vdd}
vlogic   vlogic  0  {vdd}

vr1src   vr1src  0  {19/24*vref}
rvr1     vr1src  vr1b  2k
cvr1     vr1b    0  100p
vr2src   vr2src  0  {10/24*vref}
rvr2     vr2src  vr2   2k
cvr2     vr2     0  10p

xsel     vlogic  0 0 vlogic vlogic sel    sky130_fd_sc_hd__inv_1
xprea    vlogic  0 0 vlogic vlogic pre_a  sky130_fd_sc_hd__inv_1
xpreb    vlogic  0 0 vlogic vlogic pre_b  sky130_fd_sc_hd__inv_1
xpd      vlogic  0 0 vlogic vlogic pd     sky130_fd_sc_hd__inv_1
xpdb     pd      0 0 vlogic vlogic pd_b   sky130_fd_sc_hd__inv_1

* ------------------------------------------------------------------------------
* Comparator on the ramp at the typical slope
* ------------------------------------------------------------------------------
* MD and the bias copy of I1 are ideal sinks here, because their mismatch
* belongs to the core's run.
imd      md      0  {islope}
ibias    ib      0  0.5u
xramp    vdda vddd 0 vr1b md sel pre_a pre_b vc  ramp
xcmp     vdda 0 vc vr2 ib pd pd_b out  comparator
xld      out 0 0 vlogic vlogic nc sky130_fd_sc_hd__inv_1

* ------------------------------------------------------------------------------
* Comparator on a slow input ramp, 1 mV/us through the threshold
* ------------------------------------------------------------------------------
vslow    slow    0  pwl(0 0.51 20u 0.49)
ibslow   ibs     0  0.5u
xcmps    vdda 0 slow vr2 ibs pd pd_b outs  comparator
xlds     outs 0 0 vlogic vlogic ncs sky130_fd_sc_hd__inv_1

.ic v(xramp.ca)=0.95

.control
set num_threads=1
save vdda vr2 vc out slow outs
tran 2n 20u 0 2n
let half = 0.5*v(vdda)[0]

* t_d from vc crossing vr2 to the output edge
meas tran x_ramp when v(vc)=v(vr2) fall=1
meas tran o_ramp when v(out)=$&half rise=1
let td_ns = (o_ramp - x_ramp) * 1e9
echo td_ns = $&td_ns

* offset on the slow input
meas tran o_slow when v(outs)=$&half rise=1
meas tran v_trip find v(slow) at=o_slow
meas tran v_th   find v(vr2) at=o_slow
let offset_mv = (v_trip - v_th) * 1e3
echo offset_mv = $&offset_mv

* shares of f, in %
* The comparator's error adds to each half period, so the standard
* deviation of t_d over the samples, against the half period of 3.413 us
* at tt, is its share of sigma(f)/f in %. The offset's share is
* taken against Vr1 - Vr2 for comparison.
let cmp_f_pct = 100 * (o_ramp - x_ramp) / 3.413e-6
let cmp_offset_f_pct = 100 * (v_trip - v_th) / 0.45
echo cmp_f_pct = $&cmp_f_pct
echo cmp_offset_f_pct = $&cmp_offset_f_pct
.endc

.end
