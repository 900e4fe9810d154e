v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -360 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -320 0 0 {name=p3 lab=pg}
C {ipin.sym} -400 -280 0 0 {name=p4 lab=cal_en}
C {opin.sym} -400 -240 0 0 {name=p5 lab=cal_soft}
T {cal_soft is a capacitor charged and discharged by copies of the loop current, so a switch on it turns over several microseconds} -400 -560 0 0 0.3 0.3 {}
T {Bias} 0 -300 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -200 0 0 {name=M1 L=8 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -230 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -20 -200 0 0 {name=l2 lab=pg}
C {lab_pin.sym} 20 -170 0 1 {name=l3 lab=nb}
C {lab_pin.sym} 20 -200 0 1 {name=l4 lab=vdd}
T {0.42/8 on pg, a few tens of nA that follow the loop current} 60 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M2 L=8 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l5 lab=nb}
C {lab_pin.sym} -20 0 0 0 {name=l6 lab=nb}
C {lab_pin.sym} 20 30 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l8 lab=vss}
T {diode for the pull-down copies} 60 -10 0 0 0.2 0.2 {}
T {Ramp} 600 -300 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -200 0 0 {name=M3 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -230 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 580 -200 0 0 {name=l10 lab=cal_b}
C {lab_pin.sym} 620 -170 0 1 {name=l11 lab=rise_up}
C {lab_pin.sym} 620 -200 0 1 {name=l12 lab=vdd}
T {switch} 660 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -60 0 0 {name=M4 L=8 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -90 0 1 {name=l13 lab=rise_up}
C {lab_pin.sym} 580 -60 0 0 {name=l14 lab=pg}
C {lab_pin.sym} 620 -30 0 1 {name=l15 lab=cal_soft}
C {lab_pin.sym} 620 -60 0 1 {name=l16 lab=vdd}
T {charging current, matches M1} 660 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 80 0 0 {name=M5 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 50 0 1 {name=l17 lab=cal_soft}
C {lab_pin.sym} 580 80 0 0 {name=l18 lab=cal_b}
C {lab_pin.sym} 620 110 0 1 {name=l19 lab=rise_down}
C {lab_pin.sym} 620 80 0 1 {name=l20 lab=vss}
T {switch} 660 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 220 0 0 {name=M6 L=16 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 190 0 1 {name=l21 lab=rise_down}
C {lab_pin.sym} 580 220 0 0 {name=l22 lab=nb}
C {lab_pin.sym} 620 250 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 620 220 0 1 {name=l24 lab=vss}
T {discharging current, half of M2's, so the switches open about twice as slowly as they close. Nothing waits for them to open} 660 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 360 0 0 {name=M7 L=10 W=9 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 330 0 1 {name=l25 lab=vss}
C {lab_pin.sym} 580 360 0 0 {name=l26 lab=cal_soft}
C {lab_pin.sym} 620 390 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 620 360 0 1 {name=l28 lab=vss}
T {90 um2 of gate, about 0.8 pF. The switches on cal_soft pass from off to on between about 0.6 and 1.1 V, which the ramp crosses in about 7 us at tt, and it reaches 1.5 V within 30 us, before a pass reads cmp} 660 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -200 0 0 {name=M8 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 -230 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} 1380 -200 0 0 {name=l30 lab=cal_en}
C {lab_pin.sym} 1420 -170 0 1 {name=l31 lab=cal_b}
C {lab_pin.sym} 1420 -200 0 1 {name=l32 lab=vdd}
T {minimum inverter} 1460 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 0 0 0 {name=M9 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 -30 0 1 {name=l33 lab=cal_b}
C {lab_pin.sym} 1380 0 0 0 {name=l34 lab=cal_en}
C {lab_pin.sym} 1420 30 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 1420 0 0 1 {name=l36 lab=vss}
T {minimum inverter} 1460 -10 0 0 0.2 0.2 {}
