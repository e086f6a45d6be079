v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {i0_mirror.sch  matched I0 mirror with drain equaliser} -400 -560 0 0 0.5 0.5 {}
L 4 -400 -510 1200 -510 {}
C {devices/iopin.sym} -380 -460 0 0 {name=p1 lab=VDDA}
C {devices/iopin.sym} -380 -430 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -380 -400 0 0 {name=p3 lab=pd}
C {devices/ipin.sym} -380 -370 0 0 {name=p4 lab=g0}
C {devices/ipin.sym} -380 -340 0 0 {name=p5 lab=nbias}
C {devices/opin.sym} -380 -310 0 0 {name=p6 lab=rvi}
C {devices/opin.sym} -380 -280 0 0 {name=p7 lab=i0}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=Mvia L=15 W=13 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 30 0 0 {name=l1 lab=mvi_1}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=g0}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l3 lab=VDDA}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=VDDA}
T {W/L 13/60 as 4 units: 780 um2, Vov near 0.3 V} 40 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 320 0 0 0 {name=Mvib L=15 W=13 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 340 30 0 0 {name=l5 lab=mvi_2}
C {devices/lab_pin.sym} 300 0 0 0 {name=l6 lab=g0}
C {devices/lab_pin.sym} 340 -30 0 0 {name=l7 lab=mvi_1}
C {devices/lab_pin.sym} 340 0 0 0 {name=l8 lab=VDDA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 640 0 0 0 {name=Mvic L=15 W=13 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 660 30 0 0 {name=l9 lab=mvi_3}
C {devices/lab_pin.sym} 620 0 0 0 {name=l10 lab=g0}
C {devices/lab_pin.sym} 660 -30 0 0 {name=l11 lab=mvi_2}
C {devices/lab_pin.sym} 660 0 0 0 {name=l12 lab=VDDA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 960 0 0 0 {name=Mvid L=15 W=13 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 980 30 0 0 {name=l13 lab=dvi}
C {devices/lab_pin.sym} 940 0 0 0 {name=l14 lab=g0}
C {devices/lab_pin.sym} 980 -30 0 0 {name=l15 lab=mvi_3}
C {devices/lab_pin.sym} 980 0 0 0 {name=l16 lab=VDDA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1280 0 0 0 {name=Mi0a L=15 W=13 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1300 30 0 0 {name=l17 lab=mi0_1}
C {devices/lab_pin.sym} 1260 0 0 0 {name=l18 lab=g0}
C {devices/lab_pin.sym} 1300 -30 0 0 {name=l19 lab=VDDA}
C {devices/lab_pin.sym} 1300 0 0 0 {name=l20 lab=VDDA}
T {W/L 13/60 as 4 units: pair to Mvi} 1320 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 0 0 0 {name=Mi0b L=15 W=13 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1620 30 0 0 {name=l21 lab=mi0_2}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l22 lab=g0}
C {devices/lab_pin.sym} 1620 -30 0 0 {name=l23 lab=mi0_1}
C {devices/lab_pin.sym} 1620 0 0 0 {name=l24 lab=VDDA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 260 0 0 {name=Mi0c L=15 W=13 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 290 0 0 {name=l25 lab=mi0_3}
C {devices/lab_pin.sym} -20 260 0 0 {name=l26 lab=g0}
C {devices/lab_pin.sym} 20 230 0 0 {name=l27 lab=mi0_2}
C {devices/lab_pin.sym} 20 260 0 0 {name=l28 lab=VDDA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 320 260 0 0 {name=Mi0d L=15 W=13 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 340 290 0 0 {name=l29 lab=i0}
C {devices/lab_pin.sym} 300 260 0 0 {name=l30 lab=g0}
C {devices/lab_pin.sym} 340 230 0 0 {name=l31 lab=mi0_3}
C {devices/lab_pin.sym} 340 260 0 0 {name=l32 lab=VDDA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 640 260 0 0 {name=Mcas L=2.2 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 660 290 0 0 {name=l33 lab=rvi}
C {devices/lab_pin.sym} 620 260 0 0 {name=l34 lab=gc}
C {devices/lab_pin.sym} 660 230 0 0 {name=l35 lab=dvi}
C {devices/lab_pin.sym} 660 260 0 0 {name=l36 lab=dvi}
T {W/L 10/2.2: cascode, own well, holds dvi near i0} 680 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 260 0 0 {name=Mfen L=0.6 W=0.7 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 290 0 0 {name=l37 lab=fd}
C {devices/lab_pin.sym} 940 260 0 0 {name=l38 lab=pd}
C {devices/lab_pin.sym} 980 230 0 0 {name=l39 lab=VDDA}
C {devices/lab_pin.sym} 980 260 0 0 {name=l40 lab=VDDA}
T {W/L 0.7/0.6: opens the follower in power-down, i0 may sit at V(A)} 1000 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1280 260 0 0 {name=Mfol L=2.2 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1300 230 0 0 {name=l41 lab=fd}
C {devices/lab_pin.sym} 1260 260 0 0 {name=l42 lab=i0}
C {devices/lab_pin.sym} 1300 290 0 0 {name=l43 lab=gc}
C {devices/lab_pin.sym} 1300 260 0 0 {name=l44 lab=VSS}
T {W/L 10/2.2: follower, Vgs close to Vsg of Mcas} 1320 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 260 0 0 {name=Mfs L=16 W=2.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 230 0 0 {name=l45 lab=gc}
C {devices/lab_pin.sym} 1580 260 0 0 {name=l46 lab=nbias}
C {devices/lab_pin.sym} 1620 290 0 0 {name=l47 lab=VSS}
C {devices/lab_pin.sym} 1620 260 0 0 {name=l48 lab=VSS}
T {W/L 2.2/16: 0.28 uA sink} 1640 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 520 0 0 {name=Mgc L=0.6 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 490 0 0 {name=l49 lab=gc}
C {devices/lab_pin.sym} -20 520 0 0 {name=l50 lab=pd}
C {devices/lab_pin.sym} 20 550 0 0 {name=l51 lab=VSS}
C {devices/lab_pin.sym} 20 520 0 0 {name=l52 lab=VSS}
T {W/L 0.5/0.6: power-down clamp} 40 560 0 0 0.2 0.2 {}
