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
C {ipin.sym} -400 -240 0 0 {name=p5 lab=clk_buf}
C {ipin.sym} -400 -200 0 0 {name=p6 lab=cal_en}
C {opin.sym} -400 -160 0 0 {name=p7 lab=cmp}
T {clock gate, clk_buf AND cal_en, holds the latch in reset while cal_en is low} 0 -520 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 -400 0 0 {name=M1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 -430 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 80 -400 0 0 {name=l2 lab=clk_buf}
C {lab_pin.sym} 120 -370 0 1 {name=l3 lab=clk_bar}
C {lab_pin.sym} 120 -400 0 1 {name=l4 lab=vdd}
T {NAND2 at standard-cell size} 160 -470 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -400 0 0 {name=M2 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -430 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} 280 -400 0 0 {name=l6 lab=cal_en}
C {lab_pin.sym} 320 -370 0 1 {name=l7 lab=clk_bar}
C {lab_pin.sym} 320 -400 0 1 {name=l8 lab=vdd}
T {NAND2} 360 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 -200 0 0 {name=M3 L=0.15 W=0.65 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 -230 0 1 {name=l9 lab=clk_bar}
C {lab_pin.sym} 80 -200 0 0 {name=l10 lab=clk_buf}
C {lab_pin.sym} 120 -170 0 1 {name=l11 lab=gate_mid}
C {lab_pin.sym} 120 -200 0 1 {name=l12 lab=vss}
T {NAND2} 160 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 -100 0 0 {name=M4 L=0.15 W=0.65 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 -130 0 1 {name=l13 lab=gate_mid}
C {lab_pin.sym} 80 -100 0 0 {name=l14 lab=cal_en}
C {lab_pin.sym} 120 -70 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 120 -100 0 1 {name=l16 lab=vss}
T {NAND2} 160 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 -400 0 0 {name=M5 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 -430 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 480 -400 0 0 {name=l18 lab=clk_bar}
C {lab_pin.sym} 520 -370 0 1 {name=l19 lab=clk_int}
C {lab_pin.sym} 520 -400 0 1 {name=l20 lab=vdd}
T {drives the tail and four precharge gates, about 6 um of gate} 560 -470 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 -200 0 0 {name=M6 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 -230 0 1 {name=l21 lab=clk_int}
C {lab_pin.sym} 480 -200 0 0 {name=l22 lab=clk_bar}
C {lab_pin.sym} 520 -170 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 520 -200 0 1 {name=l24 lab=vss}
T {half the PMOS width} 560 -210 0 0 0.2 0.2 {}
T {StrongARM, evaluates while clk_int is high} 700 -520 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 400 0 0 {name=M7 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 370 0 1 {name=l25 lab=tail}
C {lab_pin.sym} 980 400 0 0 {name=l26 lab=clk_int}
C {lab_pin.sym} 1020 430 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 1020 400 0 1 {name=l28 lab=vss}
T {tail switch, wide enough that the pair sets the current} 1060 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 200 0 0 {name=M8 L=0.5 W=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 170 0 1 {name=l29 lab=drain_p}
C {lab_pin.sym} 880 200 0 0 {name=l30 lab=inp}
C {lab_pin.sym} 920 230 0 1 {name=l31 lab=tail}
C {lab_pin.sym} 920 200 0 1 {name=l32 lab=vss}
T {input, 2 um2 for about 3.4 mV sigma across the pair, about 0.2 mV after the preamp's gain} 560 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 200 0 0 {name=M9 L=0.5 W=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 170 0 1 {name=l33 lab=drain_m}
C {lab_pin.sym} 1080 200 0 0 {name=l34 lab=inm}
C {lab_pin.sym} 1120 230 0 1 {name=l35 lab=tail}
C {lab_pin.sym} 1120 200 0 1 {name=l36 lab=vss}
T {matches M8} 1160 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=M10 L=0.3 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -30 0 1 {name=l37 lab=set_bar}
C {lab_pin.sym} 880 0 0 0 {name=l38 lab=reset_bar}
C {lab_pin.sym} 920 30 0 1 {name=l39 lab=drain_p}
C {lab_pin.sym} 920 0 0 1 {name=l40 lab=vss}
T {cross-coupled NMOS, L = 0.3 to trim its share of the offset} 560 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 0 0 0 {name=M11 L=0.3 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 -30 0 1 {name=l41 lab=reset_bar}
C {lab_pin.sym} 1080 0 0 0 {name=l42 lab=set_bar}
C {lab_pin.sym} 1120 30 0 1 {name=l43 lab=drain_m}
C {lab_pin.sym} 1120 0 0 1 {name=l44 lab=vss}
T {matches M10} 1160 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 -200 0 0 {name=M12 L=0.3 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -230 0 1 {name=l45 lab=vdd}
C {lab_pin.sym} 880 -200 0 0 {name=l46 lab=reset_bar}
C {lab_pin.sym} 920 -170 0 1 {name=l47 lab=set_bar}
C {lab_pin.sym} 920 -200 0 1 {name=l48 lab=vdd}
T {cross-coupled PMOS} 760 -270 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -200 0 0 {name=M13 L=0.3 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 -230 0 1 {name=l49 lab=vdd}
C {lab_pin.sym} 1080 -200 0 0 {name=l50 lab=set_bar}
C {lab_pin.sym} 1120 -170 0 1 {name=l51 lab=reset_bar}
C {lab_pin.sym} 1120 -200 0 1 {name=l52 lab=vdd}
T {matches M12} 1160 -270 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 -200 0 0 {name=M14 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 -230 0 1 {name=l53 lab=vdd}
C {lab_pin.sym} 680 -200 0 0 {name=l54 lab=clk_int}
C {lab_pin.sym} 720 -170 0 1 {name=l55 lab=set_bar}
C {lab_pin.sym} 720 -200 0 1 {name=l56 lab=vdd}
T {precharge, resets well inside the 5 us low phase} 560 -330 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -200 0 0 {name=M15 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 -230 0 1 {name=l57 lab=vdd}
C {lab_pin.sym} 1280 -200 0 0 {name=l58 lab=clk_int}
C {lab_pin.sym} 1320 -170 0 1 {name=l59 lab=reset_bar}
C {lab_pin.sym} 1320 -200 0 1 {name=l60 lab=vdd}
T {precharge} 1360 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 100 0 0 {name=M16 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 70 0 1 {name=l61 lab=vdd}
C {lab_pin.sym} 680 100 0 0 {name=l62 lab=clk_int}
C {lab_pin.sym} 720 130 0 1 {name=l63 lab=drain_p}
C {lab_pin.sym} 720 100 0 1 {name=l64 lab=vdd}
T {precharge of the pair's drains, so no old decision is remembered} 480 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 100 0 0 {name=M17 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 70 0 1 {name=l65 lab=vdd}
C {lab_pin.sym} 1280 100 0 0 {name=l66 lab=clk_int}
C {lab_pin.sym} 1320 130 0 1 {name=l67 lab=drain_m}
C {lab_pin.sym} 1320 100 0 1 {name=l68 lab=vdd}
T {precharge} 1360 90 0 0 0.2 0.2 {}
T {Inverters buffer set_bar and reset_bar, so the StrongARM sees the same load whatever state the SR latch holds} 1700 -620 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 -200 0 0 {name=M18 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 -230 0 1 {name=l69 lab=vdd}
C {lab_pin.sym} 1680 -200 0 0 {name=l70 lab=set_bar}
C {lab_pin.sym} 1720 -170 0 1 {name=l71 lab=set}
C {lab_pin.sym} 1720 -200 0 1 {name=l72 lab=vdd}
T {buffer, matches M20} 1760 -280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 0 0 0 {name=M19 L=0.15 W=0.65 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 -30 0 1 {name=l73 lab=set}
C {lab_pin.sym} 1680 0 0 0 {name=l74 lab=set_bar}
C {lab_pin.sym} 1720 30 0 1 {name=l75 lab=vss}
C {lab_pin.sym} 1720 0 0 1 {name=l76 lab=vss}
T {buffer, matches M21} 1760 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1900 -200 0 0 {name=M20 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 -230 0 1 {name=l77 lab=vdd}
C {lab_pin.sym} 1880 -200 0 0 {name=l78 lab=reset_bar}
C {lab_pin.sym} 1920 -170 0 1 {name=l79 lab=reset}
C {lab_pin.sym} 1920 -200 0 1 {name=l80 lab=vdd}
T {buffer} 1960 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 0 0 0 {name=M21 L=0.15 W=0.65 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 -30 0 1 {name=l81 lab=reset}
C {lab_pin.sym} 1880 0 0 0 {name=l82 lab=reset_bar}
C {lab_pin.sym} 1920 30 0 1 {name=l83 lab=vss}
C {lab_pin.sym} 1920 0 0 1 {name=l84 lab=vss}
T {buffer} 1960 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 -200 0 0 {name=M22 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 -230 0 1 {name=l85 lab=vdd}
C {lab_pin.sym} 2080 -200 0 0 {name=l86 lab=cal_en}
C {lab_pin.sym} 2120 -170 0 1 {name=l87 lab=cal_off}
C {lab_pin.sym} 2120 -200 0 1 {name=l88 lab=vdd}
T {clear for the SR latch} 2160 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 0 0 0 {name=M23 L=0.15 W=0.65 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 -30 0 1 {name=l89 lab=cal_off}
C {lab_pin.sym} 2080 0 0 0 {name=l90 lab=cal_en}
C {lab_pin.sym} 2120 30 0 1 {name=l91 lab=vss}
C {lab_pin.sym} 2120 0 0 1 {name=l92 lab=vss}
T {clear} 2160 -10 0 0 0.2 0.2 {}
T {q = NOR3(reset, q_bar, cal_off)} 2300 -520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2300 -400 0 0 {name=M24 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 -430 0 1 {name=l93 lab=vdd}
C {lab_pin.sym} 2280 -400 0 0 {name=l94 lab=cal_off}
C {lab_pin.sym} 2320 -370 0 1 {name=l95 lab=q_stack1}
C {lab_pin.sym} 2320 -400 0 1 {name=l96 lab=vdd}
T {three in series, so twice the width} 2360 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2300 -300 0 0 {name=M25 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 -330 0 1 {name=l97 lab=q_stack1}
C {lab_pin.sym} 2280 -300 0 0 {name=l98 lab=q_bar}
C {lab_pin.sym} 2320 -270 0 1 {name=l99 lab=q_stack2}
C {lab_pin.sym} 2320 -300 0 1 {name=l100 lab=vdd}
T {NOR3} 2360 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2300 -200 0 0 {name=M26 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 -230 0 1 {name=l101 lab=q_stack2}
C {lab_pin.sym} 2280 -200 0 0 {name=l102 lab=reset}
C {lab_pin.sym} 2320 -170 0 1 {name=l103 lab=q}
C {lab_pin.sym} 2320 -200 0 1 {name=l104 lab=vdd}
T {NOR3, reset next to the output like set in M31} 2360 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 0 0 0 {name=M27 L=0.15 W=0.65 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 -30 0 1 {name=l105 lab=q}
C {lab_pin.sym} 2280 0 0 0 {name=l106 lab=reset}
C {lab_pin.sym} 2320 30 0 1 {name=l107 lab=vss}
C {lab_pin.sym} 2320 0 0 1 {name=l108 lab=vss}
T {NOR3} 2360 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2500 0 0 0 {name=M28 L=0.15 W=0.65 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2520 -30 0 1 {name=l109 lab=q}
C {lab_pin.sym} 2480 0 0 0 {name=l110 lab=q_bar}
C {lab_pin.sym} 2520 30 0 1 {name=l111 lab=vss}
C {lab_pin.sym} 2520 0 0 1 {name=l112 lab=vss}
T {NOR3} 2560 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 0 0 0 {name=M29 L=0.15 W=0.65 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2720 -30 0 1 {name=l113 lab=q}
C {lab_pin.sym} 2680 0 0 0 {name=l114 lab=cal_off}
C {lab_pin.sym} 2720 30 0 1 {name=l115 lab=vss}
C {lab_pin.sym} 2720 0 0 1 {name=l116 lab=vss}
T {NOR3} 2760 -10 0 0 0.2 0.2 {}
T {q_bar = NOR2(set, q)} 2900 -520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2900 -300 0 0 {name=M30 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2920 -330 0 1 {name=l117 lab=vdd}
C {lab_pin.sym} 2880 -300 0 0 {name=l118 lab=q}
C {lab_pin.sym} 2920 -270 0 1 {name=l119 lab=q_bar_stack}
C {lab_pin.sym} 2920 -300 0 1 {name=l120 lab=vdd}
T {NOR2} 2960 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2900 -200 0 0 {name=M31 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2920 -230 0 1 {name=l121 lab=q_bar_stack}
C {lab_pin.sym} 2880 -200 0 0 {name=l122 lab=set}
C {lab_pin.sym} 2920 -170 0 1 {name=l123 lab=q_bar}
C {lab_pin.sym} 2920 -200 0 1 {name=l124 lab=vdd}
T {NOR2, same load on set as M26 on reset} 2960 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2900 0 0 0 {name=M32 L=0.15 W=0.65 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2920 -30 0 1 {name=l125 lab=q_bar}
C {lab_pin.sym} 2880 0 0 0 {name=l126 lab=set}
C {lab_pin.sym} 2920 30 0 1 {name=l127 lab=vss}
C {lab_pin.sym} 2920 0 0 1 {name=l128 lab=vss}
T {NOR2} 2960 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3100 0 0 0 {name=M33 L=0.15 W=0.65 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3120 -30 0 1 {name=l129 lab=q_bar}
C {lab_pin.sym} 3080 0 0 0 {name=l130 lab=q}
C {lab_pin.sym} 3120 30 0 1 {name=l131 lab=vss}
C {lab_pin.sym} 3120 0 0 1 {name=l132 lab=vss}
T {NOR2} 3160 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3300 -200 0 0 {name=M34 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3320 -230 0 1 {name=l133 lab=vdd}
C {lab_pin.sym} 3280 -200 0 0 {name=l134 lab=q_bar}
C {lab_pin.sym} 3320 -170 0 1 {name=l135 lab=cmp}
C {lab_pin.sym} 3320 -200 0 1 {name=l136 lab=vdd}
T {output inverter, keeps the load on cmp off the latch} 3360 -280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3300 0 0 0 {name=M35 L=0.15 W=0.65 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3320 -30 0 1 {name=l137 lab=cmp}
C {lab_pin.sym} 3280 0 0 0 {name=l138 lab=q_bar}
C {lab_pin.sym} 3320 30 0 1 {name=l139 lab=vss}
C {lab_pin.sym} 3320 0 0 1 {name=l140 lab=vss}
T {output inverter} 3360 -10 0 0 0.2 0.2 {}
