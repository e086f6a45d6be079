v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pmos_mirror.sch   M2/M4 low-voltage mirror and OA2 output diode} -600 -900 0 0 0.5 0.5 {}
L 4 -600 -850 1400 -850 {}
C {devices/iopin.sym} -560 -780 0 0 {name=p1 lab=vdd}
C {devices/ipin.sym} -560 -750 0 0 {name=p2 lab=pd}
C {devices/ipin.sym} -560 -720 0 0 {name=p3 lab=pd_b}
C {devices/iopin.sym} -560 -690 0 0 {name=p4 lab=g24}
C {devices/iopin.sym} -560 -660 0 0 {name=p5 lab=a}
C {devices/iopin.sym} -560 -630 0 0 {name=p6 lab=d3}
T {Supply switch} -100 -730 0 0 0.35 0.35 {}
L 4 -100 -705 1400 -705 {}
T {MH regular pfet 4/0.6: mV drop at 1.5 uA, blocks lvt leakage in power-down; MPU 1.5/0.6 holds the gate at VDDA} -100 -650 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -540 0 0 {name=MH L=0.6 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -510 0 0 {name=l1 sel=true lab=vdd_m}
C {devices/lab_pin.sym} -20 -540 0 0 {name=l2 sel=true lab=pd}
C {devices/lab_pin.sym} 20 -570 0 0 {name=l3 sel=true lab=vdd}
C {devices/lab_pin.sym} 20 -540 0 0 {name=l4 sel=true lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 160 -540 0 0 {name=MPU L=0.6 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 180 -510 0 0 {name=l5 sel=true lab=g24}
C {devices/lab_pin.sym} 140 -540 0 0 {name=l6 sel=true lab=pd_b}
C {devices/lab_pin.sym} 180 -570 0 0 {name=l7 sel=true lab=vdd}
C {devices/lab_pin.sym} 180 -540 0 0 {name=l8 sel=true lab=vdd}
T {M2, M4: two stacks of lvt W/L 4/(3 x 15) each, 360 um2; lvt for Vsd 0.3 V with V(A) 1.0 V at ss_cold} -100 -410 0 0 0.25 0.25 {}
T {M2, feeds node A} -100 -390 0 0 0.35 0.35 {}
L 4 -100 -365 1400 -365 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -240 0 0 {name=M2u1a L=15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -210 0 0 {name=l11 sel=true lab=n_m2u1_1}
C {devices/lab_pin.sym} -20 -240 0 0 {name=l12 sel=true lab=g24}
C {devices/lab_pin.sym} 20 -270 0 0 {name=l13 sel=true lab=vdd_m}
C {devices/lab_pin.sym} 20 -240 0 0 {name=l14 sel=true lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 160 -240 0 0 {name=M2u1b L=15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 180 -210 0 0 {name=l15 sel=true lab=n_m2u1_2}
C {devices/lab_pin.sym} 140 -240 0 0 {name=l16 sel=true lab=g24}
C {devices/lab_pin.sym} 180 -270 0 0 {name=l17 sel=true lab=n_m2u1_1}
C {devices/lab_pin.sym} 180 -240 0 0 {name=l18 sel=true lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 320 -240 0 0 {name=M2u1c L=15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 340 -210 0 0 {name=l19 sel=true lab=a}
C {devices/lab_pin.sym} 300 -240 0 0 {name=l20 sel=true lab=g24}
C {devices/lab_pin.sym} 340 -270 0 0 {name=l21 sel=true lab=n_m2u1_2}
C {devices/lab_pin.sym} 340 -240 0 0 {name=l22 sel=true lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 480 -240 0 0 {name=M2u2a L=15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 500 -210 0 0 {name=l23 sel=true lab=n_m2u2_1}
C {devices/lab_pin.sym} 460 -240 0 0 {name=l24 sel=true lab=g24}
C {devices/lab_pin.sym} 500 -270 0 0 {name=l25 sel=true lab=vdd_m}
C {devices/lab_pin.sym} 500 -240 0 0 {name=l26 sel=true lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 640 -240 0 0 {name=M2u2b L=15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 660 -210 0 0 {name=l27 sel=true lab=n_m2u2_2}
C {devices/lab_pin.sym} 620 -240 0 0 {name=l28 sel=true lab=g24}
C {devices/lab_pin.sym} 660 -270 0 0 {name=l29 sel=true lab=n_m2u2_1}
C {devices/lab_pin.sym} 660 -240 0 0 {name=l30 sel=true lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 -240 0 0 {name=M2u2c L=15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 -210 0 0 {name=l31 sel=true lab=a}
C {devices/lab_pin.sym} 780 -240 0 0 {name=l32 sel=true lab=g24}
C {devices/lab_pin.sym} 820 -270 0 0 {name=l33 sel=true lab=n_m2u2_2}
C {devices/lab_pin.sym} 820 -240 0 0 {name=l34 sel=true lab=vdd}
T {M4, feeds D3} -100 -130 0 0 0.35 0.35 {}
L 4 -100 -105 1400 -105 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 20 0 0 {name=M4u1a L=15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 50 0 0 {name=l35 sel=true lab=n_m4u1_1}
C {devices/lab_pin.sym} -20 20 0 0 {name=l36 sel=true lab=g24}
C {devices/lab_pin.sym} 20 -10 0 0 {name=l37 sel=true lab=vdd_m}
C {devices/lab_pin.sym} 20 20 0 0 {name=l38 sel=true lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 160 20 0 0 {name=M4u1b L=15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 180 50 0 0 {name=l39 sel=true lab=n_m4u1_2}
C {devices/lab_pin.sym} 140 20 0 0 {name=l40 sel=true lab=g24}
C {devices/lab_pin.sym} 180 -10 0 0 {name=l41 sel=true lab=n_m4u1_1}
C {devices/lab_pin.sym} 180 20 0 0 {name=l42 sel=true lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 320 20 0 0 {name=M4u1c L=15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 340 50 0 0 {name=l43 sel=true lab=d3}
C {devices/lab_pin.sym} 300 20 0 0 {name=l44 sel=true lab=g24}
C {devices/lab_pin.sym} 340 -10 0 0 {name=l45 sel=true lab=n_m4u1_2}
C {devices/lab_pin.sym} 340 20 0 0 {name=l46 sel=true lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 480 20 0 0 {name=M4u2a L=15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 500 50 0 0 {name=l47 sel=true lab=n_m4u2_1}
C {devices/lab_pin.sym} 460 20 0 0 {name=l48 sel=true lab=g24}
C {devices/lab_pin.sym} 500 -10 0 0 {name=l49 sel=true lab=vdd_m}
C {devices/lab_pin.sym} 500 20 0 0 {name=l50 sel=true lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 640 20 0 0 {name=M4u2b L=15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 660 50 0 0 {name=l51 sel=true lab=n_m4u2_2}
C {devices/lab_pin.sym} 620 20 0 0 {name=l52 sel=true lab=g24}
C {devices/lab_pin.sym} 660 -10 0 0 {name=l53 sel=true lab=n_m4u2_1}
C {devices/lab_pin.sym} 660 20 0 0 {name=l54 sel=true lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 20 0 0 {name=M4u2c L=15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 50 0 0 {name=l55 sel=true lab=d3}
C {devices/lab_pin.sym} 780 20 0 0 {name=l56 sel=true lab=g24}
C {devices/lab_pin.sym} 820 -10 0 0 {name=l57 sel=true lab=n_m4u2_2}
C {devices/lab_pin.sym} 820 20 0 0 {name=l58 sel=true lab=vdd}
T {OA2 output diode} -100 130 0 0 0.35 0.35 {}
L 4 -100 155 1400 155 {}
T {MP5 W/L 2/11.25: about the W/L of M2, small area keeps the gate node fast} -100 210 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 320 0 0 {name=MP5 L=11.25 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 350 0 0 {name=l59 sel=true lab=g24}
C {devices/lab_pin.sym} -20 320 0 0 {name=l60 sel=true lab=g24}
C {devices/lab_pin.sym} 20 290 0 0 {name=l61 sel=true lab=vdd_m}
C {devices/lab_pin.sym} 20 320 0 0 {name=l62 sel=true lab=vdd}
