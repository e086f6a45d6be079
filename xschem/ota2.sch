v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ota2.sch   degenerated transconductor holding D3 at V(A)} -600 -900 0 0 0.5 0.5 {}
L 4 -600 -850 1400 -850 {}
C {devices/iopin.sym} -560 -780 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -560 -750 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -560 -720 0 0 {name=p3 lab=pd}
C {devices/ipin.sym} -560 -690 0 0 {name=p4 lab=inp}
C {devices/ipin.sym} -560 -660 0 0 {name=p5 lab=inn}
C {devices/opin.sym} -560 -630 0 0 {name=p6 lab=out}
C {devices/ipin.sym} -560 -600 0 0 {name=p7 lab=nb}
T {Power-down} -100 -730 0 0 0.35 0.35 {}
L 4 -100 -705 1400 -705 {}
T {1.5/0.6 switch holds D3 at VSS} -100 -650 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -540 0 0 {name=MPD L=0.6 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -570 0 0 {name=l1 sel=true lab=inp}
C {devices/lab_pin.sym} -20 -540 0 0 {name=l2 sel=true lab=pd}
C {devices/lab_pin.sym} 20 -510 0 0 {name=l3 sel=true lab=vss}
C {devices/lab_pin.sym} 20 -540 0 0 {name=l4 sel=true lab=vss}
T {Degenerated pair} -100 -430 0 0 0.35 0.35 {}
L 4 -100 -405 1400 -405 {}
T {Two tails W/L 2.8/6, 0.56 uA, center the balance over the I1/ib ratio of the corners; Rdeg, four 0.69/110 units, lowers Gm to about 3 uS} -100 -350 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -240 0 0 {name=MT1 L=6 W=2.8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -270 0 0 {name=l5 sel=true lab=s1}
C {devices/lab_pin.sym} -20 -240 0 0 {name=l6 sel=true lab=nb}
C {devices/lab_pin.sym} 20 -210 0 0 {name=l7 sel=true lab=vss}
C {devices/lab_pin.sym} 20 -240 0 0 {name=l8 sel=true lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 160 -240 0 0 {name=MT2 L=6 W=2.8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 180 -270 0 0 {name=l9 sel=true lab=s2}
C {devices/lab_pin.sym} 140 -240 0 0 {name=l10 sel=true lab=nb}
C {devices/lab_pin.sym} 180 -210 0 0 {name=l11 sel=true lab=vss}
C {devices/lab_pin.sym} 180 -240 0 0 {name=l12 sel=true lab=vss}
T {Pair W/L 20/2.5 in weak inversion: low Vgs leaves the tails in saturation at ss_cold} -100 -110 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MP1 L=2.5 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l13 sel=true lab=out}
C {devices/lab_pin.sym} -20 0 0 0 {name=l14 sel=true lab=inp}
C {devices/lab_pin.sym} 20 30 0 0 {name=l15 sel=true lab=s1}
C {devices/lab_pin.sym} 20 0 0 0 {name=l16 sel=true lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 160 0 0 0 {name=MP2 L=2.5 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 180 -30 0 0 {name=l17 sel=true lab=vdd}
C {devices/lab_pin.sym} 140 0 0 0 {name=l18 sel=true lab=inn}
C {devices/lab_pin.sym} 180 30 0 0 {name=l19 sel=true lab=s2}
C {devices/lab_pin.sym} 180 0 0 0 {name=l20 sel=true lab=vss}
C {sky130_fd_pr/res_high_po.sym} 320 0 0 0 {name=RD1 W=0.69 L=110 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l21 sel=true lab=s1}
C {devices/lab_pin.sym} 320 30 0 0 {name=l22 sel=true lab=rd_1}
C {devices/lab_pin.sym} 300 0 0 0 {name=l23 sel=true lab=vss}
C {sky130_fd_pr/res_high_po.sym} 440 0 0 0 {name=RD2 W=0.69 L=110 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 440 -30 0 0 {name=l24 sel=true lab=rd_1}
C {devices/lab_pin.sym} 440 30 0 0 {name=l25 sel=true lab=rd_2}
C {devices/lab_pin.sym} 420 0 0 0 {name=l26 sel=true lab=vss}
C {sky130_fd_pr/res_high_po.sym} 560 0 0 0 {name=RD3 W=0.69 L=110 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 560 -30 0 0 {name=l27 sel=true lab=rd_2}
C {devices/lab_pin.sym} 560 30 0 0 {name=l28 sel=true lab=rd_3}
C {devices/lab_pin.sym} 540 0 0 0 {name=l29 sel=true lab=vss}
C {sky130_fd_pr/res_high_po.sym} 680 0 0 0 {name=RD4 W=0.69 L=110 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 680 -30 0 0 {name=l30 sel=true lab=rd_3}
C {devices/lab_pin.sym} 680 30 0 0 {name=l31 sel=true lab=s2}
C {devices/lab_pin.sym} 660 0 0 0 {name=l32 sel=true lab=vss}
T {Dominant pole at D3} -100 110 0 0 0.35 0.35 {}
L 4 -100 135 1400 135 {}
T {Four nfet_01v8 15/11.25 capacitors in inversion to VSS: with CSUP, loop crossover near 35 kHz at tt, 75 degrees} -100 165 0 0 0.25 0.25 {}
T {CSUP 45 x 45 um MIM to VDDA, about 42 % of D3: returns the charge that M3 loses while OA1's output lags a falling supply} -100 195 0 0 0.25 0.25 {}
T {MIM, as a MOS capacitor to VDDA would be in depletion at ss_cold, with VDDA - D3 near 0.52 V} -100 220 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=MCD1 L=11.25 W=15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 270 0 0 {name=l33 sel=true lab=vss}
C {devices/lab_pin.sym} -20 300 0 0 {name=l34 sel=true lab=inp}
C {devices/lab_pin.sym} 20 330 0 0 {name=l35 sel=true lab=vss}
C {devices/lab_pin.sym} 20 300 0 0 {name=l36 sel=true lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 160 300 0 0 {name=MCD2 L=11.25 W=15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 180 270 0 0 {name=l37 sel=true lab=vss}
C {devices/lab_pin.sym} 140 300 0 0 {name=l38 sel=true lab=inp}
C {devices/lab_pin.sym} 180 330 0 0 {name=l39 sel=true lab=vss}
C {devices/lab_pin.sym} 180 300 0 0 {name=l40 sel=true lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 320 300 0 0 {name=MCD3 L=11.25 W=15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 340 270 0 0 {name=l41 sel=true lab=vss}
C {devices/lab_pin.sym} 300 300 0 0 {name=l42 sel=true lab=inp}
C {devices/lab_pin.sym} 340 330 0 0 {name=l43 sel=true lab=vss}
C {devices/lab_pin.sym} 340 300 0 0 {name=l44 sel=true lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 480 300 0 0 {name=MCD4 L=11.25 W=15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 500 270 0 0 {name=l45 sel=true lab=vss}
C {devices/lab_pin.sym} 460 300 0 0 {name=l46 sel=true lab=inp}
C {devices/lab_pin.sym} 500 330 0 0 {name=l47 sel=true lab=vss}
C {devices/lab_pin.sym} 500 300 0 0 {name=l48 sel=true lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 960 300 0 0 {name=CSUP model=cap_mim_m3_1 W=45 L=45 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 960 270 0 0 {name=l57 sel=true lab=inp}
C {devices/lab_pin.sym} 960 330 0 0 {name=l58 sel=true lab=vdd}
