pmos_mirror currents at the core operating point
* ------------------------------------------------------------------------------
* pmos_mirror.sp  M4 to M2 current ratio of the mirror
* ------------------------------------------------------------------------------

.param vdd=1.8

* supply, running: header on, pull-up off
vdd    vdd 0 {vdd}
vpd    pd 0 0
vpdb   pd_b 0 {vdd}

* OA2's output sinks about I1 from the MP5 diode, 100 MOhm source
ig24   g24 0 0.5u
rg24   g24 0 100meg

* drains at V(A) = 1.0 V, as OA2 holds D3 at V(A), 10 kOhm sources
va     a_s 0 1.0
ra     a_s a 10k
vd3    d3_s 0 1.0
rd3    d3_s d3 10k

xdut   vdd pd pd_b g24 a d3 pmos_mirror

.control
set num_threads=1
op

* currents from the drains
let i_m2 = i(va)
let i_m4 = i(vd3)

* figures
let m4_ratio = i_m4/i_m2
let i2_ua = i_m2*1e6
let vg24_v = v(g24)
echo m4_ratio = $&m4_ratio
echo i2_ua = $&i2_ua
echo vg24_v = $&vg24_v
.endc
.end
