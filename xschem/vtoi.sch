v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {vtoi.sch  V-to-I OTA forcing VR across Rvi} -400 -560 0 0 0.5 0.5 {}
L 4 -400 -510 1200 -510 {}
C {devices/iopin.sym} -380 -460 0 0 {name=p1 lab=VDDA}
C {devices/iopin.sym} -380 -430 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -380 -400 0 0 {name=p3 lab=pd_b}
C {devices/ipin.sym} -380 -370 0 0 {name=p4 lab=vr}
C {devices/ipin.sym} -380 -340 0 0 {name=p5 lab=rvi}
C {devices/opin.sym} -380 -310 0 0 {name=p6 lab=g0}
C {devices/opin.sym} -380 -280 0 0 {name=p7 lab=db}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=Mtail L=15 W=3.25 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 30 0 0 {name=l1 lab=tail}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=g0}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l3 lab=VDDA}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=VDDA}
T {W/L 3.25/15: copy of I0, 1 uA tail} 40 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 320 0 0 0 {name=Min1 L=15 W=15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 340 30 0 0 {name=l5 lab=da}
C {devices/lab_pin.sym} 300 0 0 0 {name=l6 lab=rvi}
C {devices/lab_pin.sym} 340 -30 0 0 {name=l7 lab=tail}
C {devices/lab_pin.sym} 340 0 0 0 {name=l8 lab=VDDA}
T {W/L 15/15 in 3 units: 675 um2 for offset, well at VDDA lifts the tail} 360 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 640 0 0 0 {name=Min2 L=15 W=15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 660 30 0 0 {name=l9 lab=db}
C {devices/lab_pin.sym} 620 0 0 0 {name=l10 lab=vr}
C {devices/lab_pin.sym} 660 -30 0 0 {name=l11 lab=tail}
C {devices/lab_pin.sym} 660 0 0 0 {name=l12 lab=VDDA}
T {W/L 15/15: pair to Min1} 680 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 0 0 0 {name=Mla L=10 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 -30 0 0 {name=l13 lab=da}
C {devices/lab_pin.sym} 940 0 0 0 {name=l14 lab=da}
C {devices/lab_pin.sym} 980 30 0 0 {name=l15 lab=sla}
C {devices/lab_pin.sym} 980 0 0 0 {name=l16 lab=VSS}
T {W/L 16/10, 51 kOhm below: low Vgs keeps Min1 saturated at ff, 125 C} 1000 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1280 0 0 0 {name=Mlb L=10 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1300 -30 0 0 {name=l17 lab=db}
C {devices/lab_pin.sym} 1260 0 0 0 {name=l18 lab=db}
C {devices/lab_pin.sym} 1300 30 0 0 {name=l19 lab=slb}
C {devices/lab_pin.sym} 1300 0 0 0 {name=l20 lab=VSS}
T {W/L 16/10: pair to Mla} 1320 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 0 0 0 {name=Mna L=10 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -30 0 0 {name=l21 lab=g0}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l22 lab=da}
C {devices/lab_pin.sym} 1620 30 0 0 {name=l23 lab=sna}
C {devices/lab_pin.sym} 1620 0 0 0 {name=l24 lab=VSS}
T {W/L 16/10: output sink, pair to Mla} 1640 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 260 0 0 {name=Mnb L=10 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 230 0 0 {name=l25 lab=pm}
C {devices/lab_pin.sym} -20 260 0 0 {name=l26 lab=db}
C {devices/lab_pin.sym} 20 290 0 0 {name=l27 lab=snb}
C {devices/lab_pin.sym} 20 260 0 0 {name=l28 lab=VSS}
T {W/L 16/10: turns db to the PMOS side} 40 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 320 260 0 0 {name=Mpm L=16 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 340 290 0 0 {name=l29 lab=pm}
C {devices/lab_pin.sym} 300 260 0 0 {name=l30 lab=pm}
C {devices/lab_pin.sym} 340 230 0 0 {name=l31 lab=VDDA}
C {devices/lab_pin.sym} 340 260 0 0 {name=l32 lab=VDDA}
T {W/L 4/16: regular pfet, low leakage} 360 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 640 260 0 0 {name=Mpo L=16 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 660 290 0 0 {name=l33 lab=g0}
C {devices/lab_pin.sym} 620 260 0 0 {name=l34 lab=pm}
C {devices/lab_pin.sym} 660 230 0 0 {name=l35 lab=VDDA}
C {devices/lab_pin.sym} 660 260 0 0 {name=l36 lab=VDDA}
T {W/L 4/16: output source} 680 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 260 0 0 {name=Moff L=0.6 W=0.7 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 290 0 0 {name=l37 lab=g0}
C {devices/lab_pin.sym} 940 260 0 0 {name=l38 lab=pd_b}
C {devices/lab_pin.sym} 980 230 0 0 {name=l39 lab=VDDA}
C {devices/lab_pin.sym} 980 260 0 0 {name=l40 lab=VDDA}
T {W/L 0.7/0.6: holds g0 at VDDA in power-down} 1000 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1280 260 0 0 {name=Rvi1 W=1.41 L=110 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1280 230 0 0 {name=l41 lab=v1}
C {devices/lab_pin.sym} 1280 290 0 0 {name=l42 lab=VSS}
C {devices/lab_pin.sym} 1260 260 0 0 {name=l43 lab=VSS}
T {Rvi: 8 units, matches R0} 1320 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1600 260 0 0 {name=Rvi2 W=1.41 L=110 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1600 230 0 0 {name=l44 lab=v2}
C {devices/lab_pin.sym} 1600 290 0 0 {name=l45 lab=v1}
C {devices/lab_pin.sym} 1580 260 0 0 {name=l46 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 0 520 0 0 {name=Rvi3 W=1.41 L=110 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 490 0 0 {name=l47 lab=v3}
C {devices/lab_pin.sym} 0 550 0 0 {name=l48 lab=v2}
C {devices/lab_pin.sym} -20 520 0 0 {name=l49 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 320 520 0 0 {name=Rvi4 W=1.41 L=110 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 320 490 0 0 {name=l50 lab=v4}
C {devices/lab_pin.sym} 320 550 0 0 {name=l51 lab=v3}
C {devices/lab_pin.sym} 300 520 0 0 {name=l52 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 640 520 0 0 {name=Rvi5 W=1.41 L=110 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 640 490 0 0 {name=l53 lab=v5}
C {devices/lab_pin.sym} 640 550 0 0 {name=l54 lab=v4}
C {devices/lab_pin.sym} 620 520 0 0 {name=l55 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 960 520 0 0 {name=Rvi6 W=1.41 L=110 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 960 490 0 0 {name=l56 lab=v6}
C {devices/lab_pin.sym} 960 550 0 0 {name=l57 lab=v5}
C {devices/lab_pin.sym} 940 520 0 0 {name=l58 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1280 520 0 0 {name=Rvi7 W=1.41 L=110 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1280 490 0 0 {name=l59 lab=v7}
C {devices/lab_pin.sym} 1280 550 0 0 {name=l60 lab=v6}
C {devices/lab_pin.sym} 1260 520 0 0 {name=l61 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1600 520 0 0 {name=Rvi8 W=1.41 L=110 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1600 490 0 0 {name=l62 lab=rvi}
C {devices/lab_pin.sym} 1600 550 0 0 {name=l63 lab=v7}
C {devices/lab_pin.sym} 1580 520 0 0 {name=l64 lab=VSS}
C {devices/capa.sym} 0 780 0 0 {name=Cw1 value=2f}
C {devices/lab_pin.sym} 0 750 0 0 {name=l65 lab=tail}
C {devices/lab_pin.sym} 0 810 0 0 {name=l66 lab=VSS}
C {devices/capa.sym} 320 780 0 0 {name=Cw2 value=2f}
C {devices/lab_pin.sym} 320 750 0 0 {name=l67 lab=da}
C {devices/lab_pin.sym} 320 810 0 0 {name=l68 lab=VSS}
C {devices/capa.sym} 640 780 0 0 {name=Cw3 value=2f}
C {devices/lab_pin.sym} 640 750 0 0 {name=l69 lab=db}
C {devices/lab_pin.sym} 640 810 0 0 {name=l70 lab=VSS}
C {devices/capa.sym} 960 780 0 0 {name=Cw4 value=2f}
C {devices/lab_pin.sym} 960 750 0 0 {name=l71 lab=pm}
C {devices/lab_pin.sym} 960 810 0 0 {name=l72 lab=VSS}
C {devices/capa.sym} 1280 780 0 0 {name=Cw5 value=5f}
C {devices/lab_pin.sym} 1280 750 0 0 {name=l73 lab=g0}
C {devices/lab_pin.sym} 1280 810 0 0 {name=l74 lab=VSS}
C {devices/capa.sym} 1600 780 0 0 {name=Cw6 value=3f}
C {devices/lab_pin.sym} 1600 750 0 0 {name=l75 lab=rvi}
C {devices/lab_pin.sym} 1600 810 0 0 {name=l76 lab=VSS}
C {devices/capa.sym} 0 1040 0 0 {name=Cw7 value=1f}
C {devices/lab_pin.sym} 0 1010 0 0 {name=l77 lab=v1}
C {devices/lab_pin.sym} 0 1070 0 0 {name=l78 lab=VSS}
C {devices/capa.sym} 320 1040 0 0 {name=Cw8 value=1f}
C {devices/lab_pin.sym} 320 1010 0 0 {name=l79 lab=v2}
C {devices/lab_pin.sym} 320 1070 0 0 {name=l80 lab=VSS}
C {devices/capa.sym} 640 1040 0 0 {name=Cw9 value=1f}
C {devices/lab_pin.sym} 640 1010 0 0 {name=l81 lab=v3}
C {devices/lab_pin.sym} 640 1070 0 0 {name=l82 lab=VSS}
C {devices/capa.sym} 960 1040 0 0 {name=Cw10 value=1f}
C {devices/lab_pin.sym} 960 1010 0 0 {name=l83 lab=v4}
C {devices/lab_pin.sym} 960 1070 0 0 {name=l84 lab=VSS}
C {devices/capa.sym} 1280 1040 0 0 {name=Cw11 value=1f}
C {devices/lab_pin.sym} 1280 1010 0 0 {name=l85 lab=v5}
C {devices/lab_pin.sym} 1280 1070 0 0 {name=l86 lab=VSS}
C {devices/capa.sym} 1600 1040 0 0 {name=Cw12 value=1f}
C {devices/lab_pin.sym} 1600 1010 0 0 {name=l87 lab=v6}
C {devices/lab_pin.sym} 1600 1070 0 0 {name=l88 lab=VSS}
C {devices/capa.sym} 0 1300 0 0 {name=Cw13 value=1f}
C {devices/lab_pin.sym} 0 1270 0 0 {name=l89 lab=v7}
C {devices/lab_pin.sym} 0 1330 0 0 {name=l90 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1560 0 0 {name=Min1b L=15 W=15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 1530 0 0 {name=l91 lab=tail}
C {devices/lab_pin.sym} -20 1560 0 0 {name=l92 lab=rvi}
C {devices/lab_pin.sym} 20 1590 0 0 {name=l93 lab=da}
C {devices/lab_pin.sym} 20 1560 0 0 {name=l94 lab=VDDA}
T {unit 2 of Min1} 40 1600 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 320 1560 0 0 {name=Min2b L=15 W=15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 340 1530 0 0 {name=l95 lab=tail}
C {devices/lab_pin.sym} 300 1560 0 0 {name=l96 lab=vr}
C {devices/lab_pin.sym} 340 1590 0 0 {name=l97 lab=db}
C {devices/lab_pin.sym} 340 1560 0 0 {name=l98 lab=VDDA}
T {unit 2 of Min2} 360 1600 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 640 1560 0 0 {name=Min1c L=15 W=15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 660 1530 0 0 {name=l99 lab=tail}
C {devices/lab_pin.sym} 620 1560 0 0 {name=l100 lab=rvi}
C {devices/lab_pin.sym} 660 1590 0 0 {name=l101 lab=da}
C {devices/lab_pin.sym} 660 1560 0 0 {name=l102 lab=VDDA}
T {unit 3 of Min1} 680 1600 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 960 1560 0 0 {name=Min2c L=15 W=15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 980 1530 0 0 {name=l103 lab=tail}
C {devices/lab_pin.sym} 940 1560 0 0 {name=l104 lab=vr}
C {devices/lab_pin.sym} 980 1590 0 0 {name=l105 lab=db}
C {devices/lab_pin.sym} 980 1560 0 0 {name=l106 lab=VDDA}
T {unit 3 of Min2} 1000 1600 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1280 1560 0 0 {name=Mcg L=19 W=40 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1300 1530 0 0 {name=l107 lab=VDDA}
C {devices/lab_pin.sym} 1260 1560 0 0 {name=l108 lab=g0}
C {devices/lab_pin.sym} 1300 1590 0 0 {name=l109 lab=VDDA}
C {devices/lab_pin.sym} 1300 1560 0 0 {name=l110 lab=VDDA}
T {W/L 40/19: g0 capacitance for 50 degrees at ss_cold, L off the 20 um bin edge} 1320 1600 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1600 1560 0 0 {name=Rsla1 W=1.41 L=110 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1600 1530 0 0 {name=l111 lab=sla}
C {devices/lab_pin.sym} 1600 1590 0 0 {name=l112 lab=sla_1}
C {devices/lab_pin.sym} 1580 1560 0 0 {name=l113 lab=VSS}
T {degeneration of Mla, 2 units} 1640 1600 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 1820 0 0 {name=Rsla2 W=1.41 L=110 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 1790 0 0 {name=l114 lab=sla_1}
C {devices/lab_pin.sym} 0 1850 0 0 {name=l115 lab=VSS}
C {devices/lab_pin.sym} -20 1820 0 0 {name=l116 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 320 1820 0 0 {name=Rslb1 W=1.41 L=110 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 320 1790 0 0 {name=l117 lab=slb}
C {devices/lab_pin.sym} 320 1850 0 0 {name=l118 lab=slb_1}
C {devices/lab_pin.sym} 300 1820 0 0 {name=l119 lab=VSS}
T {degeneration of Mlb, 2 units} 360 1860 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 640 1820 0 0 {name=Rslb2 W=1.41 L=110 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 640 1790 0 0 {name=l120 lab=slb_1}
C {devices/lab_pin.sym} 640 1850 0 0 {name=l121 lab=VSS}
C {devices/lab_pin.sym} 620 1820 0 0 {name=l122 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 960 1820 0 0 {name=Rsna1 W=1.41 L=110 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 960 1790 0 0 {name=l123 lab=sna}
C {devices/lab_pin.sym} 960 1850 0 0 {name=l124 lab=sna_1}
C {devices/lab_pin.sym} 940 1820 0 0 {name=l125 lab=VSS}
T {degeneration of Mna, 2 units} 1000 1860 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1280 1820 0 0 {name=Rsna2 W=1.41 L=110 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1280 1790 0 0 {name=l126 lab=sna_1}
C {devices/lab_pin.sym} 1280 1850 0 0 {name=l127 lab=VSS}
C {devices/lab_pin.sym} 1260 1820 0 0 {name=l128 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1600 1820 0 0 {name=Rsnb1 W=1.41 L=110 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1600 1790 0 0 {name=l129 lab=snb}
C {devices/lab_pin.sym} 1600 1850 0 0 {name=l130 lab=snb_1}
C {devices/lab_pin.sym} 1580 1820 0 0 {name=l131 lab=VSS}
T {degeneration of Mnb, 2 units} 1640 1860 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 2080 0 0 {name=Rsnb2 W=1.41 L=110 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 2050 0 0 {name=l132 lab=snb_1}
C {devices/lab_pin.sym} 0 2110 0 0 {name=l133 lab=VSS}
C {devices/lab_pin.sym} -20 2080 0 0 {name=l134 lab=VSS}
C {devices/capa.sym} 320 2080 0 0 {name=Cw14 value=1f}
C {devices/lab_pin.sym} 320 2050 0 0 {name=l135 lab=sla}
C {devices/lab_pin.sym} 320 2110 0 0 {name=l136 lab=VSS}
C {devices/capa.sym} 640 2080 0 0 {name=Cw15 value=1f}
C {devices/lab_pin.sym} 640 2050 0 0 {name=l137 lab=slb}
C {devices/lab_pin.sym} 640 2110 0 0 {name=l138 lab=VSS}
C {devices/capa.sym} 960 2080 0 0 {name=Cw16 value=1f}
C {devices/lab_pin.sym} 960 2050 0 0 {name=l139 lab=sna}
C {devices/lab_pin.sym} 960 2110 0 0 {name=l140 lab=VSS}
C {devices/capa.sym} 1280 2080 0 0 {name=Cw17 value=1f}
C {devices/lab_pin.sym} 1280 2050 0 0 {name=l141 lab=snb}
C {devices/lab_pin.sym} 1280 2110 0 0 {name=l142 lab=VSS}
