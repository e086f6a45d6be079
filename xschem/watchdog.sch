v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {watchdog.sch  Current-starved watchdog timer} -400 -1000 0 0 0.5 0.5 {}
L 4 -400 -960 1700 -960 {}
C {devices/iopin.sym} -380 -480 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -380 -450 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -380 -420 0 0 {name=p3 lab=in}
C {devices/opin.sym} -380 -390 0 0 {name=p4 lab=out}
C {devices/iopin.sym} -380 -360 0 0 {name=p5 lab=ibias}
T {Bias and timing capacitor} -100 -480 0 0 0.30 0.30 {}
C {sky130_fd_pr/nfet_01v8.sym} -60 -400 0 0 {name=MDIODE L=3 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -40 -430 0 0 {name=l1 lab=ibias}
C {devices/lab_pin.sym} -80 -400 0 0 {name=l2 lab=ibias}
C {devices/lab_pin.sym} -40 -370 0 0 {name=l3 lab=vss}
C {devices/lab_pin.sym} -40 -400 0 0 {name=l4 lab=vss}
T {1/3 diode for the sourced bias} 0 -440 0 0 0.20 0.20 {}
C {sky130_fd_pr/nfet_01v8.sym} 240 -400 0 0 {name=MSINK L=3 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 260 -430 0 0 {name=l5 lab=mid}
C {devices/lab_pin.sym} 220 -400 0 0 {name=l6 lab=ibias}
C {devices/lab_pin.sym} 260 -370 0 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} 260 -400 0 0 {name=l8 lab=vss}
T {discharge current, 1:1} 300 -440 0 0 0.20 0.20 {}
C {sky130_fd_pr/nfet_01v8.sym} 540 -400 0 0 {name=MSTART L=0.15 W=0.9 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 560 -430 0 0 {name=l9 lab=ramp}
C {devices/lab_pin.sym} 520 -400 0 0 {name=l10 lab=in}
C {devices/lab_pin.sym} 560 -370 0 0 {name=l11 lab=mid}
C {devices/lab_pin.sym} 560 -400 0 0 {name=l12 lab=vss}
T {starts the discharge} 600 -440 0 0 0.20 0.20 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 -400 0 0 {name=MRESET L=0.35 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 -430 0 0 {name=l13 lab=vdd}
C {devices/lab_pin.sym} 820 -400 0 0 {name=l14 lab=in}
C {devices/lab_pin.sym} 860 -370 0 0 {name=l15 lab=ramp}
C {devices/lab_pin.sym} 860 -400 0 0 {name=l16 lab=vdd}
T {fast reset toward vdd while in is low} 900 -440 0 0 0.20 0.20 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1140 -400 0 0 {name=CT model=cap_mim_m3_1 W=10.25 L=10.25 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1140 -430 0 0 {name=l17 lab=ramp}
C {devices/lab_pin.sym} 1140 -370 0 0 {name=l18 lab=vss}
T {MIM 10.25x10.25: 1 us at 0.25 uA} 1180 -440 0 0 0.20 0.20 {}
T {Output inverters} -100 -200 0 0 0.30 0.30 {}
C {sky130_fd_pr/pfet_01v8.sym} -60 -100 0 0 {name=MPSLOW L=1.5 W=0.7 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -40 -130 0 0 {name=l19 lab=vdd}
C {devices/lab_pin.sym} -80 -100 0 0 {name=l20 lab=ramp}
C {devices/lab_pin.sym} -40 -70 0 0 {name=l21 lab=n1}
C {devices/lab_pin.sym} -40 -100 0 0 {name=l22 lab=vdd}
T {0.7/1.5 and 0.47/1.5: limits crowbar on the slow edge} 0 -140 0 0 0.20 0.20 {}
C {sky130_fd_pr/nfet_01v8.sym} -60 0 0 0 {name=MNSLOW L=1.5 W=0.47 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -40 -30 0 0 {name=l23 lab=n1}
C {devices/lab_pin.sym} -80 0 0 0 {name=l24 lab=ramp}
C {devices/lab_pin.sym} -40 30 0 0 {name=l25 lab=vss}
C {devices/lab_pin.sym} -40 0 0 0 {name=l26 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 240 -100 0 0 {name=MPN2 L=0.35 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 260 -130 0 0 {name=l27 lab=vdd}
C {devices/lab_pin.sym} 220 -100 0 0 {name=l28 lab=n1}
C {devices/lab_pin.sym} 260 -70 0 0 {name=l29 lab=n2}
C {devices/lab_pin.sym} 260 -100 0 0 {name=l30 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 240 0 0 0 {name=MNN2 L=0.15 W=0.9 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 260 -30 0 0 {name=l31 lab=n2}
C {devices/lab_pin.sym} 220 0 0 0 {name=l32 lab=n1}
C {devices/lab_pin.sym} 260 30 0 0 {name=l33 lab=vss}
C {devices/lab_pin.sym} 260 0 0 0 {name=l34 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 540 -100 0 0 {name=MPOUT L=0.35 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 560 -130 0 0 {name=l35 lab=vdd}
C {devices/lab_pin.sym} 520 -100 0 0 {name=l36 lab=n2}
C {devices/lab_pin.sym} 560 -70 0 0 {name=l37 lab=out}
C {devices/lab_pin.sym} 560 -100 0 0 {name=l38 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 540 0 0 0 {name=MNOUT L=0.15 W=0.9 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 560 -30 0 0 {name=l39 lab=out}
C {devices/lab_pin.sym} 520 0 0 0 {name=l40 lab=n2}
C {devices/lab_pin.sym} 560 30 0 0 {name=l41 lab=vss}
C {devices/lab_pin.sym} 560 0 0 0 {name=l42 lab=vss}
T {out rises one ramp after in rises and falls at once} 840 -100 0 0 0.25 0.25 {}
T {Wire loads} -100 160 0 0 0.30 0.30 {}
C {devices/capa.sym} -60 260 0 0 {name=Cw1 value=1f}
C {devices/lab_pin.sym} -60 230 0 0 {name=l43 lab=mid}
C {devices/lab_pin.sym} -60 290 0 0 {name=l44 lab=vss}
C {devices/capa.sym} 60 260 0 0 {name=Cw2 value=2f}
C {devices/lab_pin.sym} 60 230 0 0 {name=l45 lab=ramp}
C {devices/lab_pin.sym} 60 290 0 0 {name=l46 lab=vss}
C {devices/capa.sym} 180 260 0 0 {name=Cw3 value=1f}
C {devices/lab_pin.sym} 180 230 0 0 {name=l47 lab=n1}
C {devices/lab_pin.sym} 180 290 0 0 {name=l48 lab=vss}
C {devices/capa.sym} 300 260 0 0 {name=Cw4 value=1f}
C {devices/lab_pin.sym} 300 230 0 0 {name=l49 lab=n2}
C {devices/lab_pin.sym} 300 290 0 0 {name=l50 lab=vss}
