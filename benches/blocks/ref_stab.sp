ref_stab
* ------------------------------------------------------------------------------
* ref_stab.sp  V-to-I and Vr1 buffer loop gain, double injection
* ------------------------------------------------------------------------------

.param vdd=1.8
.param vref=1.2
.include spice/reference.spice

* next-block loads, with C_A selected in the ramp block and pre_b closing the
* precharge switch onto C_B
.subckt ref_loads i0 ib_core ib_d1 ib_d2 ib_d3 vr2 vr1b pre_b vdda vddd
xr0a   i0 r0_1 0 sky130_fd_pr__res_high_po W=1.41 L=110 mult=1 m=1
xr0b   r0_1 r0_2 0 sky130_fd_pr__res_high_po W=1.41 L=110 mult=1 m=1
xr0c   r0_2 r0_3 0 sky130_fd_pr__res_high_po W=1.41 L=110 mult=1 m=1
xr0d   r0_3 r0_4 0 sky130_fd_pr__res_high_po W=1.41 L=110 mult=1 m=1
xr0e   r0_4 r0_5 0 sky130_fd_pr__res_high_po W=1.41 L=110 mult=1 m=1
xr0f   r0_5 r0_6 0 sky130_fd_pr__res_high_po W=1.41 L=110 mult=1 m=1
xr0g   r0_6 r0_7 0 sky130_fd_pr__res_high_po W=1.41 L=110 mult=1 m=1
xr0h   r0_7 r0_bot 0 sky130_fd_pr__res_high_po W=1.41 L=110 mult=1 m=1
va     r0_bot 0 0.8
xdcore ib_core ib_core 0 0 sky130_fd_pr__nfet_01v8 L=8 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
xdd1   ib_d1 ib_d1 0 0 sky130_fd_pr__nfet_01v8 L=8 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
xdd2   ib_d2 ib_d2 0 0 sky130_fd_pr__nfet_01v8 L=8 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
xdd3   ib_d3 ib_d3 0 0 sky130_fd_pr__nfet_01v8 L=8 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
xcmp   cmp_d vr2 cmp_d cmp_d sky130_fd_pr__pfet_01v8_lvt L=13 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 mult=1 m=1
vcmp   cmp_d 0 1.0
vsel   sel 0 0
vprea  pre_a 0 0
vmd    md 0 0.7
xramp  vdda vddd 0 vr1b md sel pre_a pre_b vc ramp
cw_vr1b vr1b 0 40f
cw_vc  vc 0 20f
cw_md  md 0 30f
.ends ref_loads

* supplies, running
vdda   vdda 0 {vdd}
vddd   vddd 0 {vdd}
vref   vref_src 0 {vref}
vpd    pd 0 0
vpdb   pd_b 0 {vdd}

* V-to-I loop, broken at rvi
rrefa  vref_src vref_a 1k
xrefa  vdda 0 vref_a pd pd_b a_vr1b a_vr2 a_i0 a_core a_d1 a_d2 a_d3 a_rd a_rs a_vr1b
+      reference_loops
vza    a_rs a_rd dc 0 ac 1
iza    0 a_rs dc 0 ac 0
xlda   a_i0 a_core a_d1 a_d2 a_d3 a_vr2 a_vr1b 0 vdda vddd ref_loads

* buffer loop, precharge switches open
rrefb  vref_src vref_b 1k
xrefb  vdda 0 vref_b pd pd_b b_vr1b b_vr2 b_i0 b_core b_d1 b_d2 b_d3 b_rvi b_rvi b_fb
+      reference_loops
vzb    b_fb b_vr1b dc 0 ac 1
izb    0 b_fb dc 0 ac 0
xldb   b_i0 b_core b_d1 b_d2 b_d3 b_vr2 b_vr1b 0 vdda vddd ref_loads

* buffer loop, precharge switch closed on C_B
rrefc  vref_src vref_c 1k
xrefc  vdda 0 vref_c pd pd_b c_vr1b c_vr2 c_i0 c_core c_d1 c_d2 c_d3 c_rvi c_rvi c_fb
+      reference_loops
vzc    c_fb c_vr1b dc 0 ac 1
izc    0 c_fb dc 0 ac 0
xldc   c_i0 c_core c_d1 c_d2 c_d3 c_vr2 c_vr1b vddd vdda vddd ref_loads

.control
set num_threads=1
save a_rd a_rs b_vr1b b_fb c_vr1b c_fb i(vza) i(vzb) i(vzc)
ac dec 20 1 100meg
alter vza acmag=0
alter vzb acmag=0
alter vzc acmag=0
alter iza acmag=1
alter izb acmag=1
alter izc acmag=1
ac dec 20 1 100meg

* Middlebrook: T = (Tv Ti - 1) / (Tv + Ti + 2)
let tv_a = -ac1.v(a_rd) / ac1.v(a_rs)
let ti_a = i(vza) / (1 - i(vza))
let t_a = (tv_a * ti_a - 1) / (tv_a + ti_a + 2)
let tv_b = -ac1.v(b_vr1b) / ac1.v(b_fb)
let ti_b = i(vzb) / (1 - i(vzb))
let t_b = (tv_b * ti_b - 1) / (tv_b + ti_b + 2)
let tv_c = -ac1.v(c_vr1b) / ac1.v(c_fb)
let ti_c = i(vzc) / (1 - i(vzc))
let t_c = (tv_c * ti_c - 1) / (tv_c + ti_c + 2)

* phase unwrapped from its low-frequency value
let mag_a = mag(t_a)
let mag_b = mag(t_b)
let mag_c = mag(t_c)
let ph_a = cph(t_a) * 180 / pi
let ph_b = cph(t_b) * 180 / pi
let ph_c = cph(t_c) * 180 / pi
let ph_a = ph_a - 360 * floor(ph_a[0] / 360 + 0.5)
let ph_b = ph_b - 360 * floor(ph_b[0] / 360 + 0.5)
let ph_c = ph_c - 360 * floor(ph_c[0] / 360 + 0.5)
let db_a = db(t_a)
let db_b = db(t_b)
let db_c = db(t_c)

meas ac fc_a when mag_a=1 fall=last
meas ac fc_b when mag_b=1 fall=last
meas ac fc_c when mag_c=1 fall=last
meas ac phc_a find ph_a at=fc_a
meas ac phc_b find ph_b at=fc_b
meas ac phc_c find ph_c at=fc_c
meas ac dc_a find db_a at=1
meas ac dc_b find db_b at=1
meas ac dc_c find db_c at=1

let vtoi_pm_deg = 180 + phc_a
let buf_pm_deg = 180 + phc_b
let bufload_pm_deg = 180 + phc_c
let ref_pm_deg = min(vtoi_pm_deg, min(buf_pm_deg, bufload_pm_deg))
let vtoi_fc_khz = fc_a / 1e3
let buf_fc_khz = fc_b / 1e3
let bufload_fc_khz = fc_c / 1e3
echo vtoi_dc_db = $&dc_a
echo buf_dc_db = $&dc_b
echo bufload_dc_db = $&dc_c
echo vtoi_fc_khz = $&vtoi_fc_khz
echo buf_fc_khz = $&buf_fc_khz
echo bufload_fc_khz = $&bufload_fc_khz
echo vtoi_pm_deg = $&vtoi_pm_deg
echo buf_pm_deg = $&buf_pm_deg
echo bufload_pm_deg = $&bufload_pm_deg
echo ref_pm_deg = $&ref_pm_deg
.endc

.end
