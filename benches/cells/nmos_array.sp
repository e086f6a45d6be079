nmos_array currents at the core operating point
* ------------------------------------------------------------------------------
* nmos_array.sp  MD to M1 current ratio of the array
* ------------------------------------------------------------------------------

.param vdd=1.8

* supply
vdd    vdd 0 {vdd}

* M1 and M3 each fed I1 = 0.5 uA from a source of 100 MOhm, M3 as a diode
* so that its gate settles VR below V(A) as in the core
iin1   0 a_s 0.5u
rin1   a_s 0 100meg
vm1    a_s a 0
iin3   0 d3_s 0.5u
rin3   d3_s 0 100meg
vm3    d3_s d3 0

* MD into the ramp at mid-swing, 10 kOhm source
vramp  ramp 0 0.725
rramp  ramp md 10k

* MC into the comparator's bias diode
xpcmp  ib_cmp ib_cmp vdd vdd sky130_fd_pr__pfet_01v8_lvt L=3.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1

xdut   a d3 d3 md ib_cmp 0 nmos_array

.control
set num_threads=1
op

* currents
let i_m1 = i(vm1)
let i_md = -i(vramp)

* figures
let md_ratio = i_md/(4*i_m1)
let i1_ua = i_m1*1e6
let va_v = v(a)
let vr_v = v(a) - v(d3)
echo md_ratio = $&md_ratio
echo i1_ua = $&i1_ua
echo va_v = $&va_v
echo vr_v = $&vr_v
.endc
.end
