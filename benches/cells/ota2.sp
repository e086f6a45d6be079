OA2 loop gain in the core
* ------------------------------------------------------------------------------
* ota2.sp  OA2 servo loop of the core, Middlebrook injection
* ------------------------------------------------------------------------------

.param vdd=1.8
.param vref=1.2
.param v2=0 i2=0

* ------------------------------------------------------------------------------
* Core cells around OA2, from their schematics
* ------------------------------------------------------------------------------

* xschem writes a leaf cell's netlist with its .subckt lines commented out, so
* each one is wrapped here. Only the cell under test comes from sign-off.

.subckt nmos_array a g3 d3 md ib_cmp vss
.include build/xschem/nmos_array.spice
.ends

.subckt pmos_mirror vdd pd pd_b g24 a d3
.include build/xschem/pmos_mirror.spice
.ends

.subckt ota1 vdd vss pd pd_b inp inn out nb rtop rbot eq boost
.include build/xschem/ota1.spice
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
* Core as in core.spice, OA2's output opened for injection
* ------------------------------------------------------------------------------

xarray  a g3 d3 md ib_cmp 0                    nmos_array
xmirror vdda pd pd_b g24 a d3                  pmos_mirror
xota1   vdda 0 pd pd_b a i0 g3 ib i0 g3 x y    ota1
xdut    vdda 0 pd d3 a g24x ib                 ota2
xstart  vdda 0 pd pd_b ib a d3 g3 g24 x y      core_startup
cw_a    a    0 5f
cw_d3   d3   0 3f
cw_g3   g3   0 3f
cw_g24  g24  0 3f

* injection at OA2's output, driver g24x, load g24
* T = (Tv.Ti - 1)/(Tv + Ti + 2) holds whatever the impedances on either side.
vinj2  g24 g24x dc 0 ac {v2}
iinj2  0   g24x dc 0 ac {i2}

.nodeset v(a)=0.93 v(d3)=0.93 v(g3)=0.73 v(g24)=1.1

.control
set num_threads=1
rusage all

* operating point in the core
op
let a_v = v(a)
let d3_a_mv = (v(d3) - v(a))*1e3
let g24_v = v(g24)
echo ota2_a_v = $&a_v
echo ota2_d3_minus_a_mv = $&d3_a_mv
echo ota2_out_v = $&g24_v

* loop gain, voltage then current injection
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
let t2 = (ac1.tv2*ti2 - 1)/(ac1.tv2 + ti2 + 2)
let mag2 = abs(t2)
let ph2 = 180/pi*cph(t2)

* phase unwrapped from its value at 1 Hz; positive feedback at DC gets -180
let ph2u = ph2 - 360*floor(ph2[0]/360 + 0.5)
meas ac ota2_fc when mag2=1 fall=1
meas ac ota2_phase find ph2u at=ota2_fc
let pm2 = 180 + ota2_phase
if abs(ph2u[0]) > 90
  let pm2 = -180
end
let fc2 = ota2_fc/1e3
let g2 = 20*log10(mag2[0])
echo ota2_pm_deg = $&pm2
echo ota2_fc_khz = $&fc2
echo ota2_dc_gain_db = $&g2

* no second crossing: largest gain from four times the crossover up
let f2hi = 4*ota2_fc
meas ac m2hi max mag2 from=$&f2hi to=100meg
let hf2 = 20*log10(m2hi)
echo ota2_hf_gain_db = $&hf2
.endc
.end
