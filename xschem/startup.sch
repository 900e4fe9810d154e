v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -300 -360 0 0 {name=p2 lab=vss}
C {iopin.sym} -300 -320 0 0 {name=p3 lab=pg}
C {iopin.sym} -300 -280 0 0 {name=p4 lab=ng}
C {iopin.sym} -300 -240 0 0 {name=p5 lab=nc}
C {opin.sym} -300 -200 0 0 {name=p6 lab=run}
T {Detector} -20 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M13 L=0.15 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=nglo2}
C {lab_pin.sym} 20 0 0 1 {name=l2 lab=vdd}
C {lab_pin.sym} 20 -30 0 1 {name=l3 lab=vdd}
T {M13: 20/0.15 enable, off until ng is up, so pg pulled low with the cascodes off reads as no current} 60 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 140 0 0 {name=M1 L=1.5 W=120 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 140 0 0 {name=l4 lab=pg}
C {lab_pin.sym} 20 140 0 1 {name=l5 lab=vdd}
N 20 30 20 110 {lab=dsrc}
C {lab_pin.sym} 20 70 0 1 {name=l6 lab=dsrc}
T {M1: 120/1.5 copy of the loop current, W/L 80 as P2} 60 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 280 0 0 {name=M2 L=20 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 280 0 0 {name=l7 lab=vdd}
C {lab_pin.sym} 20 280 0 1 {name=l8 lab=vss}
N 20 170 20 250 {lab=det}
C {lab_pin.sym} 20 210 0 1 {name=l9 lab=det}
T {M2: 0.5/20, one of eight in series: about 0.5 uA, below a quarter of the smallest loop current} 60 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 420 0 0 {name=M3 L=20 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 420 0 0 {name=l10 lab=vdd}
C {lab_pin.sym} 20 420 0 1 {name=l11 lab=vss}
N 20 310 20 390 {lab=k1}
C {lab_pin.sym} 20 350 0 1 {name=l12 lab=k1}
T {M3: 0.5/20 of the sink stack} 60 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 560 0 0 {name=M4 L=20 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 560 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} 20 560 0 1 {name=l14 lab=vss}
N 20 450 20 530 {lab=k2}
C {lab_pin.sym} 20 490 0 1 {name=l15 lab=k2}
T {M4: 0.5/20 of the sink stack} 60 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 700 0 0 {name=M5 L=20 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 700 0 0 {name=l16 lab=vdd}
C {lab_pin.sym} 20 700 0 1 {name=l17 lab=vss}
N 20 590 20 670 {lab=k3}
C {lab_pin.sym} 20 630 0 1 {name=l18 lab=k3}
T {M5: 0.5/20 of the sink stack} 60 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 840 0 0 {name=M6 L=20 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 840 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 20 840 0 1 {name=l20 lab=vss}
N 20 730 20 810 {lab=k4}
C {lab_pin.sym} 20 770 0 1 {name=l21 lab=k4}
T {M6: 0.5/20 of the sink stack} 60 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 980 0 0 {name=M7 L=20 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 980 0 0 {name=l22 lab=vdd}
C {lab_pin.sym} 20 980 0 1 {name=l23 lab=vss}
N 20 870 20 950 {lab=k5}
C {lab_pin.sym} 20 910 0 1 {name=l24 lab=k5}
T {M7: 0.5/20 of the sink stack} 60 960 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1120 0 0 {name=M8 L=20 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 1120 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} 20 1120 0 1 {name=l26 lab=vss}
N 20 1010 20 1090 {lab=k6}
C {lab_pin.sym} 20 1050 0 1 {name=l27 lab=k6}
T {M8: 0.5/20 of the sink stack} 60 1100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1260 0 0 {name=M9 L=20 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 1260 0 0 {name=l28 lab=vdd}
C {lab_pin.sym} 20 1260 0 1 {name=l29 lab=vss}
N 20 1150 20 1230 {lab=k7}
C {lab_pin.sym} 20 1190 0 1 {name=l30 lab=k7}
T {M9: 0.5/20 of the sink stack} 60 1240 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 1290 0 1 {name=l31 lab=vss}
T {ng sense} 580 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=M10 L=20 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 0 0 0 {name=l32 lab=vss}
C {lab_pin.sym} 620 0 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 620 -30 0 1 {name=l34 lab=vdd}
T {M10: 0.5/20 weak pull-up, first of two in series} 660 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 140 0 0 {name=M11 L=20 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 140 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 620 140 0 1 {name=l36 lab=vdd}
N 620 30 620 110 {lab=nglo}
C {lab_pin.sym} 620 70 0 1 {name=l37 lab=nglo}
T {M11: 0.5/20, second of the pair} 660 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 280 0 0 {name=M12 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 280 0 0 {name=l38 lab=ng}
C {lab_pin.sym} 620 280 0 1 {name=l39 lab=vss}
N 620 170 620 250 {lab=nglo2}
C {lab_pin.sym} 620 210 0 1 {name=l40 lab=nglo2}
T {M12: 1/1 reads ng, its threshold below ng at the smallest code} 660 260 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 310 0 1 {name=l41 lab=vss}
T {det inverter} 1180 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=M14 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 0 0 0 {name=l42 lab=det}
C {lab_pin.sym} 1220 0 0 1 {name=l43 lab=vdd}
C {lab_pin.sym} 1220 -30 0 1 {name=l44 lab=vdd}
T {M14: minimum inverter} 1260 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 140 0 0 {name=M15 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 140 0 0 {name=l45 lab=det}
C {lab_pin.sym} 1220 140 0 1 {name=l46 lab=vss}
N 1220 30 1220 110 {lab=detb}
C {lab_pin.sym} 1220 70 0 1 {name=l47 lab=detb}
T {M15: minimum inverter} 1260 120 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 170 0 1 {name=l48 lab=vss}
T {on inverter} 1780 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 0 0 0 {name=M16 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 0 0 0 {name=l49 lab=detb}
C {lab_pin.sym} 1820 0 0 1 {name=l50 lab=vdd}
C {lab_pin.sym} 1820 -30 0 1 {name=l51 lab=vdd}
T {M16: minimum inverter} 1860 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 140 0 0 {name=M17 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 140 0 0 {name=l52 lab=detb}
C {lab_pin.sym} 1820 140 0 1 {name=l53 lab=vss}
N 1820 30 1820 110 {lab=on}
C {lab_pin.sym} 1820 70 0 1 {name=l54 lab=on}
T {M17: minimum inverter} 1860 120 0 0 0.2 0.2 {}
C {lab_pin.sym} 1820 170 0 1 {name=l55 lab=vss}
T {ng injector} 2380 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 0 0 0 {name=M18 L=4 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2380 0 0 0 {name=l56 lab=on}
C {lab_pin.sym} 2420 0 0 1 {name=l57 lab=vdd}
C {lab_pin.sym} 2420 -30 0 1 {name=l58 lab=vdd}
T {M18: 0.42/4 pushes a few uA into ng, never into pg} 2460 -20 0 0 0.2 0.2 {}
C {lab_pin.sym} 2420 30 0 1 {name=l59 lab=ng}
T {nc injector} 2980 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 0 0 0 {name=M19 L=4 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2980 0 0 0 {name=l60 lab=on}
C {lab_pin.sym} 3020 0 0 1 {name=l61 lab=vdd}
C {lab_pin.sym} 3020 -30 0 1 {name=l62 lab=vdd}
T {M19: 0.42/4 into nc} 3060 -20 0 0 0.2 0.2 {}
C {lab_pin.sym} 3020 30 0 1 {name=l63 lab=nc}
T {Divider} 3580 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 3600 0 0 0 {name=M20 L=2 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3580 0 0 0 {name=l64 lab=mid}
C {lab_pin.sym} 3620 0 0 1 {name=l65 lab=vdd}
C {lab_pin.sym} 3620 -30 0 1 {name=l66 lab=vdd}
T {M20: 0.42/2 top half, equal to the bottom} 3660 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3600 140 0 0 {name=M21 L=2 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3580 140 0 0 {name=l67 lab=vss}
C {lab_pin.sym} 3620 140 0 1 {name=l68 lab=mid}
N 3620 30 3620 110 {lab=mid}
C {lab_pin.sym} 3620 70 0 1 {name=l69 lab=mid}
T {M21: 0.42/2 bottom half in an n-well of its own, so mid is vdd/2} 3660 120 0 0 0.2 0.2 {}
C {lab_pin.sym} 3620 170 0 1 {name=l70 lab=vss}
T {Divider check} 4180 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 4200 0 0 0 {name=M22 L=3 W=24 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4180 0 0 0 {name=l71 lab=pg}
C {lab_pin.sym} 4220 0 0 1 {name=l72 lab=vdd}
C {lab_pin.sym} 4220 -30 0 1 {name=l73 lab=vdd}
T {M22: 24/3 reference copy, a tenth of the loop current} 4260 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4200 140 0 0 {name=M23 L=4 W=0.7 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4180 140 0 0 {name=l74 lab=mid}
C {lab_pin.sym} 4220 140 0 1 {name=l75 lab=vss}
N 4220 30 4220 110 {lab=chk}
C {lab_pin.sym} 4220 70 0 1 {name=l76 lab=chk}
T {M23: 0.7/4 compares mid with the reference, trips near 1.56 V at tt and code 64} 4260 120 0 0 0.2 0.2 {}
C {lab_pin.sym} 4220 170 0 1 {name=l77 lab=vss}
T {Divider hysteresis} 4780 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 4800 0 0 0 {name=M24 L=4 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4780 0 0 0 {name=l78 lab=mid}
C {lab_pin.sym} 4820 0 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 4820 -30 0 1 {name=l80 lab=chk}
T {M24: 0.5/4 joins M23 while hys is high} 4860 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4800 140 0 0 {name=M25 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4780 140 0 0 {name=l81 lab=hys}
C {lab_pin.sym} 4820 140 0 1 {name=l82 lab=vss}
N 4820 30 4820 110 {lab=hx}
C {lab_pin.sym} 4820 70 0 1 {name=l83 lab=hx}
T {M25: 1/0.15 hysteresis switch} 4860 120 0 0 0.2 0.2 {}
C {lab_pin.sym} 4820 170 0 1 {name=l84 lab=vss}
T {Stack} 5380 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 5400 0 0 0 {name=M26 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5380 0 0 0 {name=l85 lab=stk}
C {lab_pin.sym} 5420 0 0 1 {name=l86 lab=vdd}
C {lab_pin.sym} 5420 -30 0 1 {name=l87 lab=vdd}
T {M26: 1/1 diode, the PMOS V_SG of the stack} 5460 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5400 140 0 0 {name=M27 L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5380 140 0 0 {name=l88 lab=stk}
C {lab_pin.sym} 5420 140 0 1 {name=l89 lab=vss}
N 5420 30 5420 110 {lab=stk}
C {lab_pin.sym} 5420 70 0 1 {name=l90 lab=stk}
T {M27: 2/4 diode, the NMOS V_GS of the stack} 5460 120 0 0 0.2 0.2 {}
C {lab_pin.sym} 5420 170 0 1 {name=l91 lab=vss}
T {Stack check} 5980 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 6000 0 0 0 {name=M31 L=3 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5980 0 0 0 {name=l92 lab=pg}
C {lab_pin.sym} 6020 0 0 1 {name=l93 lab=vdd}
C {lab_pin.sym} 6020 -30 0 1 {name=l94 lab=vdd}
T {M31: 6/3 reference copy, a fortieth of the loop current} 6060 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 6000 140 0 0 {name=M28 L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5980 140 0 0 {name=l95 lab=stk}
C {lab_pin.sym} 6020 140 0 1 {name=l96 lab=vss}
N 6020 30 6020 110 {lab=chks}
C {lab_pin.sym} 6020 70 0 1 {name=l97 lab=chks}
T {M28: 2/4 mirror of the stack current} 6060 120 0 0 0.2 0.2 {}
C {lab_pin.sym} 6020 170 0 1 {name=l98 lab=vss}
T {Stack hysteresis} 6580 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 6600 0 0 0 {name=M29 L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6580 0 0 0 {name=l99 lab=stk}
C {lab_pin.sym} 6620 0 0 1 {name=l100 lab=vss}
C {lab_pin.sym} 6620 -30 0 1 {name=l101 lab=chks}
T {M29: 2/4 second mirror while hys is high} 6660 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 6600 140 0 0 {name=M30 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6580 140 0 0 {name=l102 lab=hys}
C {lab_pin.sym} 6620 140 0 1 {name=l103 lab=vss}
N 6620 30 6620 110 {lab=hs}
C {lab_pin.sym} 6620 70 0 1 {name=l104 lab=hs}
T {M30: 1/0.15 hysteresis switch} 6660 120 0 0 0.2 0.2 {}
C {lab_pin.sym} 6620 170 0 1 {name=l105 lab=vss}
T {Supply good} 7180 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 7200 0 0 0 {name=M32 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 7180 0 0 0 {name=l106 lab=chk}
C {lab_pin.sym} 7220 0 0 1 {name=l107 lab=vdd}
C {lab_pin.sym} 7220 -30 0 1 {name=l108 lab=vdd}
T {M32: minimum NAND} 7260 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 7200 140 0 0 {name=M34 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 7180 140 0 0 {name=l109 lab=chk}
C {lab_pin.sym} 7220 140 0 1 {name=l110 lab=vss}
N 7220 30 7220 110 {lab=okq}
C {lab_pin.sym} 7220 70 0 1 {name=l111 lab=okq}
T {M34: minimum NAND} 7260 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 7200 280 0 0 {name=M35 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 7180 280 0 0 {name=l112 lab=chks}
C {lab_pin.sym} 7220 280 0 1 {name=l113 lab=vss}
N 7220 170 7220 250 {lab=ok1}
C {lab_pin.sym} 7220 210 0 1 {name=l114 lab=ok1}
T {M35: minimum NAND} 7260 260 0 0 0.2 0.2 {}
C {lab_pin.sym} 7220 310 0 1 {name=l115 lab=vss}
T {} 7780 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 7800 0 0 0 {name=M33 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 7780 0 0 0 {name=l116 lab=chks}
C {lab_pin.sym} 7820 0 0 1 {name=l117 lab=vdd}
C {lab_pin.sym} 7820 -30 0 1 {name=l118 lab=vdd}
T {M33: minimum NAND} 7860 -20 0 0 0.2 0.2 {}
C {lab_pin.sym} 7820 30 0 1 {name=l119 lab=okq}
T {Hold-off} 8380 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 8400 0 0 0 {name=M36 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 8380 0 0 0 {name=l120 lab=okq}
C {lab_pin.sym} 8420 0 0 1 {name=l121 lab=vdd}
C {lab_pin.sym} 8420 -30 0 1 {name=l122 lab=vdd}
T {M36: minimum NAND} 8460 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 8400 140 0 0 {name=M38 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 8380 140 0 0 {name=l123 lab=okq}
C {lab_pin.sym} 8420 140 0 1 {name=l124 lab=vss}
N 8420 30 8420 110 {lab=runb}
C {lab_pin.sym} 8420 70 0 1 {name=l125 lab=runb}
T {M38: minimum NAND} 8460 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 8400 280 0 0 {name=M39 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 8380 280 0 0 {name=l126 lab=on}
C {lab_pin.sym} 8420 280 0 1 {name=l127 lab=vss}
N 8420 170 8420 250 {lab=x1}
C {lab_pin.sym} 8420 210 0 1 {name=l128 lab=x1}
T {M39: minimum NAND} 8460 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 8400 420 0 0 {name=M40 L=20 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 8380 420 0 0 {name=l129 lab=ng}
C {lab_pin.sym} 8420 420 0 1 {name=l130 lab=vss}
N 8420 310 8420 390 {lab=x2}
C {lab_pin.sym} 8420 350 0 1 {name=l131 lab=x2}
T {M40: 0.5/20 on ng, a slow pull-down that holds run off until the loop current has settled} 8460 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 8400 560 0 0 {name=M41 L=20 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 8380 560 0 0 {name=l132 lab=ng}
C {lab_pin.sym} 8420 560 0 1 {name=l133 lab=vss}
N 8420 450 8420 530 {lab=x3}
C {lab_pin.sym} 8420 490 0 1 {name=l134 lab=x3}
T {M41: 0.5/20, second of the pair} 8460 540 0 0 0.2 0.2 {}
C {lab_pin.sym} 8420 590 0 1 {name=l135 lab=vss}
T {} 8980 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 9000 0 0 0 {name=M37 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 8980 0 0 0 {name=l136 lab=on}
C {lab_pin.sym} 9020 0 0 1 {name=l137 lab=vdd}
C {lab_pin.sym} 9020 -30 0 1 {name=l138 lab=vdd}
T {M37: minimum NAND} 9060 -20 0 0 0.2 0.2 {}
C {lab_pin.sym} 9020 30 0 1 {name=l139 lab=runb}
T {} 9580 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 9600 0 0 0 {name=M42 L=10 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 9580 0 0 0 {name=l140 lab=runb}
C {lab_pin.sym} 9620 0 0 1 {name=l141 lab=vdd}
C {lab_pin.sym} 9620 -30 0 1 {name=l142 lab=vdd}
T {M42: 10/10 gate to vdd, holds runb high through the ramp and sets the hold-off} 9660 -20 0 0 0.2 0.2 {}
C {lab_pin.sym} 9620 30 0 1 {name=l143 lab=vdd}
T {Output} 10180 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 10200 0 0 0 {name=M43 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 10180 0 0 0 {name=l144 lab=runb}
C {lab_pin.sym} 10220 0 0 1 {name=l145 lab=vdd}
C {lab_pin.sym} 10220 -30 0 1 {name=l146 lab=vdd}
T {M43: output inverter} 10260 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 10200 140 0 0 {name=M44 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 10180 140 0 0 {name=l147 lab=runb}
C {lab_pin.sym} 10220 140 0 1 {name=l148 lab=vss}
N 10220 30 10220 110 {lab=run}
C {lab_pin.sym} 10220 70 0 1 {name=l149 lab=run}
T {M44: output inverter} 10260 120 0 0 0.2 0.2 {}
C {lab_pin.sym} 10220 170 0 1 {name=l150 lab=vss}
T {Hysteresis delay} 10780 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 10800 0 0 0 {name=M45 L=12 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 10780 0 0 0 {name=l151 lab=pg}
C {lab_pin.sym} 10820 0 0 1 {name=l152 lab=vdd}
C {lab_pin.sym} 10820 -30 0 1 {name=l153 lab=vdd}
T {M45: 0.42/12 copy on pg, a few nA that follow the loop current} 10860 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 10800 140 0 0 {name=M46 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 10780 140 0 0 {name=l154 lab=runb}
C {lab_pin.sym} 10820 140 0 1 {name=l155 lab=vss}
N 10820 30 10820 110 {lab=hdly}
C {lab_pin.sym} 10820 70 0 1 {name=l156 lab=hdly}
T {M46: 1/0.15 clears the delay while run is low} 10860 120 0 0 0.2 0.2 {}
C {lab_pin.sym} 10820 170 0 1 {name=l157 lab=vss}
T {} 11380 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 11400 0 0 0 {name=M47 L=10 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 11380 0 0 0 {name=l158 lab=hdly}
C {lab_pin.sym} 11420 0 0 1 {name=l159 lab=vdd}
C {lab_pin.sym} 11420 -30 0 1 {name=l160 lab=vdd}
T {M47: 10/10 gate to vdd, sets the delay with the pg copy} 11460 -20 0 0 0.2 0.2 {}
C {lab_pin.sym} 11420 30 0 1 {name=l161 lab=vdd}
T {} 11980 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 12000 0 0 0 {name=M48 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 11980 0 0 0 {name=l162 lab=hdly}
C {lab_pin.sym} 12020 0 0 1 {name=l163 lab=vdd}
C {lab_pin.sym} 12020 -30 0 1 {name=l164 lab=vdd}
T {M48: minimum inverter} 12060 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 12000 140 0 0 {name=M49 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 11980 140 0 0 {name=l165 lab=hdly}
C {lab_pin.sym} 12020 140 0 1 {name=l166 lab=vss}
N 12020 30 12020 110 {lab=hdlyb}
C {lab_pin.sym} 12020 70 0 1 {name=l167 lab=hdlyb}
T {M49: minimum inverter} 12060 120 0 0 0.2 0.2 {}
C {lab_pin.sym} 12020 170 0 1 {name=l168 lab=vss}
T {} 12580 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 12600 0 0 0 {name=M50 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 12580 0 0 0 {name=l169 lab=hdlyb}
C {lab_pin.sym} 12620 0 0 1 {name=l170 lab=vdd}
C {lab_pin.sym} 12620 -30 0 1 {name=l171 lab=vdd}
T {M50: minimum inverter} 12660 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 12600 140 0 0 {name=M51 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 12580 140 0 0 {name=l172 lab=hdlyb}
C {lab_pin.sym} 12620 140 0 1 {name=l173 lab=vss}
N 12620 30 12620 110 {lab=hys}
C {lab_pin.sym} 12620 70 0 1 {name=l174 lab=hys}
T {M51: minimum inverter} 12660 120 0 0 0.2 0.2 {}
C {lab_pin.sym} 12620 170 0 1 {name=l175 lab=vss}
