v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -200 0 0 {name=p1 lab=vdd}
C {iopin.sym} -300 -160 0 0 {name=p2 lab=vss}
C {iopin.sym} -300 -120 0 0 {name=p3 lab=pg}
C {iopin.sym} -300 -80 0 0 {name=p4 lab=pg1}
C {iopin.sym} -300 -40 0 0 {name=p5 lab=pc}
C {iopin.sym} -300 0 0 0 {name=p6 lab=ng}
C {iopin.sym} -300 40 0 0 {name=p7 lab=nc}
C {iopin.sym} -300 80 0 0 {name=p8 lab=ncd}
C {iopin.sym} -300 120 0 0 {name=p9 lab=rs}
T {Branch A} -20 -120 0 0 0.3 0.3 {}
T {Branch B} 580 -120 0 0 0.3 0.3 {}
T {Bias branch} 1180 -120 0 0 0.3 0.3 {}
T {pg1 (the gate of P1) and pg, nc and ncd are joined one level up, which leaves room for a loop-gain probe} -300 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1 L=3 W=240 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=pg1}
C {lab_pin.sym} 20 0 0 1 {name=l2 lab=vdd}
C {lab_pin.sym} 20 -30 0 1 {name=l3 lab=vdd}
T {P1: 240/3 like every copy, W/L 80 holds V_SG near 1.10 V at ss_cold} 80 -20 0 0 0.2 0.2 {}
N 20 30 20 110 {lab=a1}
C {sky130_fd_pr/pfet_01v8.sym} 0 140 0 0 {name=M2 L=1 W=60 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 140 0 0 {name=l4 lab=pc}
C {lab_pin.sym} 20 140 0 1 {name=l5 lab=vdd}
T {P1c: 60/1 cascode in weak inversion, small V_DSAT} 80 120 0 0 0.2 0.2 {}
N 20 170 20 250 {lab=ng}
C {lab_pin.sym} 20 210 0 1 {name=l6 lab=ng}
C {sky130_fd_pr/nfet_01v8.sym} 0 280 0 0 {name=M3 L=1 W=20 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 280 0 0 {name=l7 lab=nc}
C {lab_pin.sym} 20 280 0 1 {name=l8 lab=vss}
T {N1c: 20/1, wide so V_DSAT stays near 0.1 V} 80 260 0 0 0.2 0.2 {}
N 20 310 20 390 {lab=n1d}
C {sky130_fd_pr/nfet_01v8.sym} 0 420 0 0 {name=M4 L=4 W=3 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 420 0 0 {name=l9 lab=ng}
C {lab_pin.sym} 20 420 0 1 {name=l10 lab=vss}
C {lab_pin.sym} 20 450 0 1 {name=l11 lab=vss}
T {N1: two 1.5/4 units, sized by a code sweep for 10 uA near mid code} 80 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=M5 L=3 W=240 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 0 0 0 {name=l12 lab=pg}
C {lab_pin.sym} 620 0 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} 620 -30 0 1 {name=l14 lab=vdd}
T {P2: 240/3, matches P1 and the output copies} 680 -20 0 0 0.2 0.2 {}
N 620 30 620 110 {lab=b1}
C {sky130_fd_pr/pfet_01v8.sym} 600 140 0 0 {name=M6 L=1 W=60 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 140 0 0 {name=l15 lab=pc}
C {lab_pin.sym} 620 140 0 1 {name=l16 lab=vdd}
T {P2c: 60/1 as P1c} 680 120 0 0 0.2 0.2 {}
N 620 170 620 250 {lab=pg}
C {lab_pin.sym} 620 210 0 1 {name=l17 lab=pg}
C {sky130_fd_pr/nfet_01v8.sym} 600 280 0 0 {name=M7 L=1 W=20 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 280 0 0 {name=l18 lab=nc}
C {lab_pin.sym} 620 280 0 1 {name=l19 lab=vss}
T {N2c: 20/1 as N1c, low V_DSAT under pg} 680 260 0 0 0.2 0.2 {}
N 620 310 620 390 {lab=n2d}
C {sky130_fd_pr/nfet_01v8.sym} 600 420 0 0 {name=M8 L=4 W=12 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 420 0 0 {name=l20 lab=ng}
C {lab_pin.sym} 620 420 0 1 {name=l21 lab=vss}
C {lab_pin.sym} 620 450 0 1 {name=l22 lab=rs}
T {N2: eight 1.5/4 units, K = 4, common centroid with N1} 680 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=M9 L=3 W=120 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 0 0 0 {name=l23 lab=pg}
C {lab_pin.sym} 1220 0 0 1 {name=l24 lab=vdd}
C {lab_pin.sym} 1220 -30 0 1 {name=l25 lab=vdd}
T {P3: half a copy, feeds the nc diode} 1280 -20 0 0 0.2 0.2 {}
N 1220 30 1220 110 {lab=a3}
C {sky130_fd_pr/pfet_01v8.sym} 1200 140 0 0 {name=M10 L=1 W=30 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 140 0 0 {name=l26 lab=pc}
C {lab_pin.sym} 1220 140 0 1 {name=l27 lab=vdd}
T {P3c: half of P2c} 1280 120 0 0 0.2 0.2 {}
N 1220 170 1220 390 {lab=ncd}
C {lab_pin.sym} 1220 280 0 1 {name=l28 lab=ncd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 420 0 0 {name=M11 L=4 W=0.7 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 420 0 0 {name=l29 lab=nc}
C {lab_pin.sym} 1220 420 0 1 {name=l30 lab=vss}
C {lab_pin.sym} 1220 450 0 1 {name=l31 lab=vss}
T {Nb: 0.7/4 diode in strong inversion, sets nc so N2 stays saturated at the top of the trim range} 1280 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 140 0 0 {name=M13 L=2 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 140 0 0 {name=l32 lab=pc}
C {lab_pin.sym} 1820 140 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 1820 110 0 1 {name=l34 lab=vdd}
T {Pb: 6/2 diode, keeps pc high enough for N3 and about 80 mV of margin on P1, P2 and the copies at 1.62 V} 1880 120 0 0 0.2 0.2 {}
N 1820 170 1820 250 {lab=pc}
C {lab_pin.sym} 1820 210 0 1 {name=l35 lab=pc}
C {sky130_fd_pr/nfet_01v8.sym} 1800 280 0 0 {name=M12 L=4 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 280 0 0 {name=l36 lab=ng}
C {lab_pin.sym} 1820 280 0 1 {name=l37 lab=vss}
C {lab_pin.sym} 1820 310 0 1 {name=l38 lab=vss}
T {N3: one N1 unit pulls I/2 through Pb} 1880 260 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 70 0 1 {name=l39 lab=a1}
C {lab_pin.sym} 20 350 0 1 {name=l40 lab=n1d}
C {lab_pin.sym} 620 70 0 1 {name=l41 lab=b1}
C {lab_pin.sym} 620 350 0 1 {name=l42 lab=n2d}
C {lab_pin.sym} 1220 70 0 1 {name=l43 lab=a3}
