v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -900 -400 0 0 {name=p1 lab=rs}
C {iopin.sym} -900 -360 0 0 {name=p2 lab=vss}
C {ipin.sym} -900 -320 0 0 {name=p3 lab=code0}
C {ipin.sym} -900 -280 0 0 {name=p4 lab=code1}
C {ipin.sym} -900 -240 0 0 {name=p5 lab=code2}
C {ipin.sym} -900 -200 0 0 {name=p6 lab=code3}
C {ipin.sym} -900 -160 0 0 {name=p7 lab=code4}
C {ipin.sym} -900 -120 0 0 {name=p8 lab=code5}
C {ipin.sym} -900 -80 0 0 {name=p9 lab=code6}
C {ipin.sym} -900 -40 0 0 {name=p10 lab=cal_en}
C {iopin.sym} -900 0 0 0 {name=p11 lab=vdd}
T {Trim string, rs down to vss} -20 -500 0 0 0.3 0.3 {}
T {A high code bit shorts its segment, so R_S falls and the current rises with the code. Units are res_high_po 2.85 x 5.35 um (R_u), 2.85 um wide so that their mismatch fits the accuracy budget} -20 -450 0 0 0.2 0.2 {}
T {Every code switch is 100/0.15 in 5 um fingers, about 10 ohm on at tt. Their gates are driven at vdd, so the on-resistance, which is part of R_S, moves with the supply. Switches at a tenth of their segment gave a held-code S of 0.084 at tt} -20 -420 0 0 0.2 0.2 {}
T {Bit 6} 2180 400 0 0 0.3 0.3 {}
T {R1 to R8: 8 units in series, down to vss} 2180 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_2p85.sym} 2200 600 0 0 {name=R1 L=5.35 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 2200 570 0 0 {name=l1 lab=t1}
C {lab_pin.sym} 2180 600 0 0 {name=l2 lab=vss}
N 2200 630 2200 670 {lab=u0_0_1}
C {lab_pin.sym} 2200 650 0 1 {name=l3 lab=u0_0_1}
C {sky130_fd_pr/res_high_po_2p85.sym} 2200 700 0 0 {name=R2 L=5.35 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 2180 700 0 0 {name=l4 lab=vss}
N 2200 730 2200 770 {lab=u0_0_2}
C {lab_pin.sym} 2200 750 0 1 {name=l5 lab=u0_0_2}
C {sky130_fd_pr/res_high_po_2p85.sym} 2200 800 0 0 {name=R3 L=5.35 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 2180 800 0 0 {name=l6 lab=vss}
N 2200 830 2200 870 {lab=u0_0_3}
C {lab_pin.sym} 2200 850 0 1 {name=l7 lab=u0_0_3}
C {sky130_fd_pr/res_high_po_2p85.sym} 2200 900 0 0 {name=R4 L=5.35 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 2180 900 0 0 {name=l8 lab=vss}
N 2200 930 2200 970 {lab=u0_0_4}
C {lab_pin.sym} 2200 950 0 1 {name=l9 lab=u0_0_4}
C {sky130_fd_pr/res_high_po_2p85.sym} 2200 1000 0 0 {name=R5 L=5.35 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 2180 1000 0 0 {name=l10 lab=vss}
N 2200 1030 2200 1070 {lab=u0_0_5}
C {lab_pin.sym} 2200 1050 0 1 {name=l11 lab=u0_0_5}
C {sky130_fd_pr/res_high_po_2p85.sym} 2200 1100 0 0 {name=R6 L=5.35 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 2180 1100 0 0 {name=l12 lab=vss}
N 2200 1130 2200 1170 {lab=u0_0_6}
C {lab_pin.sym} 2200 1150 0 1 {name=l13 lab=u0_0_6}
C {sky130_fd_pr/res_high_po_2p85.sym} 2200 1200 0 0 {name=R7 L=5.35 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 2180 1200 0 0 {name=l14 lab=vss}
N 2200 1230 2200 1270 {lab=u0_0_7}
C {lab_pin.sym} 2200 1250 0 1 {name=l15 lab=u0_0_7}
C {sky130_fd_pr/res_high_po_2p85.sym} 2200 1300 0 0 {name=R8 L=5.35 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 2180 1300 0 0 {name=l16 lab=vss}
C {lab_pin.sym} 2200 1330 0 0 {name=l17 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2440 600 0 0 {name=M1 L=0.15 W=100 nf=20 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2460 570 0 1 {name=l18 lab=t1}
C {lab_pin.sym} 2420 600 0 0 {name=l19 lab=code6}
C {lab_pin.sym} 2460 600 0 1 {name=l20 lab=vss}
C {lab_pin.sym} 2460 630 0 1 {name=l21 lab=vss}
T {Bit 5} 1380 400 0 0 0.3 0.3 {}
T {R9 to R12: 4 units in series} 1380 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_2p85.sym} 1400 600 0 0 {name=R9 L=5.35 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 1400 570 0 0 {name=l22 lab=t2}
C {lab_pin.sym} 1380 600 0 0 {name=l23 lab=vss}
N 1400 630 1400 670 {lab=u1_0_1}
C {lab_pin.sym} 1400 650 0 1 {name=l24 lab=u1_0_1}
C {sky130_fd_pr/res_high_po_2p85.sym} 1400 700 0 0 {name=R10 L=5.35 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 1380 700 0 0 {name=l25 lab=vss}
N 1400 730 1400 770 {lab=u1_0_2}
C {lab_pin.sym} 1400 750 0 1 {name=l26 lab=u1_0_2}
C {sky130_fd_pr/res_high_po_2p85.sym} 1400 800 0 0 {name=R11 L=5.35 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 1380 800 0 0 {name=l27 lab=vss}
N 1400 830 1400 870 {lab=u1_0_3}
C {lab_pin.sym} 1400 850 0 1 {name=l28 lab=u1_0_3}
C {sky130_fd_pr/res_high_po_2p85.sym} 1400 900 0 0 {name=R12 L=5.35 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 1380 900 0 0 {name=l29 lab=vss}
C {lab_pin.sym} 1400 930 0 0 {name=l30 lab=t1}
C {sky130_fd_pr/nfet_01v8.sym} 1640 600 0 0 {name=M2 L=0.15 W=100 nf=20 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1660 570 0 1 {name=l31 lab=t2}
C {lab_pin.sym} 1620 600 0 0 {name=l32 lab=code5}
C {lab_pin.sym} 1660 600 0 1 {name=l33 lab=vss}
C {lab_pin.sym} 1660 630 0 1 {name=l34 lab=t1}
T {Bit 4} 580 400 0 0 0.3 0.3 {}
T {R13 and R14: 2 units in series} 580 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_2p85.sym} 600 600 0 0 {name=R13 L=5.35 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 600 570 0 0 {name=l35 lab=t3}
C {lab_pin.sym} 580 600 0 0 {name=l36 lab=vss}
N 600 630 600 670 {lab=u2_0_1}
C {lab_pin.sym} 600 650 0 1 {name=l37 lab=u2_0_1}
C {sky130_fd_pr/res_high_po_2p85.sym} 600 700 0 0 {name=R14 L=5.35 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 580 700 0 0 {name=l38 lab=vss}
C {lab_pin.sym} 600 730 0 0 {name=l39 lab=t2}
C {sky130_fd_pr/nfet_01v8.sym} 840 600 0 0 {name=M3 L=0.15 W=100 nf=20 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 570 0 1 {name=l40 lab=t3}
C {lab_pin.sym} 820 600 0 0 {name=l41 lab=code4}
C {lab_pin.sym} 860 600 0 1 {name=l42 lab=vss}
C {lab_pin.sym} 860 630 0 1 {name=l43 lab=t2}
T {Bit 3} 6380 -200 0 0 0.3 0.3 {}
T {R15: one unit, R_u} 6380 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_2p85.sym} 6400 0 0 0 {name=R15 L=5.35 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 6380 0 0 0 {name=l44 lab=vss}
N 6400 -30 6620 -30 {lab=t4}
N 6400 30 6620 30 {lab=t3}
C {lab_pin.sym} 6400 -30 0 0 {name=l45 lab=t4}
C {lab_pin.sym} 6400 30 0 0 {name=l46 lab=t3}
C {sky130_fd_pr/nfet_01v8.sym} 6600 0 0 0 {name=M4 L=0.15 W=100 nf=20 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6580 0 0 0 {name=l47 lab=code3}
C {lab_pin.sym} 6620 0 0 1 {name=l48 lab=vss}
T {Bit 2} 5580 -200 0 0 0.3 0.3 {}
T {R16 and R17: 2 units in parallel, R_u/2} 5580 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_2p85.sym} 5600 0 0 0 {name=R16 L=5.35 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 5580 0 0 0 {name=l49 lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 5760 0 0 0 {name=R17 L=5.35 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 5740 0 0 0 {name=l50 lab=vss}
N 5600 -30 5980 -30 {lab=t5}
N 5600 30 5980 30 {lab=t4}
C {lab_pin.sym} 5600 -30 0 0 {name=l51 lab=t5}
C {lab_pin.sym} 5600 30 0 0 {name=l52 lab=t4}
C {sky130_fd_pr/nfet_01v8.sym} 5960 0 0 0 {name=M5 L=0.15 W=100 nf=20 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5940 0 0 0 {name=l53 lab=code2}
C {lab_pin.sym} 5980 0 0 1 {name=l54 lab=vss}
T {Bit 1} 4480 -200 0 0 0.3 0.3 {}
T {R18 to R21: 4 units in parallel, R_u/4} 4480 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_2p85.sym} 4500 0 0 0 {name=R18 L=5.35 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 4480 0 0 0 {name=l55 lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 4660 0 0 0 {name=R19 L=5.35 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 4640 0 0 0 {name=l56 lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 4820 0 0 0 {name=R20 L=5.35 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 4800 0 0 0 {name=l57 lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 4980 0 0 0 {name=R21 L=5.35 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 4960 0 0 0 {name=l58 lab=vss}
N 4500 -30 5200 -30 {lab=t6}
N 4500 30 5200 30 {lab=t5}
C {lab_pin.sym} 4500 -30 0 0 {name=l59 lab=t6}
C {lab_pin.sym} 4500 30 0 0 {name=l60 lab=t5}
C {sky130_fd_pr/nfet_01v8.sym} 5180 0 0 0 {name=M6 L=0.15 W=100 nf=20 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5160 0 0 0 {name=l61 lab=code1}
C {lab_pin.sym} 5200 0 0 1 {name=l62 lab=vss}
T {Bit 0} 2680 -200 0 0 0.3 0.3 {}
T {R22 to R29: 8 units in parallel, R_u/8, the LSB} 2680 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_2p85.sym} 2700 0 0 0 {name=R22 L=5.35 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 2680 0 0 0 {name=l63 lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 2860 0 0 0 {name=R23 L=5.35 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 2840 0 0 0 {name=l64 lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 3020 0 0 0 {name=R24 L=5.35 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 3000 0 0 0 {name=l65 lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 3180 0 0 0 {name=R25 L=5.35 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 3160 0 0 0 {name=l66 lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 3340 0 0 0 {name=R26 L=5.35 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 3320 0 0 0 {name=l67 lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 3500 0 0 0 {name=R27 L=5.35 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 3480 0 0 0 {name=l68 lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 3660 0 0 0 {name=R28 L=5.35 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 3640 0 0 0 {name=l69 lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 3820 0 0 0 {name=R29 L=5.35 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 3800 0 0 0 {name=l70 lab=vss}
N 2700 -30 4040 -30 {lab=t7}
N 2700 30 4040 30 {lab=t6}
C {lab_pin.sym} 2700 -30 0 0 {name=l71 lab=t7}
C {lab_pin.sym} 2700 30 0 0 {name=l72 lab=t6}
C {sky130_fd_pr/nfet_01v8.sym} 4020 0 0 0 {name=M7 L=0.15 W=100 nf=20 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4000 0 0 0 {name=l73 lab=code0}
C {lab_pin.sym} 4040 0 0 1 {name=l74 lab=vss}
T {Half-LSB segment} 580 -200 0 0 0.3 0.3 {}
T {R30 to R45: 16 units in parallel, R_u/16. In the string only while cal_en is high, so the held code lands within about half a step of the target} 580 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_2p85.sym} 600 0 0 0 {name=R30 L=5.35 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 580 0 0 0 {name=l75 lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 760 0 0 0 {name=R31 L=5.35 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 740 0 0 0 {name=l76 lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 920 0 0 0 {name=R32 L=5.35 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 900 0 0 0 {name=l77 lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 1080 0 0 0 {name=R33 L=5.35 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 1060 0 0 0 {name=l78 lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 1240 0 0 0 {name=R34 L=5.35 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 1220 0 0 0 {name=l79 lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 1400 0 0 0 {name=R35 L=5.35 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 1380 0 0 0 {name=l80 lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 1560 0 0 0 {name=R36 L=5.35 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 1540 0 0 0 {name=l81 lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 1720 0 0 0 {name=R37 L=5.35 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 1700 0 0 0 {name=l82 lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 600 200 0 0 {name=R38 L=5.35 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 580 200 0 0 {name=l83 lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 760 200 0 0 {name=R39 L=5.35 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 740 200 0 0 {name=l84 lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 920 200 0 0 {name=R40 L=5.35 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 900 200 0 0 {name=l85 lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 1080 200 0 0 {name=R41 L=5.35 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 1060 200 0 0 {name=l86 lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 1240 200 0 0 {name=R42 L=5.35 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 1220 200 0 0 {name=l87 lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 1400 200 0 0 {name=R43 L=5.35 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 1380 200 0 0 {name=l88 lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 1560 200 0 0 {name=R44 L=5.35 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 1540 200 0 0 {name=l89 lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 1720 200 0 0 {name=R45 L=5.35 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 1700 200 0 0 {name=l90 lab=vss}
N 600 -30 2020 -30 {lab=t8}
N 600 30 2020 30 {lab=t7}
C {lab_pin.sym} 600 -30 0 0 {name=l91 lab=t8}
C {lab_pin.sym} 600 30 0 0 {name=l92 lab=t7}
N 600 170 1720 170 {lab=t8}
N 600 230 1720 230 {lab=t7}
C {lab_pin.sym} 600 170 0 0 {name=l93 lab=t8}
C {lab_pin.sym} 600 230 0 0 {name=l94 lab=t7}
C {sky130_fd_pr/nfet_01v8.sym} 2000 0 0 0 {name=M8 L=0.15 W=160 nf=32 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1980 0 0 0 {name=l95 lab=cal_en_b}
C {lab_pin.sym} 2020 0 0 1 {name=l96 lab=vss}
T {M8: 160/0.15 in 5 um fingers, shorts the segment while cal_en is low} 2140 -20 0 0 0.2 0.2 {}
T {Fixed part} -20 -200 0 0 0.3 0.3 {}
T {R46 to R57: 12 units in series, the bottom of the 9.1 to 21.0 kohm range at tt} -20 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_2p85.sym} 0 0 0 0 {name=R46 L=5.35 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 0 -30 0 0 {name=l97 lab=rs}
C {lab_pin.sym} -20 0 0 0 {name=l98 lab=vss}
N 0 30 0 70 {lab=f1}
C {lab_pin.sym} 0 50 0 1 {name=l99 lab=f1}
C {sky130_fd_pr/res_high_po_2p85.sym} 0 100 0 0 {name=R47 L=5.35 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} -20 100 0 0 {name=l100 lab=vss}
N 0 130 0 170 {lab=f2}
C {lab_pin.sym} 0 150 0 1 {name=l101 lab=f2}
C {sky130_fd_pr/res_high_po_2p85.sym} 0 200 0 0 {name=R48 L=5.35 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} -20 200 0 0 {name=l102 lab=vss}
N 0 230 0 270 {lab=f3}
C {lab_pin.sym} 0 250 0 1 {name=l103 lab=f3}
C {sky130_fd_pr/res_high_po_2p85.sym} 0 300 0 0 {name=R49 L=5.35 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} -20 300 0 0 {name=l104 lab=vss}
N 0 330 0 370 {lab=f4}
C {lab_pin.sym} 0 350 0 1 {name=l105 lab=f4}
C {sky130_fd_pr/res_high_po_2p85.sym} 0 400 0 0 {name=R50 L=5.35 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} -20 400 0 0 {name=l106 lab=vss}
N 0 430 0 470 {lab=f5}
C {lab_pin.sym} 0 450 0 1 {name=l107 lab=f5}
C {sky130_fd_pr/res_high_po_2p85.sym} 0 500 0 0 {name=R51 L=5.35 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} -20 500 0 0 {name=l108 lab=vss}
N 0 530 0 570 {lab=f6}
C {lab_pin.sym} 0 550 0 1 {name=l109 lab=f6}
C {sky130_fd_pr/res_high_po_2p85.sym} 0 600 0 0 {name=R52 L=5.35 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} -20 600 0 0 {name=l110 lab=vss}
N 0 630 0 670 {lab=f7}
C {lab_pin.sym} 0 650 0 1 {name=l111 lab=f7}
C {sky130_fd_pr/res_high_po_2p85.sym} 0 700 0 0 {name=R53 L=5.35 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} -20 700 0 0 {name=l112 lab=vss}
N 0 730 0 770 {lab=f8}
C {lab_pin.sym} 0 750 0 1 {name=l113 lab=f8}
C {sky130_fd_pr/res_high_po_2p85.sym} 0 800 0 0 {name=R54 L=5.35 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} -20 800 0 0 {name=l114 lab=vss}
N 0 830 0 870 {lab=f9}
C {lab_pin.sym} 0 850 0 1 {name=l115 lab=f9}
C {sky130_fd_pr/res_high_po_2p85.sym} 0 900 0 0 {name=R55 L=5.35 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} -20 900 0 0 {name=l116 lab=vss}
N 0 930 0 970 {lab=f10}
C {lab_pin.sym} 0 950 0 1 {name=l117 lab=f10}
C {sky130_fd_pr/res_high_po_2p85.sym} 0 1000 0 0 {name=R56 L=5.35 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} -20 1000 0 0 {name=l118 lab=vss}
N 0 1030 0 1070 {lab=f11}
C {lab_pin.sym} 0 1050 0 1 {name=l119 lab=f11}
C {sky130_fd_pr/res_high_po_2p85.sym} 0 1100 0 0 {name=R57 L=5.35 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} -20 1100 0 0 {name=l120 lab=vss}
C {lab_pin.sym} 0 1130 0 0 {name=l121 lab=t8}
T {cal_en inverter} 3080 400 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 3100 600 0 0 {name=M9 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3120 570 0 1 {name=l122 lab=vdd}
C {lab_pin.sym} 3080 600 0 0 {name=l123 lab=cal_en}
C {lab_pin.sym} 3120 600 0 1 {name=l124 lab=vdd}
T {M9: 2/0.15, drives the 160 um gate of M8} 3220 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3100 740 0 0 {name=M10 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3080 740 0 0 {name=l125 lab=cal_en}
C {lab_pin.sym} 3120 740 0 1 {name=l126 lab=vss}
C {lab_pin.sym} 3120 770 0 1 {name=l127 lab=vss}
T {M10: 1/0.15 pull-down} 3220 720 0 0 0.2 0.2 {}
N 3120 630 3120 710 {lab=cal_en_b}
C {lab_pin.sym} 3120 670 0 1 {name=l128 lab=cal_en_b}
