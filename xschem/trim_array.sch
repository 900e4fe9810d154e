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
T {Charge-cancelling dummies} -20 1500 0 0 0.3 0.3 {}
T {Beside each code switch, a dummy on each of its string terminals with drain and source tied to that terminal, gated by the inverted bit. A switch that turns off gives part of its channel and overlap charge to each terminal, and the dummy there turns on and takes it back, so a code step puts little net charge on the string. Bit 6 has none on its vss side, where charge does nothing} -20 1540 0 0 0.2 0.2 {}
T {Bit 6} -20 1620 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1700 0 0 {name=M11 L=0.15 W=40 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1670 0 1 {name=l129 lab=t1}
C {lab_pin.sym} -20 1700 0 0 {name=l130 lab=code6_b}
C {lab_pin.sym} 20 1700 0 1 {name=l131 lab=vss}
C {lab_pin.sym} 20 1730 0 1 {name=l132 lab=t1}
T {M11 to M23: 40/0.15 in 5 um fingers. In the design run code_kick on the schematic at the five corners, 40 left a smaller kick than 50 (half the switch), which took back too much, and than 35} -20 1780 0 0 0.2 0.2 {}
T {Bit 5} 400 1620 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 1700 0 0 {name=M12 L=0.15 W=40 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 1670 0 1 {name=l133 lab=t2}
C {lab_pin.sym} 400 1700 0 0 {name=l134 lab=code5_b}
C {lab_pin.sym} 440 1700 0 1 {name=l135 lab=vss}
C {lab_pin.sym} 440 1730 0 1 {name=l136 lab=t2}
C {sky130_fd_pr/nfet_01v8.sym} 620 1700 0 0 {name=M13 L=0.15 W=40 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 1670 0 1 {name=l137 lab=t1}
C {lab_pin.sym} 600 1700 0 0 {name=l138 lab=code5_b}
C {lab_pin.sym} 640 1700 0 1 {name=l139 lab=vss}
C {lab_pin.sym} 640 1730 0 1 {name=l140 lab=t1}
T {Bit 4} 820 1620 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 1700 0 0 {name=M14 L=0.15 W=40 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 1670 0 1 {name=l141 lab=t3}
C {lab_pin.sym} 820 1700 0 0 {name=l142 lab=code4_b}
C {lab_pin.sym} 860 1700 0 1 {name=l143 lab=vss}
C {lab_pin.sym} 860 1730 0 1 {name=l144 lab=t3}
C {sky130_fd_pr/nfet_01v8.sym} 1040 1700 0 0 {name=M15 L=0.15 W=40 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 1670 0 1 {name=l145 lab=t2}
C {lab_pin.sym} 1020 1700 0 0 {name=l146 lab=code4_b}
C {lab_pin.sym} 1060 1700 0 1 {name=l147 lab=vss}
C {lab_pin.sym} 1060 1730 0 1 {name=l148 lab=t2}
T {Bit 3} 1240 1620 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 1700 0 0 {name=M16 L=0.15 W=40 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 1670 0 1 {name=l149 lab=t4}
C {lab_pin.sym} 1240 1700 0 0 {name=l150 lab=code3_b}
C {lab_pin.sym} 1280 1700 0 1 {name=l151 lab=vss}
C {lab_pin.sym} 1280 1730 0 1 {name=l152 lab=t4}
C {sky130_fd_pr/nfet_01v8.sym} 1460 1700 0 0 {name=M17 L=0.15 W=40 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 1670 0 1 {name=l153 lab=t3}
C {lab_pin.sym} 1440 1700 0 0 {name=l154 lab=code3_b}
C {lab_pin.sym} 1480 1700 0 1 {name=l155 lab=vss}
C {lab_pin.sym} 1480 1730 0 1 {name=l156 lab=t3}
T {Bit 2} 1660 1620 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 1700 0 0 {name=M18 L=0.15 W=40 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 1670 0 1 {name=l157 lab=t5}
C {lab_pin.sym} 1660 1700 0 0 {name=l158 lab=code2_b}
C {lab_pin.sym} 1700 1700 0 1 {name=l159 lab=vss}
C {lab_pin.sym} 1700 1730 0 1 {name=l160 lab=t5}
C {sky130_fd_pr/nfet_01v8.sym} 1880 1700 0 0 {name=M19 L=0.15 W=40 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1900 1670 0 1 {name=l161 lab=t4}
C {lab_pin.sym} 1860 1700 0 0 {name=l162 lab=code2_b}
C {lab_pin.sym} 1900 1700 0 1 {name=l163 lab=vss}
C {lab_pin.sym} 1900 1730 0 1 {name=l164 lab=t4}
T {Bit 1} 2080 1620 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 1700 0 0 {name=M20 L=0.15 W=40 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 1670 0 1 {name=l165 lab=t6}
C {lab_pin.sym} 2080 1700 0 0 {name=l166 lab=code1_b}
C {lab_pin.sym} 2120 1700 0 1 {name=l167 lab=vss}
C {lab_pin.sym} 2120 1730 0 1 {name=l168 lab=t6}
C {sky130_fd_pr/nfet_01v8.sym} 2300 1700 0 0 {name=M21 L=0.15 W=40 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 1670 0 1 {name=l169 lab=t5}
C {lab_pin.sym} 2280 1700 0 0 {name=l170 lab=code1_b}
C {lab_pin.sym} 2320 1700 0 1 {name=l171 lab=vss}
C {lab_pin.sym} 2320 1730 0 1 {name=l172 lab=t5}
T {Bit 0} 2500 1620 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 2520 1700 0 0 {name=M22 L=0.15 W=40 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2540 1670 0 1 {name=l173 lab=t7}
C {lab_pin.sym} 2500 1700 0 0 {name=l174 lab=code0_b}
C {lab_pin.sym} 2540 1700 0 1 {name=l175 lab=vss}
C {lab_pin.sym} 2540 1730 0 1 {name=l176 lab=t7}
C {sky130_fd_pr/nfet_01v8.sym} 2720 1700 0 0 {name=M23 L=0.15 W=40 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2740 1670 0 1 {name=l177 lab=t6}
C {lab_pin.sym} 2700 1700 0 0 {name=l178 lab=code0_b}
C {lab_pin.sym} 2740 1700 0 1 {name=l179 lab=vss}
C {lab_pin.sym} 2740 1730 0 1 {name=l180 lab=t6}
T {Half-LSB segment} 2920 1620 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 2940 1700 0 0 {name=M24 L=0.15 W=80 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2960 1670 0 1 {name=l181 lab=t8}
C {lab_pin.sym} 2920 1700 0 0 {name=l182 lab=cal_en}
C {lab_pin.sym} 2960 1700 0 1 {name=l183 lab=vss}
C {lab_pin.sym} 2960 1730 0 1 {name=l184 lab=t8}
C {sky130_fd_pr/nfet_01v8.sym} 3140 1700 0 0 {name=M25 L=0.15 W=80 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3160 1670 0 1 {name=l185 lab=t7}
C {lab_pin.sym} 3120 1700 0 0 {name=l186 lab=cal_en}
C {lab_pin.sym} 3160 1700 0 1 {name=l187 lab=vss}
C {lab_pin.sym} 3160 1730 0 1 {name=l188 lab=t7}
T {M24, M25: 80/0.15, half of M8, gated by cal_en itself. In code_kick at ff_hot and ss_cold, 60 did worse and 100 no better} 2920 1780 0 0 0.2 0.2 {}
T {Bit inverters} -20 1900 0 0 0.3 0.3 {}
T {2/0.15 over 1/0.15, as the cal_en inverter: each drives 100 um of dummy gate about as fast as the drivers' output stage drives the switch's} -20 1940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2100 0 0 {name=M26 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2070 0 1 {name=l189 lab=vdd}
C {lab_pin.sym} -20 2100 0 0 {name=l190 lab=code0}
C {lab_pin.sym} 20 2100 0 1 {name=l191 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 2200 0 0 {name=M27 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 2200 0 0 {name=l192 lab=code0}
C {lab_pin.sym} 20 2200 0 1 {name=l193 lab=vss}
C {lab_pin.sym} 20 2230 0 1 {name=l194 lab=vss}
N 20 2130 20 2170 {lab=code0_b}
C {lab_pin.sym} 20 2150 0 1 {name=l195 lab=code0_b}
C {sky130_fd_pr/pfet_01v8.sym} 300 2100 0 0 {name=M28 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 2070 0 1 {name=l196 lab=vdd}
C {lab_pin.sym} 280 2100 0 0 {name=l197 lab=code1}
C {lab_pin.sym} 320 2100 0 1 {name=l198 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 300 2200 0 0 {name=M29 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 2200 0 0 {name=l199 lab=code1}
C {lab_pin.sym} 320 2200 0 1 {name=l200 lab=vss}
C {lab_pin.sym} 320 2230 0 1 {name=l201 lab=vss}
N 320 2130 320 2170 {lab=code1_b}
C {lab_pin.sym} 320 2150 0 1 {name=l202 lab=code1_b}
C {sky130_fd_pr/pfet_01v8.sym} 600 2100 0 0 {name=M30 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 2070 0 1 {name=l203 lab=vdd}
C {lab_pin.sym} 580 2100 0 0 {name=l204 lab=code2}
C {lab_pin.sym} 620 2100 0 1 {name=l205 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 2200 0 0 {name=M31 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 2200 0 0 {name=l206 lab=code2}
C {lab_pin.sym} 620 2200 0 1 {name=l207 lab=vss}
C {lab_pin.sym} 620 2230 0 1 {name=l208 lab=vss}
N 620 2130 620 2170 {lab=code2_b}
C {lab_pin.sym} 620 2150 0 1 {name=l209 lab=code2_b}
C {sky130_fd_pr/pfet_01v8.sym} 900 2100 0 0 {name=M32 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 2070 0 1 {name=l210 lab=vdd}
C {lab_pin.sym} 880 2100 0 0 {name=l211 lab=code3}
C {lab_pin.sym} 920 2100 0 1 {name=l212 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 900 2200 0 0 {name=M33 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 880 2200 0 0 {name=l213 lab=code3}
C {lab_pin.sym} 920 2200 0 1 {name=l214 lab=vss}
C {lab_pin.sym} 920 2230 0 1 {name=l215 lab=vss}
N 920 2130 920 2170 {lab=code3_b}
C {lab_pin.sym} 920 2150 0 1 {name=l216 lab=code3_b}
C {sky130_fd_pr/pfet_01v8.sym} 1200 2100 0 0 {name=M34 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 2070 0 1 {name=l217 lab=vdd}
C {lab_pin.sym} 1180 2100 0 0 {name=l218 lab=code4}
C {lab_pin.sym} 1220 2100 0 1 {name=l219 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 2200 0 0 {name=M35 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 2200 0 0 {name=l220 lab=code4}
C {lab_pin.sym} 1220 2200 0 1 {name=l221 lab=vss}
C {lab_pin.sym} 1220 2230 0 1 {name=l222 lab=vss}
N 1220 2130 1220 2170 {lab=code4_b}
C {lab_pin.sym} 1220 2150 0 1 {name=l223 lab=code4_b}
C {sky130_fd_pr/pfet_01v8.sym} 1500 2100 0 0 {name=M36 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 2070 0 1 {name=l224 lab=vdd}
C {lab_pin.sym} 1480 2100 0 0 {name=l225 lab=code5}
C {lab_pin.sym} 1520 2100 0 1 {name=l226 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1500 2200 0 0 {name=M37 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 2200 0 0 {name=l227 lab=code5}
C {lab_pin.sym} 1520 2200 0 1 {name=l228 lab=vss}
C {lab_pin.sym} 1520 2230 0 1 {name=l229 lab=vss}
N 1520 2130 1520 2170 {lab=code5_b}
C {lab_pin.sym} 1520 2150 0 1 {name=l230 lab=code5_b}
C {sky130_fd_pr/pfet_01v8.sym} 1800 2100 0 0 {name=M38 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 2070 0 1 {name=l231 lab=vdd}
C {lab_pin.sym} 1780 2100 0 0 {name=l232 lab=code6}
C {lab_pin.sym} 1820 2100 0 1 {name=l233 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1800 2200 0 0 {name=M39 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 2200 0 0 {name=l234 lab=code6}
C {lab_pin.sym} 1820 2200 0 1 {name=l235 lab=vss}
C {lab_pin.sym} 1820 2230 0 1 {name=l236 lab=vss}
N 1820 2130 1820 2170 {lab=code6_b}
C {lab_pin.sym} 1820 2150 0 1 {name=l237 lab=code6_b}
