i0_mirror copy ratio at the reference operating point
* ------------------------------------------------------------------------------
* i0_mirror.sp  I0 over the V-to-I branch current
* ------------------------------------------------------------------------------

.param vdd=1.8
.param vref=1.2

* supply, running
vdd    vdda 0 {vdd}
vpd    pd 0 0

* ------------------------------------------------------------------------------
* V-to-I branch into a copy of Rvi
* ------------------------------------------------------------------------------

xrvi1  rvi rv1 0 sky130_fd_pr__res_high_po W=1.41 L=110 mult=1 m=1
xrvi2  rv1 rv2 0 sky130_fd_pr__res_high_po W=1.41 L=110 mult=1 m=1
xrvi3  rv2 rv3 0 sky130_fd_pr__res_high_po W=1.41 L=110 mult=1 m=1
xrvi4  rv3 rv4 0 sky130_fd_pr__res_high_po W=1.41 L=110 mult=1 m=1
xrvi5  rv4 rv5 0 sky130_fd_pr__res_high_po W=1.41 L=110 mult=1 m=1
xrvi6  rv5 rv6 0 sky130_fd_pr__res_high_po W=1.41 L=110 mult=1 m=1
xrvi7  rv6 rv7 0 sky130_fd_pr__res_high_po W=1.41 L=110 mult=1 m=1
xrvi8  rv7 rv8 0 sky130_fd_pr__res_high_po W=1.41 L=110 mult=1 m=1
vmrvi  rv8 0 0

* The bench's amplifier stands in for the V-to-I OTA and moves g0 until rvi
* sits at VR, so the branch carries VR/Rvi at every corner as in the macro.
* Its output is held between the rails: unclamped, the operating point
* settles with g0 near -1.9 kV, where the pfet model carries almost nothing.
vvr    vr 0 {vref*4/24}
bg0    g0_drive 0 v = max(0, min({vdd}, 0.8 + 1e4*(v(rvi) - v(vr))))
rg0    g0_drive g0 10k

* ------------------------------------------------------------------------------
* Loads of the other pins
* ------------------------------------------------------------------------------

* nbias from an nfet diode fed with half the branch current, as in ref_bias
fnb    0 nbias vmrvi 0.5
xdio   nbias nbias 0 0 sky130_fd_pr__nfet_01v8 L=9 W=2.2 nf=1 ad=0.638 as=0.638 pd=4.98 ps=4.98 nrd=0.132 nrs=0.132 sa=0 sb=0 sd=0 mult=1 m=1

* i0 into the top of R0, held at V(A) = 1.0 V by OA1, 10 kOhm source
vi0    i0_s 0 1.0
ri0    i0_s i0 10k

xdut   vdda 0 pd g0 nbias rvi i0 i0_mirror

.nodeset v(g0)=0.7 v(rvi)=0.2

.control
set num_threads=1
op

* currents into R0 and Rvi
let i_i0  = i(vi0)
let i_rvi = i(vmrvi)

* figures
let i0_ratio = i_i0/i_rvi
let i0_ua = i_i0*1e6
let irvi_ua = i_rvi*1e6
let g0_v = v(g0)
let rvi_v = v(rvi)
let i0_v = v(i0)
let dvi_v = v(xdut.dvi)
echo i0_ratio = $&i0_ratio
echo i0_ua = $&i0_ua
echo irvi_ua = $&irvi_ua
echo g0_v = $&g0_v
echo rvi_v = $&rvi_v
echo i0_v = $&i0_v
echo dvi_v = $&dvi_v
.endc
.end
