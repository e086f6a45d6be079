v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {buffer.sch  Vr1 buffer with PMOS common-source output} -400 -560 0 0 0.5 0.5 {}
L 4 -400 -510 1200 -510 {}
C {devices/iopin.sym} -380 -460 0 0 {name=p1 lab=VDDA}
C {devices/iopin.sym} -380 -430 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -380 -400 0 0 {name=p3 lab=pd}
C {devices/ipin.sym} -380 -370 0 0 {name=p4 lab=pd_b}
C {devices/ipin.sym} -380 -340 0 0 {name=p5 lab=nbias}
C {devices/ipin.sym} -380 -310 0 0 {name=p6 lab=vr1}
C {devices/ipin.sym} -380 -280 0 0 {name=p7 lab=fb}
C {devices/opin.sym} -380 -250 0 0 {name=p8 lab=vr1b}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=Mt1 L=9 W=2.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=tail}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=nbias}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=VSS}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=VSS}
T {W/L 2.2/9 per unit, 3 units: 1.5 uA tail} 40 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 0 0 0 {name=Mt2 L=9 W=2.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 340 -30 0 0 {name=l5 lab=tail}
C {devices/lab_pin.sym} 300 0 0 0 {name=l6 lab=nbias}
C {devices/lab_pin.sym} 340 30 0 0 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 340 0 0 0 {name=l8 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 640 0 0 0 {name=Mt3 L=9 W=2.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 660 -30 0 0 {name=l9 lab=tail}
C {devices/lab_pin.sym} 620 0 0 0 {name=l10 lab=nbias}
C {devices/lab_pin.sym} 660 30 0 0 {name=l11 lab=VSS}
C {devices/lab_pin.sym} 660 0 0 0 {name=l12 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 960 0 0 0 {name=Mip L=7.5 W=8.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 -30 0 0 {name=l13 lab=x}
C {devices/lab_pin.sym} 940 0 0 0 {name=l14 lab=vr1}
C {devices/lab_pin.sym} 980 30 0 0 {name=l15 lab=tail}
C {devices/lab_pin.sym} 980 0 0 0 {name=l16 lab=VSS}
T {W/L 8.5/7.5: 64 um2 pair, input common mode 0.95 V} 1000 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1280 0 0 0 {name=Min L=7.5 W=8.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1300 -30 0 0 {name=l17 lab=pdio}
C {devices/lab_pin.sym} 1260 0 0 0 {name=l18 lab=fb}
C {devices/lab_pin.sym} 1300 30 0 0 {name=l19 lab=tail}
C {devices/lab_pin.sym} 1300 0 0 0 {name=l20 lab=VSS}
T {W/L 8.5/7.5: pair to Mip} 1320 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 0 0 0 {name=Mld L=2.2 W=12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1620 30 0 0 {name=l21 lab=pdio}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l22 lab=pdio}
C {devices/lab_pin.sym} 1620 -30 0 0 {name=l23 lab=VDDA}
C {devices/lab_pin.sym} 1620 0 0 0 {name=l24 lab=VDDA}
T {W/L 12/2.2: lvt load, density 1/5.3 of Mout, so x sits at pdio} 1640 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 260 0 0 {name=Mlo L=2.2 W=12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 290 0 0 {name=l25 lab=x}
C {devices/lab_pin.sym} -20 260 0 0 {name=l26 lab=pdio}
C {devices/lab_pin.sym} 20 230 0 0 {name=l27 lab=VDDA}
C {devices/lab_pin.sym} 20 260 0 0 {name=l28 lab=VDDA}
T {W/L 12/2.2: pair to Mld} 40 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 320 260 0 0 {name=Mhead L=0.6 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 340 290 0 0 {name=l29 lab=hs}
C {devices/lab_pin.sym} 300 260 0 0 {name=l30 lab=pd}
C {devices/lab_pin.sym} 340 230 0 0 {name=l31 lab=VDDA}
C {devices/lab_pin.sym} 340 260 0 0 {name=l32 lab=VDDA}
T {W/L 20/0.6: regular header, stops the lvt output leaking in power-down} 360 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 640 260 0 0 {name=Mout L=1.1 W=32 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 660 290 0 0 {name=l33 lab=vr1b}
C {devices/lab_pin.sym} 620 260 0 0 {name=l34 lab=x}
C {devices/lab_pin.sym} 660 230 0 0 {name=l35 lab=hs}
C {devices/lab_pin.sym} 660 260 0 0 {name=l36 lab=VDDA}
T {W/L 32/1.1: sources the precharge charge, 4 uA at rest} 680 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 260 0 0 {name=Ms1 L=9 W=2.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 230 0 0 {name=l37 lab=vr1b}
C {devices/lab_pin.sym} 940 260 0 0 {name=l38 lab=nbias}
C {devices/lab_pin.sym} 980 290 0 0 {name=l39 lab=VSS}
C {devices/lab_pin.sym} 980 260 0 0 {name=l40 lab=VSS}
T {W/L 2.2/9 per unit, 8 units: 4 uA output sink} 1000 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1280 260 0 0 {name=Ms2 L=9 W=2.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1300 230 0 0 {name=l41 lab=vr1b}
C {devices/lab_pin.sym} 1260 260 0 0 {name=l42 lab=nbias}
C {devices/lab_pin.sym} 1300 290 0 0 {name=l43 lab=VSS}
C {devices/lab_pin.sym} 1300 260 0 0 {name=l44 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1600 260 0 0 {name=Ms3 L=9 W=2.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 230 0 0 {name=l45 lab=vr1b}
C {devices/lab_pin.sym} 1580 260 0 0 {name=l46 lab=nbias}
C {devices/lab_pin.sym} 1620 290 0 0 {name=l47 lab=VSS}
C {devices/lab_pin.sym} 1620 260 0 0 {name=l48 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 520 0 0 {name=Ms4 L=9 W=2.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 490 0 0 {name=l49 lab=vr1b}
C {devices/lab_pin.sym} -20 520 0 0 {name=l50 lab=nbias}
C {devices/lab_pin.sym} 20 550 0 0 {name=l51 lab=VSS}
C {devices/lab_pin.sym} 20 520 0 0 {name=l52 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 320 520 0 0 {name=Ms5 L=9 W=2.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 340 490 0 0 {name=l53 lab=vr1b}
C {devices/lab_pin.sym} 300 520 0 0 {name=l54 lab=nbias}
C {devices/lab_pin.sym} 340 550 0 0 {name=l55 lab=VSS}
C {devices/lab_pin.sym} 340 520 0 0 {name=l56 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 640 520 0 0 {name=Ms6 L=9 W=2.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 660 490 0 0 {name=l57 lab=vr1b}
C {devices/lab_pin.sym} 620 520 0 0 {name=l58 lab=nbias}
C {devices/lab_pin.sym} 660 550 0 0 {name=l59 lab=VSS}
C {devices/lab_pin.sym} 660 520 0 0 {name=l60 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 960 520 0 0 {name=Ms7 L=9 W=2.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 490 0 0 {name=l61 lab=vr1b}
C {devices/lab_pin.sym} 940 520 0 0 {name=l62 lab=nbias}
C {devices/lab_pin.sym} 980 550 0 0 {name=l63 lab=VSS}
C {devices/lab_pin.sym} 980 520 0 0 {name=l64 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1280 520 0 0 {name=Ms8 L=9 W=2.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1300 490 0 0 {name=l65 lab=vr1b}
C {devices/lab_pin.sym} 1260 520 0 0 {name=l66 lab=nbias}
C {devices/lab_pin.sym} 1300 550 0 0 {name=l67 lab=VSS}
C {devices/lab_pin.sym} 1300 520 0 0 {name=l68 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1600 520 0 0 {name=Rz1 W=1.41 L=110 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1600 490 0 0 {name=l69 lab=x}
C {devices/lab_pin.sym} 1600 550 0 0 {name=l70 lab=z1}
C {devices/lab_pin.sym} 1580 520 0 0 {name=l71 lab=VSS}
T {Rz 8 units, 205 kOhm: zero near the loaded output pole} 1640 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 780 0 0 {name=Rz2 W=1.41 L=110 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 750 0 0 {name=l72 lab=z1}
C {devices/lab_pin.sym} 0 810 0 0 {name=l73 lab=z2}
C {devices/lab_pin.sym} -20 780 0 0 {name=l74 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 320 780 0 0 {name=Rz3 W=1.41 L=110 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 320 750 0 0 {name=l75 lab=z2}
C {devices/lab_pin.sym} 320 810 0 0 {name=l76 lab=z3}
C {devices/lab_pin.sym} 300 780 0 0 {name=l77 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 640 780 0 0 {name=Rz4 W=1.41 L=110 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 640 750 0 0 {name=l78 lab=z3}
C {devices/lab_pin.sym} 640 810 0 0 {name=l79 lab=z4}
C {devices/lab_pin.sym} 620 780 0 0 {name=l80 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 960 780 0 0 {name=Rz5 W=1.41 L=110 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 960 750 0 0 {name=l81 lab=z4}
C {devices/lab_pin.sym} 960 810 0 0 {name=l82 lab=z5}
C {devices/lab_pin.sym} 940 780 0 0 {name=l83 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1280 780 0 0 {name=Rz6 W=1.41 L=110 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1280 750 0 0 {name=l84 lab=z5}
C {devices/lab_pin.sym} 1280 810 0 0 {name=l85 lab=z6}
C {devices/lab_pin.sym} 1260 780 0 0 {name=l86 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1600 780 0 0 {name=Rz7 W=1.41 L=110 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1600 750 0 0 {name=l87 lab=z6}
C {devices/lab_pin.sym} 1600 810 0 0 {name=l88 lab=z7}
C {devices/lab_pin.sym} 1580 780 0 0 {name=l89 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 0 1040 0 0 {name=Rz8 W=1.41 L=110 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 1010 0 0 {name=l90 lab=z7}
C {devices/lab_pin.sym} 0 1070 0 0 {name=l91 lab=cz}
C {devices/lab_pin.sym} -20 1040 0 0 {name=l92 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 320 1040 0 0 {name=Cc model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 320 1010 0 0 {name=l93 lab=vr1b}
C {devices/lab_pin.sym} 320 1070 0 0 {name=l94 lab=cz}
T {W/L 25/25: Miller capacitor, about 1.3 pF} 360 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 640 1040 0 0 {name=Cres model=cap_mim_m3_1 W=80 L=80 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 640 1010 0 0 {name=l95 lab=vr1b}
C {devices/lab_pin.sym} 640 1070 0 0 {name=l96 lab=VSS}
T {W/L 80/80: 12.8 pF, 52 degrees with the switches open at ff cold} 680 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 1040 0 0 {name=Mxoff L=0.6 W=0.7 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 1070 0 0 {name=l97 lab=x}
C {devices/lab_pin.sym} 940 1040 0 0 {name=l98 lab=pd_b}
C {devices/lab_pin.sym} 980 1010 0 0 {name=l99 lab=VDDA}
C {devices/lab_pin.sym} 980 1040 0 0 {name=l100 lab=VDDA}
T {W/L 0.7/0.6: power-down pull} 1000 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1280 1040 0 0 {name=Moff L=0.6 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1300 1010 0 0 {name=l101 lab=vr1b}
C {devices/lab_pin.sym} 1260 1040 0 0 {name=l102 lab=pd}
C {devices/lab_pin.sym} 1300 1070 0 0 {name=l103 lab=VSS}
C {devices/lab_pin.sym} 1300 1040 0 0 {name=l104 lab=VSS}
T {W/L 0.5/0.6: power-down clamp} 1320 1080 0 0 0.2 0.2 {}
C {devices/capa.sym} 1600 1040 0 0 {name=Cw1 value=2f}
C {devices/lab_pin.sym} 1600 1010 0 0 {name=l105 lab=tail}
C {devices/lab_pin.sym} 1600 1070 0 0 {name=l106 lab=VSS}
C {devices/capa.sym} 0 1300 0 0 {name=Cw2 value=2f}
C {devices/lab_pin.sym} 0 1270 0 0 {name=l107 lab=x}
C {devices/lab_pin.sym} 0 1330 0 0 {name=l108 lab=VSS}
C {devices/capa.sym} 320 1300 0 0 {name=Cw3 value=2f}
C {devices/lab_pin.sym} 320 1270 0 0 {name=l109 lab=pdio}
C {devices/lab_pin.sym} 320 1330 0 0 {name=l110 lab=VSS}
C {devices/capa.sym} 640 1300 0 0 {name=Cw4 value=2f}
C {devices/lab_pin.sym} 640 1270 0 0 {name=l111 lab=cz}
C {devices/lab_pin.sym} 640 1330 0 0 {name=l112 lab=VSS}
C {devices/capa.sym} 960 1300 0 0 {name=Cw5 value=2f}
C {devices/lab_pin.sym} 960 1270 0 0 {name=l113 lab=hs}
C {devices/lab_pin.sym} 960 1330 0 0 {name=l114 lab=VSS}
C {devices/capa.sym} 1280 1300 0 0 {name=Cw6 value=5f}
C {devices/lab_pin.sym} 1280 1270 0 0 {name=l115 lab=vr1b}
C {devices/lab_pin.sym} 1280 1330 0 0 {name=l116 lab=VSS}
C {devices/capa.sym} 1600 1300 0 0 {name=Cw7 value=1f}
C {devices/lab_pin.sym} 1600 1270 0 0 {name=l117 lab=z1}
C {devices/lab_pin.sym} 1600 1330 0 0 {name=l118 lab=VSS}
C {devices/capa.sym} 0 1560 0 0 {name=Cw8 value=1f}
C {devices/lab_pin.sym} 0 1530 0 0 {name=l119 lab=z2}
C {devices/lab_pin.sym} 0 1590 0 0 {name=l120 lab=VSS}
C {devices/capa.sym} 320 1560 0 0 {name=Cw9 value=1f}
C {devices/lab_pin.sym} 320 1530 0 0 {name=l121 lab=z3}
C {devices/lab_pin.sym} 320 1590 0 0 {name=l122 lab=VSS}
C {devices/capa.sym} 640 1560 0 0 {name=Cw10 value=1f}
C {devices/lab_pin.sym} 640 1530 0 0 {name=l123 lab=z4}
C {devices/lab_pin.sym} 640 1590 0 0 {name=l124 lab=VSS}
C {devices/capa.sym} 960 1560 0 0 {name=Cw11 value=1f}
C {devices/lab_pin.sym} 960 1530 0 0 {name=l125 lab=z5}
C {devices/lab_pin.sym} 960 1590 0 0 {name=l126 lab=VSS}
C {devices/capa.sym} 1280 1560 0 0 {name=Cw12 value=1f}
C {devices/lab_pin.sym} 1280 1530 0 0 {name=l127 lab=z6}
C {devices/lab_pin.sym} 1280 1590 0 0 {name=l128 lab=VSS}
C {devices/capa.sym} 1600 1560 0 0 {name=Cw13 value=1f}
C {devices/lab_pin.sym} 1600 1530 0 0 {name=l129 lab=z7}
C {devices/lab_pin.sym} 1600 1590 0 0 {name=l130 lab=VSS}
