Germu ramp mismatch
* ------------------------------------------------------------------------------
* mm_ramp.sp  Ramp alone: C_A, C_B and their ratio, one sample
* ------------------------------------------------------------------------------

.param vdd=1.8
.param vref=1.2

* supplies and static logic
vdda     vdda    0  {vdd}
vddd     vddd    0  {vdd}
vlogic   vlogic  0  {vdd}
vr1src   vr1b    0  {19/24*vref}

vselin   sel_in  0  {vdd}
xsel     sel_in  0 0 vlogic vlogic sel    sky130_fd_sc_hd__inv_1
xprea    vlogic  0 0 vlogic vlogic pre_a  sky130_fd_sc_hd__inv_1
xpreb    vlogic  0 0 vlogic vlogic pre_b  sky130_fd_sc_hd__inv_1

* md held at mid ramp through 1 GOhm, AC current into it
* The real part of the admittance at md is the resistor, and its imaginary
* part is the selected capacitor with its switch and mux.
vhold    hold    0  0.7
rhold    hold    md 1g
iac      0       md dc 0 ac 1
xramp    vdda vddd 0 vr1b md sel pre_a pre_b vc  ramp
cvc      vc      0  0.3p

.control
set num_threads=1
save md

* C_A selected, then C_B
ac lin 1 1k 1k
alter vselin dc=0
ac lin 1 1k 1k
let ca_pf = imag(1 / ac1.v(md)) / (2 * pi * 1e3) * 1e12
let cb_pf = imag(1 / ac2.v(md)) / (2 * pi * 1e3) * 1e12
echo ca_pf = $&ca_pf
echo cb_pf = $&cb_pf

* shares of f, in %
* A period is one ramp on each capacitor, so f goes as 1 / (C_A + C_B). The
* standard deviation of cap_f_pct over the samples is the capacitors' share
* of sigma(f)/f in %; ratio_pct is the spread of C_A / C_B.
let cap_f_pct = -100 * ln(ca_pf + cb_pf)
let ratio_pct = 100 * ln(ca_pf / cb_pf)
echo cap_f_pct = $&cap_f_pct
echo ratio_pct = $&ratio_pct
.endc

.end
