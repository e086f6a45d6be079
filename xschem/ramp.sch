v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ramp.sch  Ramp capacitors, steering, precharge and mux} -400 -1000 0 0 0.5 0.5 {}
L 4 -400 -960 1700 -960 {}
C {devices/iopin.sym} -380 -480 0 0 {name=p1 lab=VDDA}
C {devices/iopin.sym} -380 -450 0 0 {name=p2 lab=VDDD}
C {devices/iopin.sym} -380 -420 0 0 {name=p3 lab=VSS}
C {devices/ipin.sym} -380 -390 0 0 {name=p4 lab=vr1b}
C {devices/iopin.sym} -380 -360 0 0 {name=p5 lab=md}
C {devices/ipin.sym} -380 -330 0 0 {name=p6 lab=sel}
C {devices/ipin.sym} -380 -300 0 0 {name=p7 lab=pre_a}
C {devices/ipin.sym} -380 -270 0 0 {name=p8 lab=pre_b}
C {devices/opin.sym} -380 -240 0 0 {name=p9 lab=vc}
T {Switch drivers on VDDD} -100 -880 0 0 0.30 0.30 {}
C {sky130_fd_pr/pfet_01v8.sym} -60 -800 0 0 {name=MPSB L=0.35 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -40 -830 0 0 {name=l1 lab=VDDD}
C {devices/lab_pin.sym} -80 -800 0 0 {name=l2 lab=sel}
C {devices/lab_pin.sym} -40 -770 0 0 {name=l3 lab=sel_b}
C {devices/lab_pin.sym} -40 -800 0 0 {name=l4 lab=VDDD}
T {inverters 1.5/0.35 and 0.9/0.15: pfet L for leakage at 125 C} 0 -840 0 0 0.20 0.20 {}
C {sky130_fd_pr/nfet_01v8.sym} -60 -700 0 0 {name=MNSB L=0.15 W=0.9 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -40 -730 0 0 {name=l5 lab=sel_b}
C {devices/lab_pin.sym} -80 -700 0 0 {name=l6 lab=sel}
C {devices/lab_pin.sym} -40 -670 0 0 {name=l7 lab=VSS}
C {devices/lab_pin.sym} -40 -700 0 0 {name=l8 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 240 -800 0 0 {name=MTGN L=0.15 W=0.9 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 260 -830 0 0 {name=l9 lab=ga_d}
C {devices/lab_pin.sym} 220 -800 0 0 {name=l10 lab=VDDD}
C {devices/lab_pin.sym} 260 -770 0 0 {name=l11 lab=sel_b}
C {devices/lab_pin.sym} 260 -800 0 0 {name=l12 lab=VSS}
T {always-on gate: matches the inverter delay, so the steering gap stays short} 300 -840 0 0 0.20 0.20 {}
C {sky130_fd_pr/pfet_01v8.sym} 540 -800 0 0 {name=MTGP L=0.35 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 560 -830 0 0 {name=l13 lab=sel_b}
C {devices/lab_pin.sym} 520 -800 0 0 {name=l14 lab=VSS}
C {devices/lab_pin.sym} 560 -770 0 0 {name=l15 lab=ga_d}
C {devices/lab_pin.sym} 560 -800 0 0 {name=l16 lab=VDDD}
C {sky130_fd_pr/pfet_01v8.sym} 840 -800 0 0 {name=MPGB L=0.35 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 -830 0 0 {name=l17 lab=VDDD}
C {devices/lab_pin.sym} 820 -800 0 0 {name=l18 lab=sel_b}
C {devices/lab_pin.sym} 860 -770 0 0 {name=l19 lab=gb_d}
C {devices/lab_pin.sym} 860 -800 0 0 {name=l20 lab=VDDD}
C {sky130_fd_pr/nfet_01v8.sym} 840 -700 0 0 {name=MNGB L=0.15 W=0.9 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 -730 0 0 {name=l21 lab=gb_d}
C {devices/lab_pin.sym} 820 -700 0 0 {name=l22 lab=sel_b}
C {devices/lab_pin.sym} 860 -670 0 0 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 860 -700 0 0 {name=l24 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} -60 -400 0 0 {name=MPPA L=0.35 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -40 -430 0 0 {name=l25 lab=VDDD}
C {devices/lab_pin.sym} -80 -400 0 0 {name=l26 lab=pre_a}
C {devices/lab_pin.sym} -40 -370 0 0 {name=l27 lab=pa_g}
C {devices/lab_pin.sym} -40 -400 0 0 {name=l28 lab=VDDD}
C {sky130_fd_pr/nfet_01v8.sym} -60 -300 0 0 {name=MNPA L=0.15 W=0.9 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -40 -330 0 0 {name=l29 lab=pa_g}
C {devices/lab_pin.sym} -80 -300 0 0 {name=l30 lab=pre_a}
C {devices/lab_pin.sym} -40 -270 0 0 {name=l31 lab=VSS}
C {devices/lab_pin.sym} -40 -300 0 0 {name=l32 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 240 -400 0 0 {name=MPPB L=0.35 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 260 -430 0 0 {name=l33 lab=VDDD}
C {devices/lab_pin.sym} 220 -400 0 0 {name=l34 lab=pre_b}
C {devices/lab_pin.sym} 260 -370 0 0 {name=l35 lab=pb_g}
C {devices/lab_pin.sym} 260 -400 0 0 {name=l36 lab=VDDD}
C {sky130_fd_pr/nfet_01v8.sym} 240 -300 0 0 {name=MNPB L=0.15 W=0.9 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 260 -330 0 0 {name=l37 lab=pb_g}
C {devices/lab_pin.sym} 220 -300 0 0 {name=l38 lab=pre_b}
C {devices/lab_pin.sym} 260 -270 0 0 {name=l39 lab=VSS}
C {devices/lab_pin.sym} 260 -300 0 0 {name=l40 lab=VSS}
T {Steering from md} -100 -160 0 0 0.30 0.30 {}
C {sky130_fd_pr/nfet_01v8.sym} -60 -60 0 0 {name=MSA L=0.3 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -40 -90 0 0 {name=l41 lab=ca}
C {devices/lab_pin.sym} -80 -60 0 0 {name=l42 lab=ga_d}
C {devices/lab_pin.sym} -40 -30 0 0 {name=l43 lab=md}
C {devices/lab_pin.sym} -40 -60 0 0 {name=l44 lab=VSS}
T {W/L 4/0.3: low Ron at 0.5 V, 1.2 um2 of channel charge} 0 -100 0 0 0.20 0.20 {}
C {sky130_fd_pr/nfet_01v8.sym} 240 -60 0 0 {name=MSB L=0.3 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 260 -90 0 0 {name=l45 lab=cb}
C {devices/lab_pin.sym} 220 -60 0 0 {name=l46 lab=gb_d}
C {devices/lab_pin.sym} 260 -30 0 0 {name=l47 lab=md}
C {devices/lab_pin.sym} 260 -60 0 0 {name=l48 lab=VSS}
T {Precharge from vr1b} 540 -160 0 0 0.30 0.30 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 580 -60 0 0 {name=MPCA L=0.4 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 600 -90 0 0 {name=l49 lab=vr1b}
C {devices/lab_pin.sym} 560 -60 0 0 {name=l50 lab=pa_g}
C {devices/lab_pin.sym} 600 -30 0 0 {name=l51 lab=ca}
C {devices/lab_pin.sym} 600 -60 0 0 {name=l52 lab=VDDA}
T {lvt W/L 6/0.4, well on VDDA: 4.3 kOhm at ss cold, stays reverse biased when vr1b dips} 640 -100 0 0 0.20 0.20 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 880 -60 0 0 {name=MPCB L=0.4 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 900 -90 0 0 {name=l53 lab=vr1b}
C {devices/lab_pin.sym} 860 -60 0 0 {name=l54 lab=pb_g}
C {devices/lab_pin.sym} 900 -30 0 0 {name=l55 lab=cb}
C {devices/lab_pin.sym} 900 -60 0 0 {name=l56 lab=VDDA}
T {Comparator input mux} -100 100 0 0 0.30 0.30 {}
C {sky130_fd_pr/nfet_01v8.sym} -60 200 0 0 {name=MXAN L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -40 170 0 0 {name=l57 lab=vc}
C {devices/lab_pin.sym} -80 200 0 0 {name=l58 lab=ga_d}
C {devices/lab_pin.sym} -40 230 0 0 {name=l59 lab=ca}
C {devices/lab_pin.sym} -40 200 0 0 {name=l60 lab=VSS}
T {nfet 1/0.15: passes the 0.5 V end} 0 160 0 0 0.20 0.20 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 240 200 0 0 {name=MXAP L=0.35 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 260 170 0 0 {name=l61 lab=ca}
C {devices/lab_pin.sym} 220 200 0 0 {name=l62 lab=gb_d}
C {devices/lab_pin.sym} 260 230 0 0 {name=l63 lab=vc}
C {devices/lab_pin.sym} 260 200 0 0 {name=l64 lab=VDDA}
T {lvt 1/0.35, well on VDDA: passes the 0.95 V end} 300 160 0 0 0.20 0.20 {}
C {sky130_fd_pr/nfet_01v8.sym} 540 200 0 0 {name=MXBN L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 560 170 0 0 {name=l65 lab=vc}
C {devices/lab_pin.sym} 520 200 0 0 {name=l66 lab=gb_d}
C {devices/lab_pin.sym} 560 230 0 0 {name=l67 lab=cb}
C {devices/lab_pin.sym} 560 200 0 0 {name=l68 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 840 200 0 0 {name=MXBP L=0.35 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 860 170 0 0 {name=l69 lab=cb}
C {devices/lab_pin.sym} 820 200 0 0 {name=l70 lab=ga_d}
C {devices/lab_pin.sym} 860 230 0 0 {name=l71 lab=vc}
C {devices/lab_pin.sym} 860 200 0 0 {name=l72 lab=VDDA}
T {C_A and C_B, ten 26.93 um units each (14.7 pF)} -100 360 0 0 0.30 0.30 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -60 460 0 0 {name=CA1 model=cap_mim_m3_1 W=26.93 L=26.93 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -60 430 0 0 {name=l73 lab=ca}
C {devices/lab_pin.sym} -60 490 0 0 {name=l74 lab=VSS}
T {1.47 pF unit} -20 420 0 0 0.20 0.20 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -60 620 0 0 {name=CB1 model=cap_mim_m3_1 W=26.93 L=26.93 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -60 590 0 0 {name=l75 lab=cb}
C {devices/lab_pin.sym} -60 650 0 0 {name=l76 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 60 460 0 0 {name=CA2 model=cap_mim_m3_1 W=26.93 L=26.93 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 60 430 0 0 {name=l77 lab=ca}
C {devices/lab_pin.sym} 60 490 0 0 {name=l78 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 60 620 0 0 {name=CB2 model=cap_mim_m3_1 W=26.93 L=26.93 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 60 590 0 0 {name=l79 lab=cb}
C {devices/lab_pin.sym} 60 650 0 0 {name=l80 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 180 460 0 0 {name=CA3 model=cap_mim_m3_1 W=26.93 L=26.93 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 180 430 0 0 {name=l81 lab=ca}
C {devices/lab_pin.sym} 180 490 0 0 {name=l82 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 180 620 0 0 {name=CB3 model=cap_mim_m3_1 W=26.93 L=26.93 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 180 590 0 0 {name=l83 lab=cb}
C {devices/lab_pin.sym} 180 650 0 0 {name=l84 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 460 0 0 {name=CA4 model=cap_mim_m3_1 W=26.93 L=26.93 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 430 0 0 {name=l85 lab=ca}
C {devices/lab_pin.sym} 300 490 0 0 {name=l86 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 620 0 0 {name=CB4 model=cap_mim_m3_1 W=26.93 L=26.93 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 590 0 0 {name=l87 lab=cb}
C {devices/lab_pin.sym} 300 650 0 0 {name=l88 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 420 460 0 0 {name=CA5 model=cap_mim_m3_1 W=26.93 L=26.93 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 420 430 0 0 {name=l89 lab=ca}
C {devices/lab_pin.sym} 420 490 0 0 {name=l90 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 420 620 0 0 {name=CB5 model=cap_mim_m3_1 W=26.93 L=26.93 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 420 590 0 0 {name=l91 lab=cb}
C {devices/lab_pin.sym} 420 650 0 0 {name=l92 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 540 460 0 0 {name=CA6 model=cap_mim_m3_1 W=26.93 L=26.93 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 540 430 0 0 {name=l93 lab=ca}
C {devices/lab_pin.sym} 540 490 0 0 {name=l94 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 540 620 0 0 {name=CB6 model=cap_mim_m3_1 W=26.93 L=26.93 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 540 590 0 0 {name=l95 lab=cb}
C {devices/lab_pin.sym} 540 650 0 0 {name=l96 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 660 460 0 0 {name=CA7 model=cap_mim_m3_1 W=26.93 L=26.93 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 660 430 0 0 {name=l97 lab=ca}
C {devices/lab_pin.sym} 660 490 0 0 {name=l98 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 660 620 0 0 {name=CB7 model=cap_mim_m3_1 W=26.93 L=26.93 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 660 590 0 0 {name=l99 lab=cb}
C {devices/lab_pin.sym} 660 650 0 0 {name=l100 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 780 460 0 0 {name=CA8 model=cap_mim_m3_1 W=26.93 L=26.93 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 780 430 0 0 {name=l101 lab=ca}
C {devices/lab_pin.sym} 780 490 0 0 {name=l102 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 780 620 0 0 {name=CB8 model=cap_mim_m3_1 W=26.93 L=26.93 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 780 590 0 0 {name=l103 lab=cb}
C {devices/lab_pin.sym} 780 650 0 0 {name=l104 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 460 0 0 {name=CA9 model=cap_mim_m3_1 W=26.93 L=26.93 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 430 0 0 {name=l105 lab=ca}
C {devices/lab_pin.sym} 900 490 0 0 {name=l106 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 620 0 0 {name=CB9 model=cap_mim_m3_1 W=26.93 L=26.93 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 590 0 0 {name=l107 lab=cb}
C {devices/lab_pin.sym} 900 650 0 0 {name=l108 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1020 460 0 0 {name=CA10 model=cap_mim_m3_1 W=26.93 L=26.93 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1020 430 0 0 {name=l109 lab=ca}
C {devices/lab_pin.sym} 1020 490 0 0 {name=l110 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1020 620 0 0 {name=CB10 model=cap_mim_m3_1 W=26.93 L=26.93 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1020 590 0 0 {name=l111 lab=cb}
C {devices/lab_pin.sym} 1020 650 0 0 {name=l112 lab=VSS}
T {Wire loads} -100 740 0 0 0.30 0.30 {}
C {devices/capa.sym} -60 840 0 0 {name=Cw1 value=5f}
C {devices/lab_pin.sym} -60 810 0 0 {name=l113 lab=ca}
C {devices/lab_pin.sym} -60 870 0 0 {name=l114 lab=VSS}
C {devices/capa.sym} 60 840 0 0 {name=Cw2 value=5f}
C {devices/lab_pin.sym} 60 810 0 0 {name=l115 lab=cb}
C {devices/lab_pin.sym} 60 870 0 0 {name=l116 lab=VSS}
C {devices/capa.sym} 180 840 0 0 {name=Cw3 value=2f}
C {devices/lab_pin.sym} 180 810 0 0 {name=l117 lab=sel_b}
C {devices/lab_pin.sym} 180 870 0 0 {name=l118 lab=VSS}
C {devices/capa.sym} 300 840 0 0 {name=Cw4 value=3f}
C {devices/lab_pin.sym} 300 810 0 0 {name=l119 lab=ga_d}
C {devices/lab_pin.sym} 300 870 0 0 {name=l120 lab=VSS}
C {devices/capa.sym} 420 840 0 0 {name=Cw5 value=3f}
C {devices/lab_pin.sym} 420 810 0 0 {name=l121 lab=gb_d}
C {devices/lab_pin.sym} 420 870 0 0 {name=l122 lab=VSS}
C {devices/capa.sym} 540 840 0 0 {name=Cw6 value=1f}
C {devices/lab_pin.sym} 540 810 0 0 {name=l123 lab=pa_g}
C {devices/lab_pin.sym} 540 870 0 0 {name=l124 lab=VSS}
C {devices/capa.sym} 660 840 0 0 {name=Cw7 value=1f}
C {devices/lab_pin.sym} 660 810 0 0 {name=l125 lab=pb_g}
C {devices/lab_pin.sym} 660 870 0 0 {name=l126 lab=VSS}
