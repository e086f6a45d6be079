Germu model bench: ramp and comparator
* -----------------------------------------------------------------------------
* ramp.sp  Capacitance, toggle step and comparator delay on one ramp
* -----------------------------------------------------------------------------

.param vref=1.2

* supplies
vdda    vdda    0 {vdd}
vddd    vddd    0 {vdd}

* Vr2 from the ladder itself, so that the comparator's kickback sees its
* impedance, and vr1b from a source at the level of the bias run.
vref_source vref_source 0 {vref}
rref        vref_source vref 1k
xladder     vref 0 pd vr vr2 vr1 ladder
vv1         v1_source 0 {v1}
rv1         v1_source vr1b 100

* bias run currents: the ramp's mean and the comparator's copy
isink   md 0 {i_ramp}
icmp    ib_cmp 0 {i_cmp}

* logic from kit cells
ven_in  en_in 0 {vdd}
xen     en_in 0 0 vddd vddd en   sky130_fd_sc_hd__buf_1
xpd     en    0 0 vddd vddd pd   sky130_fd_sc_hd__inv_2
xpd_b   pd    0 0 vddd vddd pd_b sky130_fd_sc_hd__inv_2

* B is precharged and selected, A precharged, then B ramps down past Vr2 and
* the select moves to A at t_toggle.
vsel    sel_in   0 pwl(0 {vdd} {t_toggle} {vdd} {t_toggle+1n} 0)
vpre_a  pre_a_in 0 pwl(0 0 0.5u 0 0.501u {vdd} {t_toggle-0.3u} {vdd} {t_toggle-0.299u} 0)
vpre_b  pre_b_in 0 pwl(0 {vdd} 1.5u {vdd} 1.501u 0)
xsel    sel_in   0 0 vddd vddd sel   sky130_fd_sc_hd__buf_2
xpre_a  pre_a_in 0 0 vddd vddd pre_a sky130_fd_sc_hd__buf_2
xpre_b  pre_b_in 0 0 vddd vddd pre_b sky130_fd_sc_hd__buf_2

* ramp and comparator
xramp       vdda vddd 0 vr1b md sel pre_a pre_b vc ramp
xcomparator vdda 0 vc vr2 ib_cmp pd pd_b cmp comparator
xcmp_load   cmp 0 0 vddd vddd cmp_b sky130_fd_sc_hd__buf_1

* wire loads of the macro's nets between blocks
cw_md       md     0 30f
cw_ib_cmp   ib_cmp 0 30f
cw_vr1b     vr1b   0 40f
cw_vr2      vr2    0 30f
cw_vc       vc     0 20f
cw_cmp      cmp    0 20f
cw_sel      sel    0 30f
cw_pre_a    pre_a  0 20f
cw_pre_b    pre_b  0 20f

.save v(xramp.ca) v(xramp.cb) v(vr2) v(cmp) v(sel)
.tran 2n {t_stop} 0 2n

.control
set num_threads=1
run
rusage all
wrdata ca.txt v(xramp.ca)
wrdata cb.txt v(xramp.cb)
wrdata vr2.txt v(vr2)
wrdata cmp.txt v(cmp)
wrdata sel.txt v(sel)
.endc

.end
