Germu loop stability of the core and the reference
* ------------------------------------------------------------------------------
* stab.sp  Loop gains of OA1, OA2, V-to-I and Vr1 buffer
* ------------------------------------------------------------------------------

.param vdd=1.8
.param vref=1.2
.param v1=0 i1=0 v2=0 i2=0 cfz=1 ia=0 cz=1e-18
.include ../spice/germu.spice

* supplies and enable
vdda   vdda   0  {vdd}
vddd   vddd   0  {vdd}
xinv1  vddd   0 0 vddd vddd pd   sky130_fd_sc_hd__inv_1
xinv2  pd     0 0 vddd vddd pd_b sky130_fd_sc_hd__inv_1

* node reference, 1 kOhm source
vref   vref_src 0 {vref}

* ---------------------------------------------------------------------------
* Loads of the macro's own blocks
* ---------------------------------------------------------------------------

* Ramp, comparator, delay cells and watchdog as in germu.spice, with the
* logic's outputs held: C_A selected and its precharge open, C_B unselected
* and its precharge set by pre_b. MD's drain is held near the middle of a ramp
* through 10 kOhm, since at DC C_A would discharge to VSS.
.subckt ramp_loads vdda vddd pd pd_b md ib_cmp vr1b vr2 ib_d1 ib_d2 ib_d3 i0 ib_core pre_b
xramp       vdda vddd 0 vr1b md sel pre_a pre_b vc ramp
xcomparator vdda 0 vc vr2 ib_cmp pd pd_b cmp comparator
xdelay_a    vddd 0 sel sel_late ib_d1 delay
xdelay_b    vddd 0 unsel_start unsel_late ib_d2 delay
xwatchdog   vddd 0 toggle watchdog ib_d3 watchdog
xwires      0 i0 ib_core md ib_cmp vr1b vr2 vc cmp sel pre_a pre_b pd pd_b ib_d1 ib_d2 ib_d3
+           germu_wires
vsel        sel 0 0
vpre_a      pre_a 0 0
vunsel      unsel_start 0 {vdd}
vtoggle     toggle 0 0
vmid        mid 0 0.7
rmid        mid md 10k
.ends ramp_loads

* ---------------------------------------------------------------------------
* Core loops
* ---------------------------------------------------------------------------

* reference closed, core cells as in core.spice with both loops opened
rref    vref_src vref_core 1k
xref    vdda 0 vref_core pd pd_b vr1b vr2 i0 ib vd1 vd2 vd3 reference
xarray  a g3 d3 md ib_cmp 0                    nmos_array
xmirror vdda pd pd_b g24 a d3                  pmos_mirror
xota1   vdda 0 pd pd_b a i0 g3x ib i0 g3 x y   ota1
xota2   vdda 0 pd d3 a g24x ib                 ota2
xstart  vdda 0 pd pd_b ib a d3 g3 g24 x y      core_startup
cw_a    a    0 5f
cw_d3   d3   0 3f
cw_g3   g3   0 3f
cw_g24  g24  0 3f
xcload  vdda vddd pd pd_b md ib_cmp vr1b vr2 vd1 vd2 vd3 i0 ib 0 ramp_loads

* injection at OA1 output, driver g3x, load g3
vinj1  g3  g3x  dc 0 ac {v1}
iinj1  0   g3x  dc 0 ac {i1}

* injection at OA2 output, driver g24x, load g24
* T = (Tv.Ti - 1)/(Tv + Ti + 2) from a voltage and a current injection holds
* whatever the impedances on either side of the break.
vinj2  g24 g24x dc 0 ac {v2}
iinj2  0   g24x dc 0 ac {i2}

* AC hold on the mirror gate while OA1's loop is measured
cfz    g24 0 {cfz}

* probes for the right-half-plane zero of the path through node A
iaca   0   a  dc 0 ac {ia}
vm3    d3  n3 dc 0
cz3    n3  0  {cz}

.nodeset v(a)=0.93 v(d3)=0.93 v(g3)=0.73 v(g24)=1.1

* ---------------------------------------------------------------------------
* Reference loops
* ---------------------------------------------------------------------------

* Each copy drives the core, closed, and the ramp loads.
.subckt ref_loads vdda vddd pd pd_b i0 ib_core ib_d1 ib_d2 ib_d3 vr2 vr1b pre_b
xcore  vdda 0 pd pd_b i0 ib_core md ib_cmp core
xload  vdda vddd pd pd_b md ib_cmp vr1b vr2 ib_d1 ib_d2 ib_d3 i0 ib_core pre_b ramp_loads
.ends ref_loads

* V-to-I loop, broken at rvi
rrefa  vref_src vref_a 1k
xrefa  vdda 0 vref_a pd pd_b a_vr1b a_vr2 a_i0 a_core a_d1 a_d2 a_d3 a_rd a_rs a_vr1b
+      reference_loops
vza    a_rs a_rd dc 0 ac 0
iza    0 a_rs dc 0 ac 0
xlda   vdda vddd pd pd_b a_i0 a_core a_d1 a_d2 a_d3 a_vr2 a_vr1b 0 ref_loads

* buffer loop, precharge switches open
rrefb  vref_src vref_b 1k
xrefb  vdda 0 vref_b pd pd_b b_vr1b b_vr2 b_i0 b_core b_d1 b_d2 b_d3 b_rvi b_rvi b_fb
+      reference_loops
vzb    b_fb b_vr1b dc 0 ac 0
izb    0 b_fb dc 0 ac 0
xldb   vdda vddd pd pd_b b_i0 b_core b_d1 b_d2 b_d3 b_vr2 b_vr1b 0 ref_loads

