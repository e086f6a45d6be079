v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ref_startup.sch  start-up pull on the I0 mirror gate} -400 -560 0 0 0.5 0.5 {}
L 4 -400 -510 1200 -510 {}
C {devices/iopin.sym} -380 -460 0 0 {name=p1 lab=VDDA}
C {devices/iopin.sym} -380 -430 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -380 -400 0 0 {name=p3 lab=pd}
C {devices/ipin.sym} -380 -370 0 0 {name=p4 lab=db}
C {devices/iopin.sym} -380 -340 0 0 {name=p5 lab=g0}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=Mdet1 L=10 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=det}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=db}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=VSS}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=VSS}
T {W/L 8/10 twice: 1 uA once running} 40 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 0 0 0 {name=Mdet2 L=10 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 340 -30 0 0 {name=l5 lab=det}
C {devices/lab_pin.sym} 300 0 0 0 {name=l6 lab=db}
C {devices/lab_pin.sym} 340 30 0 0 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 340 0 0 0 {name=l8 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 640 0 0 0 {name=Mpua L=19 W=0.45 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 660 30 0 0 {name=l9 lab=mpu_1}
C {devices/lab_pin.sym} 620 0 0 0 {name=l10 lab=pd}
C {devices/lab_pin.sym} 660 -30 0 0 {name=l11 lab=VDDA}
C {devices/lab_pin.sym} 660 0 0 0 {name=l12 lab=VDDA}
T {W/L 0.45/76 as 4 units: weak pull-up, 20 to 300 nA over corners} 680 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 0 0 0 {name=Mpub L=19 W=0.45 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 30 0 0 {name=l13 lab=mpu_2}
C {devices/lab_pin.sym} 940 0 0 0 {name=l14 lab=pd}
C {devices/lab_pin.sym} 980 -30 0 0 {name=l15 lab=mpu_1}
C {devices/lab_pin.sym} 980 0 0 0 {name=l16 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 1280 0 0 0 {name=Mpuc L=19 W=0.45 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1300 30 0 0 {name=l17 lab=mpu_3}
C {devices/lab_pin.sym} 1260 0 0 0 {name=l18 lab=pd}
C {devices/lab_pin.sym} 1300 -30 0 0 {name=l19 lab=mpu_2}
C {devices/lab_pin.sym} 1300 0 0 0 {name=l20 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 1600 0 0 0 {name=Mpud L=19 W=0.45 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 30 0 0 {name=l21 lab=det}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l22 lab=pd}
C {devices/lab_pin.sym} 1620 -30 0 0 {name=l23 lab=mpu_3}
C {devices/lab_pin.sym} 1620 0 0 0 {name=l24 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 0 260 0 0 {name=Mclr L=0.6 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 230 0 0 {name=l25 lab=det}
C {devices/lab_pin.sym} -20 260 0 0 {name=l26 lab=pd}
C {devices/lab_pin.sym} 20 290 0 0 {name=l27 lab=VSS}
C {devices/lab_pin.sym} 20 260 0 0 {name=l28 lab=VSS}
T {W/L 0.5/0.6: holds det low in power-down} 40 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 260 0 0 {name=Mkick L=1 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 340 230 0 0 {name=l29 lab=g0}
C {devices/lab_pin.sym} 300 260 0 0 {name=l30 lab=det}
C {devices/lab_pin.sym} 340 290 0 0 {name=l31 lab=ks}
C {devices/lab_pin.sym} 340 260 0 0 {name=l32 lab=VSS}
T {W/L 0.5/1: pulls g0 against Mrep until det falls} 360 300 0 0 0.2 0.2 {}
C {devices/capa.sym} 640 260 0 0 {name=Cw1 value=2f}
C {devices/lab_pin.sym} 640 230 0 0 {name=l33 lab=det}
C {devices/lab_pin.sym} 640 290 0 0 {name=l34 lab=VSS}
C {devices/capa.sym} 960 260 0 0 {name=Cw2 value=1f}
C {devices/lab_pin.sym} 960 230 0 0 {name=l35 lab=mpu_1}
C {devices/lab_pin.sym} 960 290 0 0 {name=l36 lab=VSS}
C {devices/capa.sym} 1280 260 0 0 {name=Cw3 value=1f}
C {devices/lab_pin.sym} 1280 230 0 0 {name=l37 lab=mpu_2}
C {devices/lab_pin.sym} 1280 290 0 0 {name=l38 lab=VSS}
C {devices/capa.sym} 1600 260 0 0 {name=Cw4 value=1f}
C {devices/lab_pin.sym} 1600 230 0 0 {name=l39 lab=mpu_3}
C {devices/lab_pin.sym} 1600 290 0 0 {name=l40 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 0 1560 0 0 {name=Rk1 W=1.41 L=110 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 1530 0 0 {name=l41 lab=ks}
C {devices/lab_pin.sym} 0 1590 0 0 {name=l42 lab=ks_1}
C {devices/lab_pin.sym} -20 1560 0 0 {name=l43 lab=VSS}
T {kick current limit, 2 units} 40 1600 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 320 1560 0 0 {name=Rk2 W=1.41 L=110 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 320 1530 0 0 {name=l44 lab=ks_1}
C {devices/lab_pin.sym} 320 1590 0 0 {name=l45 lab=VSS}
C {devices/lab_pin.sym} 300 1560 0 0 {name=l46 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 640 1560 0 0 {name=Minvp L=0.5 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 660 1530 0 0 {name=l47 lab=VDDA}
C {devices/lab_pin.sym} 620 1560 0 0 {name=l48 lab=det}
C {devices/lab_pin.sym} 660 1590 0 0 {name=l49 lab=det_b}
C {devices/lab_pin.sym} 660 1560 0 0 {name=l50 lab=VDDA}
T {W/L 0.5/0.5: det inverter} 680 1600 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 1560 0 0 {name=Minvn L=0.5 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 1530 0 0 {name=l51 lab=det_b}
C {devices/lab_pin.sym} 940 1560 0 0 {name=l52 lab=det}
C {devices/lab_pin.sym} 980 1590 0 0 {name=l53 lab=VSS}
C {devices/lab_pin.sym} 980 1560 0 0 {name=l54 lab=VSS}
T {W/L 0.5/0.5: det inverter} 1000 1600 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1280 1560 0 0 {name=Msw L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1300 1530 0 0 {name=l55 lab=VDDA}
C {devices/lab_pin.sym} 1260 1560 0 0 {name=l56 lab=det_b}
C {devices/lab_pin.sym} 1300 1590 0 0 {name=l57 lab=rep}
C {devices/lab_pin.sym} 1300 1560 0 0 {name=l58 lab=VDDA}
T {W/L 2/0.5: connects Mrep during the kick} 1320 1600 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 1560 0 0 {name=Mrep L=4 W=9 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1620 1530 0 0 {name=l59 lab=rep}
C {devices/lab_pin.sym} 1580 1560 0 0 {name=l60 lab=g0}
C {devices/lab_pin.sym} 1620 1590 0 0 {name=l61 lab=g0}
C {devices/lab_pin.sym} 1620 1560 0 0 {name=l62 lab=VDDA}
T {W/L 9/4: I0 replica, stops g0 at about I0 = 0.096 x Ikick} 1640 1600 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 1820 0 0 {name=Cw5 value=1f}
C {devices/lab_pin.sym} 0 1790 0 0 {name=l63 lab=det_b}
C {devices/lab_pin.sym} 0 1850 0 0 {name=l64 lab=VSS}
C {devices/capa.sym} 320 1820 0 0 {name=Cw6 value=1f}
C {devices/lab_pin.sym} 320 1790 0 0 {name=l65 lab=rep}
C {devices/lab_pin.sym} 320 1850 0 0 {name=l66 lab=VSS}
