v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -360 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -320 0 0 {name=p3 lab=inp}
C {ipin.sym} -400 -280 0 0 {name=p4 lab=inm}
C {ipin.sym} -400 -240 0 0 {name=p5 lab=pg}
C {ipin.sym} -400 -200 0 0 {name=p6 lab=cal_soft}
C {opin.sym} -400 -160 0 0 {name=p7 lab=outp}
C {opin.sym} -400 -120 0 0 {name=p8 lab=outm}
C {sky130_fd_pr/pfet_01v8.sym} 300 -200 0 0 {name=M1 L=3 W=240 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -230 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 280 -200 0 0 {name=l2 lab=pg}
C {lab_pin.sym} 320 -170 0 1 {name=l3 lab=source}
C {lab_pin.sym} 320 -200 0 1 {name=l4 lab=vdd}
T {tail, 240/3 like the core mirror on pg, so 10 uA. Uncascoded, it keeps about 0.12 V at ss_cold. The gate stays on pg, so turning the preamp on or off moves no gate charge onto the loop} 360 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 0 0 0 {name=M2 L=0.5 W=180 nf=18 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 -30 0 1 {name=l5 lab=source}
C {lab_pin.sym} 80 0 0 0 {name=l6 lab=inp}
C {lab_pin.sym} 120 30 0 1 {name=l7 lab=outm}
C {lab_pin.sym} 120 0 0 1 {name=l8 lab=source}
T {input, 90 um2 for 0.6 mV sigma. W/L = 360 keeps it in weak inversion and V_SG near 0.93 V at ss_cold. Own n-well on source} -200 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 0 0 0 {name=M3 L=0.5 W=180 nf=18 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 -30 0 1 {name=l9 lab=source}
C {lab_pin.sym} 480 0 0 0 {name=l10 lab=inm}
C {lab_pin.sym} 520 30 0 1 {name=l11 lab=outp}
C {lab_pin.sym} 520 0 0 1 {name=l12 lab=source}
T {matches M2, own n-well on source} 560 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 120 200 0 0 {name=R1 W=1 L=100 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 120 170 0 1 {name=l101 lab=outm}
C {lab_pin.sym} 120 230 0 1 {name=l102 lab=loadm1}
C {lab_pin.sym} 100 200 0 0 {name=l103 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 120 300 0 0 {name=R2 W=1 L=100 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 120 270 0 1 {name=l104 lab=loadm1}
C {lab_pin.sym} 120 330 0 1 {name=l105 lab=loadm2}
C {lab_pin.sym} 100 300 0 0 {name=l106 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 120 400 0 0 {name=R3 W=1 L=100 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 120 370 0 1 {name=l107 lab=loadm2}
C {lab_pin.sym} 120 430 0 1 {name=l108 lab=loadm3}
C {lab_pin.sym} 100 400 0 0 {name=l109 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 120 500 0 0 {name=R4 W=1 L=100 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 120 470 0 1 {name=l110 lab=loadm3}
C {lab_pin.sym} 120 530 0 1 {name=l111 lab=loadm4}
C {lab_pin.sym} 100 500 0 0 {name=l112 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 120 600 0 0 {name=R5 W=1 L=100 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 120 570 0 1 {name=l113 lab=loadm4}
C {lab_pin.sym} 120 630 0 1 {name=l114 lab=foot_m}
C {lab_pin.sym} 100 600 0 0 {name=l115 lab=vss}
T {load, 5 units of 33 kohm. At 5 uA the outputs sit near 0.83 V, which sets the gain near 12 at tt and keeps the latch's NMOS inputs well on. A sixth unit would push the pair out of saturation once the tail, a copy of the loop current, passes about 13 uA, and calibrations to a smaller resistor need that} -300 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 520 200 0 0 {name=R7 W=1 L=100 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 520 170 0 1 {name=l119 lab=outp}
C {lab_pin.sym} 520 230 0 1 {name=l120 lab=loadp1}
C {lab_pin.sym} 500 200 0 0 {name=l121 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 520 300 0 0 {name=R8 W=1 L=100 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 520 270 0 1 {name=l122 lab=loadp1}
C {lab_pin.sym} 520 330 0 1 {name=l123 lab=loadp2}
C {lab_pin.sym} 500 300 0 0 {name=l124 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 520 400 0 0 {name=R9 W=1 L=100 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 520 370 0 1 {name=l125 lab=loadp2}
C {lab_pin.sym} 520 430 0 1 {name=l126 lab=loadp3}
C {lab_pin.sym} 500 400 0 0 {name=l127 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 520 500 0 0 {name=R10 W=1 L=100 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 520 470 0 1 {name=l128 lab=loadp3}
C {lab_pin.sym} 520 530 0 1 {name=l129 lab=loadp4}
C {lab_pin.sym} 500 500 0 0 {name=l130 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 520 600 0 0 {name=R11 W=1 L=100 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 520 570 0 1 {name=l131 lab=loadp4}
C {lab_pin.sym} 520 630 0 1 {name=l132 lab=foot_p}
C {lab_pin.sym} 500 600 0 0 {name=l133 lab=vss}
T {matches R1 to R5} 560 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 120 1000 0 0 {name=M4 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 140 970 0 1 {name=l37 lab=foot_m}
C {lab_pin.sym} 100 1000 0 0 {name=l38 lab=cal_soft}
C {lab_pin.sym} 140 1030 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 140 1000 0 1 {name=l40 lab=vss}
T {load switch, 1/0.15, under 2 kohm against the string's 165 kohm. cal_soft ramps over microseconds and the load string sets the current as the switch closes, so the tail's channel charge reaches pg over microseconds rather than at once} -300 1060 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 1000 0 0 {name=M5 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 970 0 1 {name=l41 lab=foot_p}
C {lab_pin.sym} 500 1000 0 0 {name=l42 lab=cal_soft}
C {lab_pin.sym} 540 1030 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 540 1000 0 1 {name=l44 lab=vss}
T {matches M4} 560 1060 0 0 0.2 0.2 {}