* buffer loop, precharge switch closed on C_B
rrefc  vref_src vref_c 1k
xrefc  vdda 0 vref_c pd pd_b c_vr1b c_vr2 c_i0 c_core c_d1 c_d2 c_d3 c_rvi c_rvi c_fb
+      reference_loops
vzc    c_fb c_vr1b dc 0 ac 0
izc    0 c_fb dc 0 ac 0
xldc   vdda vddd pd pd_b c_i0 c_core c_d1 c_d2 c_d3 c_vr2 c_vr1b vddd ref_loads

.control
set num_threads=1

* OA1 loop
* The mirror gate is held for this loop. With the gate free the opened loop has
* a right-half-plane pole (the path through OA2 and M2 to A is positive), and
* near OA1's crossover the gain of OA2's loop is far below one anyway.
alterparam v1=1
reset
ac dec 40 1 100meg
let tv1 = -v(g3x)/v(g3)
alterparam v1=0
alterparam i1=1
reset
ac dec 40 1 100meg
let iy = -i(vinj1)
let ti1 = -(iy - 1)/iy
let t1 = (ac1.tv1*ti1 - 1)/(ac1.tv1 + ti1 + 2)
let mag1 = abs(t1)
let ph1 = 180/pi*cph(t1)
* phase unwrapped from its value at 1 Hz; a loop whose phase there is not near
* 0 has positive feedback at DC and gets a margin of -180
let ph1u = ph1 - 360*floor(ph1[0]/360 + 0.5)
meas ac ota1_fc when mag1=1 fall=1
meas ac ota1_phase find ph1u at=ota1_fc
let pm1 = 180 + ota1_phase
if abs(ph1u[0]) > 90
  let pm1 = -180
end
let fc1 = ota1_fc/1e3
let g1 = 20*log10(mag1[0])
let dcph1 = ph1u[0]
echo ota1_pm_deg = $&pm1
echo ota1_fc_khz = $&fc1
echo ota1_dc_gain_db = $&g1
echo ota1_dc_phase_deg = $&dcph1

* no second crossing: largest gain from four times the crossover up
let f1hi = 4*ota1_fc
meas ac m1hi max mag1 from=$&f1hi to=100meg
let hf1 = 20*log10(m1hi)
echo ota1_hf_gain_db = $&hf1

* OA2 loop, both paths inside
alterparam i1=0
alterparam cfz=1e-18
alterparam v2=1
reset
ac dec 40 1 100meg
let tv2 = -v(g24x)/v(g24)
alterparam v2=0
alterparam i2=1
reset
ac dec 40 1 100meg
let iy2 = -i(vinj2)
let ti2 = -(iy2 - 1)/iy2
let t2 = (ac3.tv2*ti2 - 1)/(ac3.tv2 + ti2 + 2)
let mag2 = abs(t2)
let ph2 = 180/pi*cph(t2)
let ph2u = ph2 - 360*floor(ph2[0]/360 + 0.5)
meas ac ota2_fc when mag2=1 fall=1
meas ac ota2_phase find ph2u at=ota2_fc
let pm2 = 180 + ota2_phase
if abs(ph2u[0]) > 90
  let pm2 = -180
end
let fc2 = ota2_fc/1e3
let g2 = 20*log10(mag2[0])
let dcph2 = ph2u[0]
echo ota2_pm_deg = $&pm2
echo ota2_fc_khz = $&fc2
echo ota2_dc_gain_db = $&g2
echo ota2_dc_phase_deg = $&dcph2

* no second crossing: largest gain from four times the crossover up
let f2hi = 4*ota2_fc
meas ac m2hi max mag2 from=$&f2hi to=100meg
let hf2 = 20*log10(m2hi)
echo ota2_hf_gain_db = $&hf2

* zero of the path through A: (gm3 - gm1)/C_A, from the impedance of node A
* and the M3 current with the mirror gate and D3 held
alterparam i2=0
alterparam cfz=1
alterparam cz=1
alterparam ia=1
reset
ac dec 40 1 100meg
let za = abs(v(a))
let za_3db = za[0]/sqrt(2)
meas ac fa when za=za_3db fall=1
let gm1 = 1/za[0]
let gm3 = abs(i(vm3))/abs(v(g3))
let fz = (gm3[0]/gm1 - 1)*fa
let fz_khz = fz/1e3
let fc_to_zero = ac4.ota2_fc/fz
let bw_ratio = ac2.ota1_fc/ac4.ota2_fc
echo ota2_zero_khz = $&fz_khz
echo ota2_fc_to_zero = $&fc_to_zero
echo ota1_to_ota2_bw = $&bw_ratio

* reference loops, after the five core runs (ac1 to ac5)
alterparam ia=0
alterparam cz=1e-18
reset
alter vza acmag=1
alter vzb acmag=1
alter vzc acmag=1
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
let tv_a = -ac6.v(a_rd) / ac6.v(a_rs)
let ti_a = i(vza) / (1 - i(vza))
let t_a = (tv_a * ti_a - 1) / (tv_a + ti_a + 2)
let tv_b = -ac6.v(b_vr1b) / ac6.v(b_fb)
let ti_b = i(vzb) / (1 - i(vzb))
let t_b = (tv_b * ti_b - 1) / (tv_b + ti_b + 2)
let tv_c = -ac6.v(c_vr1b) / ac6.v(c_fb)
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
* a loop whose phase at 1 Hz is not near 0 has positive feedback at DC
if abs(ph_a[0]) > 90
  let vtoi_pm_deg = -180
end
if abs(ph_b[0]) > 90
  let buf_pm_deg = -180
end
if abs(ph_c[0]) > 90
  let bufload_pm_deg = -180
end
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
rusage all
.endc

.end
