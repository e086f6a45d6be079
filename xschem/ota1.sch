v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ota1.sch   two-stage Miller OTA holding R0 at V(A)} -600 -900 0 0 0.5 0.5 {}
L 4 -600 -850 1400 -850 {}
C {devices/iopin.sym} -560 -780 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -560 -750 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -560 -720 0 0 {name=p3 lab=pd}
C {devices/ipin.sym} -560 -690 0 0 {name=p4 lab=pd_b}
C {devices/ipin.sym} -560 -660 0 0 {name=p5 lab=inp}
C {devices/ipin.sym} -560 -630 0 0 {name=p6 lab=inn}
C {devices/opin.sym} -560 -600 0 0 {name=p7 lab=out}
C {devices/ipin.sym} -560 -570 0 0 {name=p8 lab=nb}
C {devices/iopin.sym} -560 -540 0 0 {name=p9 lab=rtop}
C {devices/iopin.sym} -560 -510 0 0 {name=p10 lab=rbot}
C {devices/ipin.sym} -560 -480 0 0 {name=p11 lab=eq}
C {devices/ipin.sym} -560 -450 0 0 {name=p12 lab=boost}
T {Supply switch and power-down} -100 -730 0 0 0.35 0.35 {}
L 4 -100 -705 1400 -705 {}
T {MH regular pfet 4/0.6 blocks lvt leakage; 1.5/0.6 switches hold o1 and dm at VDDA and the output at VSS} -100 -650 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -540 0 0 {name=MH L=0.6 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -510 0 0 {name=l1 sel=true lab=vdd_o}
C {devices/lab_pin.sym} -20 -540 0 0 {name=l2 sel=true lab=pd}
C {devices/lab_pin.sym} 20 -570 0 0 {name=l3 sel=true lab=vdd}
C {devices/lab_pin.sym} 20 -540 0 0 {name=l4 sel=true lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 160 -540 0 0 {name=MPU1 L=0.6 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 180 -510 0 0 {name=l5 sel=true lab=o1}
C {devices/lab_pin.sym} 140 -540 0 0 {name=l6 sel=true lab=pd_b}
C {devices/lab_pin.sym} 180 -570 0 0 {name=l7 sel=true lab=vdd}
C {devices/lab_pin.sym} 180 -540 0 0 {name=l8 sel=true lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 320 -540 0 0 {name=MPU2 L=0.6 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 340 -510 0 0 {name=l9 sel=true lab=dm}
C {devices/lab_pin.sym} 300 -540 0 0 {name=l10 sel=true lab=pd_b}
C {devices/lab_pin.sym} 340 -570 0 0 {name=l11 sel=true lab=vdd}
C {devices/lab_pin.sym} 340 -540 0 0 {name=l12 sel=true lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 480 -540 0 0 {name=MPD L=0.6 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 500 -570 0 0 {name=l13 sel=true lab=out}
C {devices/lab_pin.sym} 460 -540 0 0 {name=l14 sel=true lab=pd}
C {devices/lab_pin.sym} 500 -510 0 0 {name=l15 sel=true lab=vss}
C {devices/lab_pin.sym} 500 -540 0 0 {name=l16 sel=true lab=vss}
T {MEQ holds o1 at the load level during start-up, so the output need not slew through Cc} -100 -410 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -300 0 0 {name=MEQ L=0.6 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -330 0 0 {name=l17 sel=true lab=o1}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l18 sel=true lab=eq}
C {devices/lab_pin.sym} 20 -270 0 0 {name=l19 sel=true lab=dm}
C {devices/lab_pin.sym} 20 -300 0 0 {name=l20 sel=true lab=vss}
T {Input stage} -100 -190 0 0 0.35 0.35 {}
L 4 -100 -165 1400 -165 {}
T {Pair W/L 10/10: 100 um2 each for offset, weak inversion; tail W/L 2.5/9, about 0.33 uA, sets the bandwidth} -100 -110 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MT L=9 W=2.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l21 sel=true lab=tail}
C {devices/lab_pin.sym} -20 0 0 0 {name=l22 sel=true lab=nb}
C {devices/lab_pin.sym} 20 30 0 0 {name=l23 sel=true lab=vss}
C {devices/lab_pin.sym} 20 0 0 0 {name=l24 sel=true lab=vss}
T {Start-up boost: 1 uA more tail current while boost is high, for slew rate until the M3 gate is up} -100 130 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 240 0 0 {name=MBS L=0.6 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 210 0 0 {name=l25 sel=true lab=tail}
C {devices/lab_pin.sym} -20 240 0 0 {name=l26 sel=true lab=boost}
C {devices/lab_pin.sym} 20 270 0 0 {name=l27 sel=true lab=tb}
C {devices/lab_pin.sym} 20 240 0 0 {name=l28 sel=true lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 160 240 0 0 {name=MTB1 L=6 W=2.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 180 210 0 0 {name=l29 sel=true lab=tb}
C {devices/lab_pin.sym} 140 240 0 0 {name=l30 sel=true lab=nb}
C {devices/lab_pin.sym} 180 270 0 0 {name=l31 sel=true lab=vss}
C {devices/lab_pin.sym} 180 240 0 0 {name=l32 sel=true lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 320 240 0 0 {name=MTB2 L=6 W=2.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 340 210 0 0 {name=l33 sel=true lab=tb}
C {devices/lab_pin.sym} 300 240 0 0 {name=l34 sel=true lab=nb}
C {devices/lab_pin.sym} 340 270 0 0 {name=l35 sel=true lab=vss}
C {devices/lab_pin.sym} 340 240 0 0 {name=l36 sel=true lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 480 240 0 0 {name=MIP L=10 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 500 210 0 0 {name=l37 sel=true lab=o1}
C {devices/lab_pin.sym} 460 240 0 0 {name=l38 sel=true lab=inp}
C {devices/lab_pin.sym} 500 270 0 0 {name=l39 sel=true lab=tail}
C {devices/lab_pin.sym} 500 240 0 0 {name=l40 sel=true lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 640 240 0 0 {name=MIN L=10 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 660 210 0 0 {name=l41 sel=true lab=dm}
C {devices/lab_pin.sym} 620 240 0 0 {name=l42 sel=true lab=inn}
C {devices/lab_pin.sym} 660 270 0 0 {name=l43 sel=true lab=tail}
C {devices/lab_pin.sym} 660 240 0 0 {name=l44 sel=true lab=vss}
T {Load lvt W/L 2.5/(3 x 15.6), Vov near 0.29 V: low gm and 117 um2 keep its offset share near 0.35 mV} -100 370 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 480 0 0 {name=ML1a L=15.6 W=2.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 510 0 0 {name=l45 sel=true lab=n_ml1_1}
C {devices/lab_pin.sym} -20 480 0 0 {name=l46 sel=true lab=dm}
C {devices/lab_pin.sym} 20 450 0 0 {name=l47 sel=true lab=vdd_o}
C {devices/lab_pin.sym} 20 480 0 0 {name=l48 sel=true lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 160 480 0 0 {name=ML1b L=15.6 W=2.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 180 510 0 0 {name=l49 sel=true lab=n_ml1_2}
C {devices/lab_pin.sym} 140 480 0 0 {name=l50 sel=true lab=dm}
C {devices/lab_pin.sym} 180 450 0 0 {name=l51 sel=true lab=n_ml1_1}
C {devices/lab_pin.sym} 180 480 0 0 {name=l52 sel=true lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 320 480 0 0 {name=ML1c L=15.6 W=2.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 340 510 0 0 {name=l53 sel=true lab=dm}
C {devices/lab_pin.sym} 300 480 0 0 {name=l54 sel=true lab=dm}
C {devices/lab_pin.sym} 340 450 0 0 {name=l55 sel=true lab=n_ml1_2}
C {devices/lab_pin.sym} 340 480 0 0 {name=l56 sel=true lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 480 480 0 0 {name=ML2a L=15.6 W=2.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 500 510 0 0 {name=l57 sel=true lab=n_ml2_1}
C {devices/lab_pin.sym} 460 480 0 0 {name=l58 sel=true lab=dm}
C {devices/lab_pin.sym} 500 450 0 0 {name=l59 sel=true lab=vdd_o}
C {devices/lab_pin.sym} 500 480 0 0 {name=l60 sel=true lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 640 480 0 0 {name=ML2b L=15.6 W=2.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 660 510 0 0 {name=l61 sel=true lab=n_ml2_2}
C {devices/lab_pin.sym} 620 480 0 0 {name=l62 sel=true lab=dm}
C {devices/lab_pin.sym} 660 450 0 0 {name=l63 sel=true lab=n_ml2_1}
C {devices/lab_pin.sym} 660 480 0 0 {name=l64 sel=true lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 480 0 0 {name=ML2c L=15.6 W=2.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 510 0 0 {name=l65 sel=true lab=o1}
C {devices/lab_pin.sym} 780 480 0 0 {name=l66 sel=true lab=dm}
C {devices/lab_pin.sym} 820 450 0 0 {name=l67 sel=true lab=n_ml2_2}
C {devices/lab_pin.sym} 820 480 0 0 {name=l68 sel=true lab=vdd}
T {Output stage} -100 590 0 0 0.35 0.35 {}
L 4 -100 615 1400 615 {}
T {M6 lvt W/L 6/18.75, six times the load W/L, 1 uA; sink 4 units, 2 uA, takes I0 as well} -100 670 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 780 0 0 {name=M6 L=18.75 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 810 0 0 {name=l69 sel=true lab=out}
C {devices/lab_pin.sym} -20 780 0 0 {name=l70 sel=true lab=o1}
C {devices/lab_pin.sym} 20 750 0 0 {name=l71 sel=true lab=vdd_o}
C {devices/lab_pin.sym} 20 780 0 0 {name=l72 sel=true lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 160 780 0 0 {name=MS1 L=6 W=2.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 180 750 0 0 {name=l73 sel=true lab=out}
C {devices/lab_pin.sym} 140 780 0 0 {name=l74 sel=true lab=nb}
C {devices/lab_pin.sym} 180 810 0 0 {name=l75 sel=true lab=vss}
C {devices/lab_pin.sym} 180 780 0 0 {name=l76 sel=true lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 320 780 0 0 {name=MS2 L=6 W=2.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 340 750 0 0 {name=l77 sel=true lab=out}
C {devices/lab_pin.sym} 300 780 0 0 {name=l78 sel=true lab=nb}
C {devices/lab_pin.sym} 340 810 0 0 {name=l79 sel=true lab=vss}
C {devices/lab_pin.sym} 340 780 0 0 {name=l80 sel=true lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 480 780 0 0 {name=MS3 L=6 W=2.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 500 750 0 0 {name=l81 sel=true lab=out}
C {devices/lab_pin.sym} 460 780 0 0 {name=l82 sel=true lab=nb}
C {devices/lab_pin.sym} 500 810 0 0 {name=l83 sel=true lab=vss}
C {devices/lab_pin.sym} 500 780 0 0 {name=l84 sel=true lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 640 780 0 0 {name=MS4 L=6 W=2.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 660 750 0 0 {name=l85 sel=true lab=out}
C {devices/lab_pin.sym} 620 780 0 0 {name=l86 sel=true lab=nb}
C {devices/lab_pin.sym} 660 810 0 0 {name=l87 sel=true lab=vss}
C {devices/lab_pin.sym} 660 780 0 0 {name=l88 sel=true lab=vss}
T {Compensation} -100 890 0 0 0.35 0.35 {}
L 4 -100 915 1400 915 {}
T {Cc 39 x 39 um, 3 pF: closed-loop bandwidth near 170 kHz at tt; Rz, eight 0.69/110 units, puts the zero in the left half-plane} -100 970 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 0 1080 0 0 {name=RZ1 W=0.69 L=110 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 1050 0 0 {name=l89 sel=true lab=o1}
C {devices/lab_pin.sym} 0 1110 0 0 {name=l90 sel=true lab=z_1}
C {devices/lab_pin.sym} -20 1080 0 0 {name=l91 sel=true lab=vss}
C {sky130_fd_pr/res_high_po.sym} 120 1080 0 0 {name=RZ2 W=0.69 L=110 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 120 1050 0 0 {name=l92 sel=true lab=z_1}
C {devices/lab_pin.sym} 120 1110 0 0 {name=l93 sel=true lab=z_2}
C {devices/lab_pin.sym} 100 1080 0 0 {name=l94 sel=true lab=vss}
C {sky130_fd_pr/res_high_po.sym} 240 1080 0 0 {name=RZ3 W=0.69 L=110 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 240 1050 0 0 {name=l95 sel=true lab=z_2}
C {devices/lab_pin.sym} 240 1110 0 0 {name=l96 sel=true lab=z_3}
C {devices/lab_pin.sym} 220 1080 0 0 {name=l97 sel=true lab=vss}
C {sky130_fd_pr/res_high_po.sym} 360 1080 0 0 {name=RZ4 W=0.69 L=110 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 360 1050 0 0 {name=l98 sel=true lab=z_3}
C {devices/lab_pin.sym} 360 1110 0 0 {name=l99 sel=true lab=z_4}
C {devices/lab_pin.sym} 340 1080 0 0 {name=l100 sel=true lab=vss}
C {sky130_fd_pr/res_high_po.sym} 480 1080 0 0 {name=RZ5 W=0.69 L=110 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 480 1050 0 0 {name=l101 sel=true lab=z_4}
C {devices/lab_pin.sym} 480 1110 0 0 {name=l102 sel=true lab=z_5}
C {devices/lab_pin.sym} 460 1080 0 0 {name=l103 sel=true lab=vss}
C {sky130_fd_pr/res_high_po.sym} 600 1080 0 0 {name=RZ6 W=0.69 L=110 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 1050 0 0 {name=l104 sel=true lab=z_5}
C {devices/lab_pin.sym} 600 1110 0 0 {name=l105 sel=true lab=z_6}
C {devices/lab_pin.sym} 580 1080 0 0 {name=l106 sel=true lab=vss}
C {sky130_fd_pr/res_high_po.sym} 720 1080 0 0 {name=RZ7 W=0.69 L=110 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 720 1050 0 0 {name=l107 sel=true lab=z_6}
C {devices/lab_pin.sym} 720 1110 0 0 {name=l108 sel=true lab=z_7}
C {devices/lab_pin.sym} 700 1080 0 0 {name=l109 sel=true lab=vss}
C {sky130_fd_pr/res_high_po.sym} 840 1080 0 0 {name=RZ8 W=0.69 L=110 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 840 1050 0 0 {name=l110 sel=true lab=z_7}
C {devices/lab_pin.sym} 840 1110 0 0 {name=l111 sel=true lab=z}
C {devices/lab_pin.sym} 820 1080 0 0 {name=l112 sel=true lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 960 1080 0 0 {name=CC model=cap_mim_m3_1 W=39 L=39 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 960 1050 0 0 {name=l113 sel=true lab=z}
C {devices/lab_pin.sym} 960 1110 0 0 {name=l114 sel=true lab=out}
T {R0, eight units} -100 1190 0 0 0.35 0.35 {}
L 4 -100 1215 1400 1215 {}
T {Unit W/L 1.41/110, 25.6 kOhm, matches Rvi in the reference} -100 1270 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 0 1380 0 0 {name=R0u1 W=1.41 L=110 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 1350 0 0 {name=l115 sel=true lab=rtop}
C {devices/lab_pin.sym} 0 1410 0 0 {name=l116 sel=true lab=r0_1}
C {devices/lab_pin.sym} -20 1380 0 0 {name=l117 sel=true lab=vss}
C {sky130_fd_pr/res_high_po.sym} 120 1380 0 0 {name=R0u2 W=1.41 L=110 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 120 1350 0 0 {name=l118 sel=true lab=r0_1}
C {devices/lab_pin.sym} 120 1410 0 0 {name=l119 sel=true lab=r0_2}
C {devices/lab_pin.sym} 100 1380 0 0 {name=l120 sel=true lab=vss}
C {sky130_fd_pr/res_high_po.sym} 240 1380 0 0 {name=R0u3 W=1.41 L=110 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 240 1350 0 0 {name=l121 sel=true lab=r0_2}
C {devices/lab_pin.sym} 240 1410 0 0 {name=l122 sel=true lab=r0_3}
C {devices/lab_pin.sym} 220 1380 0 0 {name=l123 sel=true lab=vss}
C {sky130_fd_pr/res_high_po.sym} 360 1380 0 0 {name=R0u4 W=1.41 L=110 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 360 1350 0 0 {name=l124 sel=true lab=r0_3}
C {devices/lab_pin.sym} 360 1410 0 0 {name=l125 sel=true lab=r0_4}
C {devices/lab_pin.sym} 340 1380 0 0 {name=l126 sel=true lab=vss}
C {sky130_fd_pr/res_high_po.sym} 480 1380 0 0 {name=R0u5 W=1.41 L=110 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 480 1350 0 0 {name=l127 sel=true lab=r0_4}
C {devices/lab_pin.sym} 480 1410 0 0 {name=l128 sel=true lab=r0_5}
C {devices/lab_pin.sym} 460 1380 0 0 {name=l129 sel=true lab=vss}
C {sky130_fd_pr/res_high_po.sym} 600 1380 0 0 {name=R0u6 W=1.41 L=110 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 1350 0 0 {name=l130 sel=true lab=r0_5}
C {devices/lab_pin.sym} 600 1410 0 0 {name=l131 sel=true lab=r0_6}
C {devices/lab_pin.sym} 580 1380 0 0 {name=l132 sel=true lab=vss}
C {sky130_fd_pr/res_high_po.sym} 720 1380 0 0 {name=R0u7 W=1.41 L=110 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 720 1350 0 0 {name=l133 sel=true lab=r0_6}
C {devices/lab_pin.sym} 720 1410 0 0 {name=l134 sel=true lab=r0_7}
C {devices/lab_pin.sym} 700 1380 0 0 {name=l135 sel=true lab=vss}
C {sky130_fd_pr/res_high_po.sym} 840 1380 0 0 {name=R0u8 W=1.41 L=110 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 840 1350 0 0 {name=l136 sel=true lab=r0_7}
C {devices/lab_pin.sym} 840 1410 0 0 {name=l137 sel=true lab=rbot}
C {devices/lab_pin.sym} 820 1380 0 0 {name=l138 sel=true lab=vss}
