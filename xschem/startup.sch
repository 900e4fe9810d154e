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
T {Overcurrent} 1180 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=M52 L=1.8 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 0 0 0 {name=l42 lab=pg}
C {lab_pin.sym} 1220 0 0 1 {name=l43 lab=vdd}
C {lab_pin.sym} 1220 -30 0 1 {name=l44 lab=vdd}
T {M52: 1/1.8 copy on pg, a fortieth of the loop current, outruns M53 only with pg pulled near vss} 1260 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 140 0 0 {name=M53 L=20 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 140 0 0 {name=l45 lab=vdd}
C {lab_pin.sym} 1220 140 0 1 {name=l46 lab=vss}
N 1220 30 1220 110 {lab=over}
C {lab_pin.sym} 1220 70 0 1 {name=l47 lab=over}
T {M53: 0.5/20 gate to vdd, 1.8 to 5.2 uA, over three times the copy at code 127 and under half of it with pg at vss} 1260 120 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 170 0 1 {name=l48 lab=vss}
T {det inverter} 1780 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 0 0 0 {name=M14 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 0 0 0 {name=l49 lab=det}
C {lab_pin.sym} 1820 0 0 1 {name=l50 lab=vdd}
C {lab_pin.sym} 1820 -30 0 1 {name=l51 lab=vdd}
T {M14: minimum inverter} 1860 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 140 0 0 {name=M15 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 140 0 0 {name=l52 lab=det}
C {lab_pin.sym} 1820 140 0 1 {name=l53 lab=vss}
N 1820 30 1820 110 {lab=detb}
C {lab_pin.sym} 1820 70 0 1 {name=l54 lab=detb}
T {M15: minimum inverter} 1860 120 0 0 0.2 0.2 {}
C {lab_pin.sym} 1820 170 0 1 {name=l55 lab=vss}
T {on gate} 2380 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 0 0 0 {name=M54 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2380 0 0 0 {name=l56 lab=over}
C {lab_pin.sym} 2420 0 0 1 {name=l57 lab=vdd}
C {lab_pin.sym} 2420 -30 0 1 {name=l58 lab=vdd}
T {M54: minimum NOR, holds on low while over is high} 2460 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 140 0 0 {name=M16 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2380 140 0 0 {name=l59 lab=detb}
C {lab_pin.sym} 2420 140 0 1 {name=l60 lab=vdd}
N 2420 30 2420 110 {lab=onp}
C {lab_pin.sym} 2420 70 0 1 {name=l61 lab=onp}
T {M16: minimum NOR} 2460 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 280 0 0 {name=M17 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2380 280 0 0 {name=l62 lab=detb}
C {lab_pin.sym} 2420 280 0 1 {name=l63 lab=vss}
N 2420 170 2420 250 {lab=on}
C {lab_pin.sym} 2420 210 0 1 {name=l64 lab=on}
T {M17: minimum NOR} 2460 260 0 0 0.2 0.2 {}
C {lab_pin.sym} 2420 310 0 1 {name=l65 lab=vss}
T {} 2980 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 0 0 0 {name=M55 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2980 0 0 0 {name=l66 lab=over}
C {lab_pin.sym} 3020 0 0 1 {name=l67 lab=vss}
C {lab_pin.sym} 3020 -30 0 1 {name=l68 lab=on}
T {M55: minimum NOR} 3060 -20 0 0 0.2 0.2 {}
C {lab_pin.sym} 3020 30 0 1 {name=l69 lab=vss}
T {ng injector} 3580 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 3600 0 0 0 {name=M18 L=4 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3580 0 0 0 {name=l70 lab=on}
C {lab_pin.sym} 3620 0 0 1 {name=l71 lab=vdd}
C {lab_pin.sym} 3620 -30 0 1 {name=l72 lab=vdd}
T {M18: 0.42/4 pushes a few uA into ng, never into pg} 3660 -20 0 0 0.2 0.2 {}
C {lab_pin.sym} 3620 30 0 1 {name=l73 lab=ng}
T {nc injector} 4180 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 4200 0 0 0 {name=M19 L=4 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4180 0 0 0 {name=l74 lab=on}
C {lab_pin.sym} 4220 0 0 1 {name=l75 lab=vdd}
C {lab_pin.sym} 4220 -30 0 1 {name=l76 lab=vdd}
T {M19: 0.42/4 into nc} 4260 -20 0 0 0.2 0.2 {}
C {lab_pin.sym} 4220 30 0 1 {name=l77 lab=nc}
T {Hold-off} 4780 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 4800 0 0 0 {name=M37 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4780 0 0 0 {name=l78 lab=on}
C {lab_pin.sym} 4820 0 0 1 {name=l79 lab=vdd}
C {lab_pin.sym} 4820 -30 0 1 {name=l80 lab=vdd}
T {M37: minimum, pulls runb up as soon as on falls} 4860 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4800 140 0 0 {name=M39 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4780 140 0 0 {name=l81 lab=on}
C {lab_pin.sym} 4820 140 0 1 {name=l82 lab=vss}
N 4820 30 4820 110 {lab=runb}
C {lab_pin.sym} 4820 70 0 1 {name=l83 lab=runb}
T {M39: minimum, passes the slow pull-down only while on is high} 4860 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4800 280 0 0 {name=M40 L=20 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4780 280 0 0 {name=l84 lab=ng}
C {lab_pin.sym} 4820 280 0 1 {name=l85 lab=vss}
N 4820 170 4820 250 {lab=x2}
C {lab_pin.sym} 4820 210 0 1 {name=l86 lab=x2}
T {M40: 0.5/20 on ng, a slow pull-down that holds run off past the detector's early trip in the ramp, until the loop is near its final current} 4860 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4800 420 0 0 {name=M41 L=20 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4780 420 0 0 {name=l87 lab=ng}
C {lab_pin.sym} 4820 420 0 1 {name=l88 lab=vss}
N 4820 310 4820 390 {lab=x3}
C {lab_pin.sym} 4820 350 0 1 {name=l89 lab=x3}
T {M41: 0.5/20, second of the pair} 4860 400 0 0 0.2 0.2 {}
C {lab_pin.sym} 4820 450 0 1 {name=l90 lab=vss}
T {} 5380 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 5400 0 0 0 {name=M42 L=10 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5380 0 0 0 {name=l91 lab=runb}
C {lab_pin.sym} 5420 0 0 1 {name=l92 lab=vdd}
C {lab_pin.sym} 5420 -30 0 1 {name=l93 lab=vdd}
T {M42: 10/10 gate to vdd, holds runb high through the ramp and sets the hold-off} 5460 -20 0 0 0.2 0.2 {}
C {lab_pin.sym} 5420 30 0 1 {name=l94 lab=vdd}
T {Output} 5980 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 6000 0 0 0 {name=M43 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5980 0 0 0 {name=l95 lab=runb}
C {lab_pin.sym} 6020 0 0 1 {name=l96 lab=vdd}
C {lab_pin.sym} 6020 -30 0 1 {name=l97 lab=vdd}
T {M43: output inverter} 6060 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 6000 140 0 0 {name=M44 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5980 140 0 0 {name=l98 lab=runb}
C {lab_pin.sym} 6020 140 0 1 {name=l99 lab=vss}
N 6020 30 6020 110 {lab=run}
C {lab_pin.sym} 6020 70 0 1 {name=l100 lab=run}
T {M44: output inverter} 6060 120 0 0 0.2 0.2 {}
C {lab_pin.sym} 6020 170 0 1 {name=l101 lab=vss}
