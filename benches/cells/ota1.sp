OA1 loop gain in the core
* ------------------------------------------------------------------------------
* ota1.sp  OA1 loop around R0 in the core, Middlebrook injection
* ------------------------------------------------------------------------------

.param vdd=1.8
.param vref=1.2
.param v1=0 i1=0

* ------------------------------------------------------------------------------
* Core cells around OA1, from their schematics
* ------------------------------------------------------------------------------

* xschem writes a leaf cell's netlist with its .subckt lines commented out, so
* each one is wrapped here. Only the cell under test comes from sign-off.

.subckt nmos_array a g3 d3 md ib_cmp vss
.include build/xschem/nmos_array.spice
.ends

.subckt pmos_mirror vdd pd pd_b g24 a d3
.include build/xschem/pmos_mirror.spice
.ends

.subckt ota2 vdd vss pd inp inn out nb
.include build/xschem/ota2.spice
.ends

.subckt core_startup vdd vss pd pd_b ib_core a d3 g3 g24 x y
.include build/xschem/core_startup.spice
.ends

* ------------------------------------------------------------------------------
* Supplies, enable and reference currents
* ------------------------------------------------------------------------------

vdda   vdda   0  {vdd}
vlogic vlogic 0  1.8
xinv1  vlogic 0 0 vlogic vlogic pd   sky130_fd_sc_hd__inv_1
xinv2  pd    0 0 vlogic vlogic pd_b sky130_fd_sc_hd__inv_1

* I0 and ib_core are copies of VR/Rvi through a copy of Rvi, so VR = I0.R0 at
* every corner as in the macro
vvr    rv0 0 {vref*4/24}
xrvi1  rv0 rv1 0 sky130_fd_pr__res_high_po W=1.41 L=110 mult=1 m=1
xrvi2  rv1 rv2 0 sky130_fd_pr__res_high_po W=1.41 L=110 mult=1 m=1
xrvi3  rv2 rv3 0 sky130_fd_pr__res_high_po W=1.41 L=110 mult=1 m=1
xrvi4  rv3 rv4 0 sky130_fd_pr__res_high_po W=1.41 L=110 mult=1 m=1
xrvi5  rv4 rv5 0 sky130_fd_pr__res_high_po W=1.41 L=110 mult=1 m=1
xrvi6  rv5 rv6 0 sky130_fd_pr__res_high_po W=1.41 L=110 mult=1 m=1
xrvi7  rv6 rv7 0 sky130_fd_pr__res_high_po W=1.41 L=110 mult=1 m=1
xrvi8  rv7 rv8 0 sky130_fd_pr__res_high_po W=1.41 L=110 mult=1 m=1
vmr    rv8 0 0
fi0    0 i0s vmr 1
ri0    i0s i0 1k
fib    0 ibs vmr 1
rib    ibs ib 1k

* ramp and comparator loads
vhold  hold 0 0.7
rhold  hold cm 10k
cmd    cm 0 14.7p
xsw    cm vlogic md 0 sky130_fd_pr__nfet_01v8 L=0.15 W=2.5 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 nrd=0.116 nrs=0.116 sa=0 sb=0 sd=0 mult=1 m=1
xpcmp  ib_cmp ib_cmp vdda vdda sky130_fd_pr__pfet_01v8_lvt L=3.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1

* ------------------------------------------------------------------------------
* Core as in core.spice, OA1's output opened for injection
* ------------------------------------------------------------------------------

xarray  a g3 d3 md ib_cmp 0                    nmos_array
xmirror vdda pd pd_b g24 a d3                  pmos_mirror
xdut    vdda 0 pd pd_b a i0 g3x ib i0 g3 x y   ota1
xota2   vdda 0 pd d3 a g24 ib                  ota2
xstart  vdda 0 pd pd_b ib a d3 g3 g24 x y      core_startup
cw_a    a    0 5f
cw_d3   d3   0 3f
cw_g3   g3   0 3f
cw_g24  g24  0 3f

* injection at OA1's output, driver g3x, load g3
* T = (Tv.Ti - 1)/(Tv + Ti + 2) holds whatever the impedances on either side.
vinj1  g3  g3x  dc 0 ac {v1}
iinj1  0   g3x  dc 0 ac {i1}

* AC hold on the mirror gate
* With the gate free the opened loop has a right-half-plane pole (the path
* through OA2 and M2 to A is positive), and near OA1's crossover the gain of
* OA2's loop is far below one anyway.
chold  g24 0 1

.nodeset v(a)=0.93 v(d3)=0.93 v(g3)=0.73 v(g24)=1.1

.control
set num_threads=1
rusage all

* operating point in the core
op
let offset_mv = (v(i0) - v(a))*1e3
let g3_v = v(g3)
echo ota1_offset_mv = $&offset_mv
echo ota1_out_v = $&g3_v

* loop gain, voltage then current injection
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

* phase unwrapped from its value at 1 Hz; positive feedback at DC gets -180
let ph1u = ph1 - 360*floor(ph1[0]/360 + 0.5)
meas ac ota1_fc when mag1=1 fall=1
meas ac ota1_phase find ph1u at=ota1_fc
let pm1 = 180 + ota1_phase
if abs(ph1u[0]) > 90
  let pm1 = -180
end
let fc1 = ota1_fc/1e3
let g1 = 20*log10(mag1[0])
echo ota1_pm_deg = $&pm1
echo ota1_fc_khz = $&fc1
echo ota1_dc_gain_db = $&g1

* no second crossing: largest gain from four times the crossover up
let f1hi = 4*ota1_fc
meas ac m1hi max mag1 from=$&f1hi to=100meg
let hf1 = 20*log10(m1hi)
echo ota1_hf_gain_db = $&hf1
.endc
.end
