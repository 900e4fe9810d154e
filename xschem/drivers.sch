v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -900 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -900 -360 0 0 {name=p2 lab=vss}
C {ipin.sym} -900 -320 0 0 {name=p3 lab=clk_in}
C {opin.sym} -900 -280 0 0 {name=p4 lab=clk_buf}
C {ipin.sym} -900 -240 0 0 {name=p5 lab=cal_en_in}
C {opin.sym} -900 -200 0 0 {name=p6 lab=cal_en}
C {ipin.sym} -900 -160 0 0 {name=p7 lab=code_in0}
C {ipin.sym} -900 -120 0 0 {name=p8 lab=code_in1}
C {ipin.sym} -900 -80 0 0 {name=p9 lab=code_in2}
C {ipin.sym} -900 -40 0 0 {name=p10 lab=code_in3}
C {ipin.sym} -900 0 0 0 {name=p11 lab=code_in4}
C {ipin.sym} -900 40 0 0 {name=p12 lab=code_in5}
C {ipin.sym} -900 80 0 0 {name=p13 lab=code_in6}
C {opin.sym} -900 120 0 0 {name=p14 lab=code0}
C {opin.sym} -900 160 0 0 {name=p15 lab=code1}
C {opin.sym} -900 200 0 0 {name=p16 lab=code2}
C {opin.sym} -900 240 0 0 {name=p17 lab=code3}
C {opin.sym} -900 280 0 0 {name=p18 lab=code4}
C {opin.sym} -900 320 0 0 {name=p19 lab=code5}
C {opin.sym} -900 360 0 0 {name=p20 lab=code6}
C {ipin.sym} -900 400 0 0 {name=p21 lab=ready_in}
C {opin.sym} -900 440 0 0 {name=p22 lab=ready}
C {ipin.sym} -900 480 0 0 {name=p23 lab=cmp}
C {opin.sym} -900 520 0 0 {name=p24 lab=cmp_out}
C {ipin.sym} -900 560 0 0 {name=p25 lab=run}
C {opin.sym} -900 600 0 0 {name=p26 lab=run_out}
C {ipin.sym} -900 640 0 0 {name=p27 lab=por_n}
C {opin.sym} -900 680 0 0 {name=p28 lab=por_n_out}
C {ipin.sym} -900 720 0 0 {name=p29 lab=vdd_ok}
C {opin.sym} -900 760 0 0 {name=p30 lab=vdd_ok_out}
C {ipin.sym} -900 800 0 0 {name=p31 lab=vdd_high}
C {opin.sym} -900 840 0 0 {name=p32 lab=vdd_high_out}
T {Buffers between the logic and the analog blocks} -380 -400 0 0 0.3 0.3 {}
T {Each net that crosses passes two inverters, so it keeps its level} -380 -350 0 0 0.2 0.2 {}
T {Input inverter 0.64/0.42, the first stage of sky130_fd_sc_hd__buf_2. Output inverter 1/0.65, the size of sky130_fd_sc_hd__inv_1. Every device is 0.15 long, and the PMOS are pfet_01v8 where the cells use hvt} -380 -320 0 0 0.2 0.2 {}
T {input inverter} -20 -160 0 0 0.3 0.3 {}
T {output inverter} 380 -160 0 0 0.3 0.3 {}
T {clk} -380 30 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1 L=0.15 W=0.64 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 20 30 0 1 {name=l2 lab=clk_buf_bar}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=clk_in}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=M2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 70 0 1 {name=l5 lab=clk_buf_bar}
C {lab_pin.sym} 20 130 0 1 {name=l6 lab=vss}
C {lab_pin.sym} -20 100 0 0 {name=l7 lab=clk_in}
C {lab_pin.sym} 20 100 0 1 {name=l8 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=M3 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 420 30 0 1 {name=l10 lab=clk_buf}
C {lab_pin.sym} 380 0 0 0 {name=l11 lab=clk_buf_bar}
C {lab_pin.sym} 420 0 0 1 {name=l12 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 100 0 0 {name=M4 L=0.15 W=0.65 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 70 0 1 {name=l13 lab=clk_buf}
C {lab_pin.sym} 420 130 0 1 {name=l14 lab=vss}
C {lab_pin.sym} 380 100 0 0 {name=l15 lab=clk_buf_bar}
C {lab_pin.sym} 420 100 0 1 {name=l16 lab=vss}
T {cal_en} -380 330 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 300 0 0 {name=M5 L=0.15 W=0.64 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 20 330 0 1 {name=l18 lab=cal_en_bar}
C {lab_pin.sym} -20 300 0 0 {name=l19 lab=cal_en_in}
C {lab_pin.sym} 20 300 0 1 {name=l20 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=M6 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l21 lab=cal_en_bar}
C {lab_pin.sym} 20 430 0 1 {name=l22 lab=vss}
C {lab_pin.sym} -20 400 0 0 {name=l23 lab=cal_en_in}
C {lab_pin.sym} 20 400 0 1 {name=l24 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 300 0 0 {name=M7 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 270 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 420 330 0 1 {name=l26 lab=cal_en}
C {lab_pin.sym} 380 300 0 0 {name=l27 lab=cal_en_bar}
C {lab_pin.sym} 420 300 0 1 {name=l28 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 400 0 0 {name=M8 L=0.15 W=0.65 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 370 0 1 {name=l29 lab=cal_en}
C {lab_pin.sym} 420 430 0 1 {name=l30 lab=vss}
C {lab_pin.sym} 380 400 0 0 {name=l31 lab=cal_en_bar}
C {lab_pin.sym} 420 400 0 1 {name=l32 lab=vss}
T {code0} -380 630 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=M9 L=0.15 W=0.64 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 20 630 0 1 {name=l34 lab=code0_bar}
C {lab_pin.sym} -20 600 0 0 {name=l35 lab=code_in0}
C {lab_pin.sym} 20 600 0 1 {name=l36 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 700 0 0 {name=M10 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 670 0 1 {name=l37 lab=code0_bar}
C {lab_pin.sym} 20 730 0 1 {name=l38 lab=vss}
C {lab_pin.sym} -20 700 0 0 {name=l39 lab=code_in0}
C {lab_pin.sym} 20 700 0 1 {name=l40 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 600 0 0 {name=M11 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 570 0 1 {name=l41 lab=vdd}
C {lab_pin.sym} 420 630 0 1 {name=l42 lab=code0}
C {lab_pin.sym} 380 600 0 0 {name=l43 lab=code0_bar}
C {lab_pin.sym} 420 600 0 1 {name=l44 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 700 0 0 {name=M12 L=0.15 W=0.65 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 670 0 1 {name=l45 lab=code0}
C {lab_pin.sym} 420 730 0 1 {name=l46 lab=vss}
C {lab_pin.sym} 380 700 0 0 {name=l47 lab=code0_bar}
C {lab_pin.sym} 420 700 0 1 {name=l48 lab=vss}
T {code1} -380 930 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 900 0 0 {name=M13 L=0.15 W=0.64 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 870 0 1 {name=l49 lab=vdd}
C {lab_pin.sym} 20 930 0 1 {name=l50 lab=code1_bar}
C {lab_pin.sym} -20 900 0 0 {name=l51 lab=code_in1}
C {lab_pin.sym} 20 900 0 1 {name=l52 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 1000 0 0 {name=M14 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 970 0 1 {name=l53 lab=code1_bar}
C {lab_pin.sym} 20 1030 0 1 {name=l54 lab=vss}
C {lab_pin.sym} -20 1000 0 0 {name=l55 lab=code_in1}
C {lab_pin.sym} 20 1000 0 1 {name=l56 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 900 0 0 {name=M15 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 870 0 1 {name=l57 lab=vdd}
C {lab_pin.sym} 420 930 0 1 {name=l58 lab=code1}
C {lab_pin.sym} 380 900 0 0 {name=l59 lab=code1_bar}
C {lab_pin.sym} 420 900 0 1 {name=l60 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 1000 0 0 {name=M16 L=0.15 W=0.65 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 970 0 1 {name=l61 lab=code1}
C {lab_pin.sym} 420 1030 0 1 {name=l62 lab=vss}
C {lab_pin.sym} 380 1000 0 0 {name=l63 lab=code1_bar}
C {lab_pin.sym} 420 1000 0 1 {name=l64 lab=vss}
T {code2} -380 1230 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1200 0 0 {name=M17 L=0.15 W=0.64 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1170 0 1 {name=l65 lab=vdd}
C {lab_pin.sym} 20 1230 0 1 {name=l66 lab=code2_bar}
C {lab_pin.sym} -20 1200 0 0 {name=l67 lab=code_in2}
C {lab_pin.sym} 20 1200 0 1 {name=l68 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 1300 0 0 {name=M18 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1270 0 1 {name=l69 lab=code2_bar}
C {lab_pin.sym} 20 1330 0 1 {name=l70 lab=vss}
C {lab_pin.sym} -20 1300 0 0 {name=l71 lab=code_in2}
C {lab_pin.sym} 20 1300 0 1 {name=l72 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 1200 0 0 {name=M19 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1170 0 1 {name=l73 lab=vdd}
C {lab_pin.sym} 420 1230 0 1 {name=l74 lab=code2}
C {lab_pin.sym} 380 1200 0 0 {name=l75 lab=code2_bar}
C {lab_pin.sym} 420 1200 0 1 {name=l76 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 1300 0 0 {name=M20 L=0.15 W=0.65 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1270 0 1 {name=l77 lab=code2}
C {lab_pin.sym} 420 1330 0 1 {name=l78 lab=vss}
C {lab_pin.sym} 380 1300 0 0 {name=l79 lab=code2_bar}
C {lab_pin.sym} 420 1300 0 1 {name=l80 lab=vss}
T {code3} -380 1530 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1500 0 0 {name=M21 L=0.15 W=0.64 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1470 0 1 {name=l81 lab=vdd}
C {lab_pin.sym} 20 1530 0 1 {name=l82 lab=code3_bar}
C {lab_pin.sym} -20 1500 0 0 {name=l83 lab=code_in3}
C {lab_pin.sym} 20 1500 0 1 {name=l84 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 1600 0 0 {name=M22 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1570 0 1 {name=l85 lab=code3_bar}
C {lab_pin.sym} 20 1630 0 1 {name=l86 lab=vss}
C {lab_pin.sym} -20 1600 0 0 {name=l87 lab=code_in3}
C {lab_pin.sym} 20 1600 0 1 {name=l88 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 1500 0 0 {name=M23 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1470 0 1 {name=l89 lab=vdd}
C {lab_pin.sym} 420 1530 0 1 {name=l90 lab=code3}
C {lab_pin.sym} 380 1500 0 0 {name=l91 lab=code3_bar}
C {lab_pin.sym} 420 1500 0 1 {name=l92 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 1600 0 0 {name=M24 L=0.15 W=0.65 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1570 0 1 {name=l93 lab=code3}
C {lab_pin.sym} 420 1630 0 1 {name=l94 lab=vss}
C {lab_pin.sym} 380 1600 0 0 {name=l95 lab=code3_bar}
C {lab_pin.sym} 420 1600 0 1 {name=l96 lab=vss}
T {code4} -380 1830 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1800 0 0 {name=M25 L=0.15 W=0.64 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1770 0 1 {name=l97 lab=vdd}
C {lab_pin.sym} 20 1830 0 1 {name=l98 lab=code4_bar}
C {lab_pin.sym} -20 1800 0 0 {name=l99 lab=code_in4}
C {lab_pin.sym} 20 1800 0 1 {name=l100 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 1900 0 0 {name=M26 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1870 0 1 {name=l101 lab=code4_bar}
C {lab_pin.sym} 20 1930 0 1 {name=l102 lab=vss}
C {lab_pin.sym} -20 1900 0 0 {name=l103 lab=code_in4}
C {lab_pin.sym} 20 1900 0 1 {name=l104 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 1800 0 0 {name=M27 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1770 0 1 {name=l105 lab=vdd}
C {lab_pin.sym} 420 1830 0 1 {name=l106 lab=code4}
C {lab_pin.sym} 380 1800 0 0 {name=l107 lab=code4_bar}
C {lab_pin.sym} 420 1800 0 1 {name=l108 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 1900 0 0 {name=M28 L=0.15 W=0.65 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1870 0 1 {name=l109 lab=code4}
C {lab_pin.sym} 420 1930 0 1 {name=l110 lab=vss}
C {lab_pin.sym} 380 1900 0 0 {name=l111 lab=code4_bar}
C {lab_pin.sym} 420 1900 0 1 {name=l112 lab=vss}
T {code5} -380 2130 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2100 0 0 {name=M29 L=0.15 W=0.64 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2070 0 1 {name=l113 lab=vdd}
C {lab_pin.sym} 20 2130 0 1 {name=l114 lab=code5_bar}
C {lab_pin.sym} -20 2100 0 0 {name=l115 lab=code_in5}
C {lab_pin.sym} 20 2100 0 1 {name=l116 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 2200 0 0 {name=M30 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2170 0 1 {name=l117 lab=code5_bar}
C {lab_pin.sym} 20 2230 0 1 {name=l118 lab=vss}
C {lab_pin.sym} -20 2200 0 0 {name=l119 lab=code_in5}
C {lab_pin.sym} 20 2200 0 1 {name=l120 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 2100 0 0 {name=M31 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 2070 0 1 {name=l121 lab=vdd}
C {lab_pin.sym} 420 2130 0 1 {name=l122 lab=code5}
C {lab_pin.sym} 380 2100 0 0 {name=l123 lab=code5_bar}
C {lab_pin.sym} 420 2100 0 1 {name=l124 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 2200 0 0 {name=M32 L=0.15 W=0.65 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 2170 0 1 {name=l125 lab=code5}
C {lab_pin.sym} 420 2230 0 1 {name=l126 lab=vss}
C {lab_pin.sym} 380 2200 0 0 {name=l127 lab=code5_bar}
C {lab_pin.sym} 420 2200 0 1 {name=l128 lab=vss}
T {code6} -380 2430 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2400 0 0 {name=M33 L=0.15 W=0.64 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2370 0 1 {name=l129 lab=vdd}
C {lab_pin.sym} 20 2430 0 1 {name=l130 lab=code6_bar}
C {lab_pin.sym} -20 2400 0 0 {name=l131 lab=code_in6}
C {lab_pin.sym} 20 2400 0 1 {name=l132 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 2500 0 0 {name=M34 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2470 0 1 {name=l133 lab=code6_bar}
C {lab_pin.sym} 20 2530 0 1 {name=l134 lab=vss}
C {lab_pin.sym} -20 2500 0 0 {name=l135 lab=code_in6}
C {lab_pin.sym} 20 2500 0 1 {name=l136 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 2400 0 0 {name=M35 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 2370 0 1 {name=l137 lab=vdd}
C {lab_pin.sym} 420 2430 0 1 {name=l138 lab=code6}
C {lab_pin.sym} 380 2400 0 0 {name=l139 lab=code6_bar}
C {lab_pin.sym} 420 2400 0 1 {name=l140 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 2500 0 0 {name=M36 L=0.15 W=0.65 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 2470 0 1 {name=l141 lab=code6}
C {lab_pin.sym} 420 2530 0 1 {name=l142 lab=vss}
C {lab_pin.sym} 380 2500 0 0 {name=l143 lab=code6_bar}
C {lab_pin.sym} 420 2500 0 1 {name=l144 lab=vss}
T {ready} -380 2730 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2700 0 0 {name=M37 L=0.15 W=0.64 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2670 0 1 {name=l145 lab=vdd}
C {lab_pin.sym} 20 2730 0 1 {name=l146 lab=ready_bar}
C {lab_pin.sym} -20 2700 0 0 {name=l147 lab=ready_in}
C {lab_pin.sym} 20 2700 0 1 {name=l148 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 2800 0 0 {name=M38 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2770 0 1 {name=l149 lab=ready_bar}
C {lab_pin.sym} 20 2830 0 1 {name=l150 lab=vss}
C {lab_pin.sym} -20 2800 0 0 {name=l151 lab=ready_in}
C {lab_pin.sym} 20 2800 0 1 {name=l152 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 2700 0 0 {name=M39 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 2670 0 1 {name=l153 lab=vdd}
C {lab_pin.sym} 420 2730 0 1 {name=l154 lab=ready}
C {lab_pin.sym} 380 2700 0 0 {name=l155 lab=ready_bar}
C {lab_pin.sym} 420 2700 0 1 {name=l156 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 2800 0 0 {name=M40 L=0.15 W=0.65 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 2770 0 1 {name=l157 lab=ready}
C {lab_pin.sym} 420 2830 0 1 {name=l158 lab=vss}
C {lab_pin.sym} 380 2800 0 0 {name=l159 lab=ready_bar}
C {lab_pin.sym} 420 2800 0 1 {name=l160 lab=vss}
T {cmp} -380 3030 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 3000 0 0 {name=M41 L=0.15 W=0.64 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2970 0 1 {name=l161 lab=vdd}
C {lab_pin.sym} 20 3030 0 1 {name=l162 lab=cmp_out_bar}
C {lab_pin.sym} -20 3000 0 0 {name=l163 lab=cmp}
C {lab_pin.sym} 20 3000 0 1 {name=l164 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 3100 0 0 {name=M42 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 3070 0 1 {name=l165 lab=cmp_out_bar}
C {lab_pin.sym} 20 3130 0 1 {name=l166 lab=vss}
C {lab_pin.sym} -20 3100 0 0 {name=l167 lab=cmp}
C {lab_pin.sym} 20 3100 0 1 {name=l168 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 3000 0 0 {name=M43 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 2970 0 1 {name=l169 lab=vdd}
C {lab_pin.sym} 420 3030 0 1 {name=l170 lab=cmp_out}
C {lab_pin.sym} 380 3000 0 0 {name=l171 lab=cmp_out_bar}
C {lab_pin.sym} 420 3000 0 1 {name=l172 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 3100 0 0 {name=M44 L=0.15 W=0.65 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 3070 0 1 {name=l173 lab=cmp_out}
C {lab_pin.sym} 420 3130 0 1 {name=l174 lab=vss}
C {lab_pin.sym} 380 3100 0 0 {name=l175 lab=cmp_out_bar}
C {lab_pin.sym} 420 3100 0 1 {name=l176 lab=vss}
T {run} -380 3330 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 3300 0 0 {name=M45 L=0.15 W=0.64 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 3270 0 1 {name=l177 lab=vdd}
C {lab_pin.sym} 20 3330 0 1 {name=l178 lab=run_out_bar}
C {lab_pin.sym} -20 3300 0 0 {name=l179 lab=run}
C {lab_pin.sym} 20 3300 0 1 {name=l180 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 3400 0 0 {name=M46 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 3370 0 1 {name=l181 lab=run_out_bar}
C {lab_pin.sym} 20 3430 0 1 {name=l182 lab=vss}
C {lab_pin.sym} -20 3400 0 0 {name=l183 lab=run}
C {lab_pin.sym} 20 3400 0 1 {name=l184 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 3300 0 0 {name=M47 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 3270 0 1 {name=l185 lab=vdd}
C {lab_pin.sym} 420 3330 0 1 {name=l186 lab=run_out}
C {lab_pin.sym} 380 3300 0 0 {name=l187 lab=run_out_bar}
C {lab_pin.sym} 420 3300 0 1 {name=l188 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 3400 0 0 {name=M48 L=0.15 W=0.65 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 3370 0 1 {name=l189 lab=run_out}
C {lab_pin.sym} 420 3430 0 1 {name=l190 lab=vss}
C {lab_pin.sym} 380 3400 0 0 {name=l191 lab=run_out_bar}
C {lab_pin.sym} 420 3400 0 1 {name=l192 lab=vss}
T {por_n} -380 3630 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 3600 0 0 {name=M49 L=0.15 W=0.64 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 3570 0 1 {name=l193 lab=vdd}
C {lab_pin.sym} 20 3630 0 1 {name=l194 lab=por_n_out_bar}
C {lab_pin.sym} -20 3600 0 0 {name=l195 lab=por_n}
C {lab_pin.sym} 20 3600 0 1 {name=l196 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 3700 0 0 {name=M50 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 3670 0 1 {name=l197 lab=por_n_out_bar}
C {lab_pin.sym} 20 3730 0 1 {name=l198 lab=vss}
C {lab_pin.sym} -20 3700 0 0 {name=l199 lab=por_n}
C {lab_pin.sym} 20 3700 0 1 {name=l200 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 3600 0 0 {name=M51 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 3570 0 1 {name=l201 lab=vdd}
C {lab_pin.sym} 420 3630 0 1 {name=l202 lab=por_n_out}
C {lab_pin.sym} 380 3600 0 0 {name=l203 lab=por_n_out_bar}
C {lab_pin.sym} 420 3600 0 1 {name=l204 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 3700 0 0 {name=M52 L=0.15 W=0.65 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 3670 0 1 {name=l205 lab=por_n_out}
C {lab_pin.sym} 420 3730 0 1 {name=l206 lab=vss}
C {lab_pin.sym} 380 3700 0 0 {name=l207 lab=por_n_out_bar}
C {lab_pin.sym} 420 3700 0 1 {name=l208 lab=vss}
T {vdd_ok} -380 3930 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 3900 0 0 {name=M53 L=0.15 W=0.64 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 3870 0 1 {name=l209 lab=vdd}
C {lab_pin.sym} 20 3930 0 1 {name=l210 lab=vdd_ok_out_bar}
C {lab_pin.sym} -20 3900 0 0 {name=l211 lab=vdd_ok}
C {lab_pin.sym} 20 3900 0 1 {name=l212 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 4000 0 0 {name=M54 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 3970 0 1 {name=l213 lab=vdd_ok_out_bar}
C {lab_pin.sym} 20 4030 0 1 {name=l214 lab=vss}
C {lab_pin.sym} -20 4000 0 0 {name=l215 lab=vdd_ok}
C {lab_pin.sym} 20 4000 0 1 {name=l216 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 3900 0 0 {name=M55 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 3870 0 1 {name=l217 lab=vdd}
C {lab_pin.sym} 420 3930 0 1 {name=l218 lab=vdd_ok_out}
C {lab_pin.sym} 380 3900 0 0 {name=l219 lab=vdd_ok_out_bar}
C {lab_pin.sym} 420 3900 0 1 {name=l220 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 4000 0 0 {name=M56 L=0.15 W=0.65 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 3970 0 1 {name=l221 lab=vdd_ok_out}
C {lab_pin.sym} 420 4030 0 1 {name=l222 lab=vss}
C {lab_pin.sym} 380 4000 0 0 {name=l223 lab=vdd_ok_out_bar}
C {lab_pin.sym} 420 4000 0 1 {name=l224 lab=vss}
T {vdd_high} -380 4230 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 4200 0 0 {name=M57 L=0.15 W=0.64 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 4170 0 1 {name=l225 lab=vdd}
C {lab_pin.sym} 20 4230 0 1 {name=l226 lab=vdd_high_out_bar}
C {lab_pin.sym} -20 4200 0 0 {name=l227 lab=vdd_high}
C {lab_pin.sym} 20 4200 0 1 {name=l228 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 4300 0 0 {name=M58 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 4270 0 1 {name=l229 lab=vdd_high_out_bar}
C {lab_pin.sym} 20 4330 0 1 {name=l230 lab=vss}
C {lab_pin.sym} -20 4300 0 0 {name=l231 lab=vdd_high}
C {lab_pin.sym} 20 4300 0 1 {name=l232 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 4200 0 0 {name=M59 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 4170 0 1 {name=l233 lab=vdd}
C {lab_pin.sym} 420 4230 0 1 {name=l234 lab=vdd_high_out}
C {lab_pin.sym} 380 4200 0 0 {name=l235 lab=vdd_high_out_bar}
C {lab_pin.sym} 420 4200 0 1 {name=l236 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 4300 0 0 {name=M60 L=0.15 W=0.65 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 4270 0 1 {name=l237 lab=vdd_high_out}
C {lab_pin.sym} 420 4330 0 1 {name=l238 lab=vss}
C {lab_pin.sym} 380 4300 0 0 {name=l239 lab=vdd_high_out_bar}
C {lab_pin.sym} 420 4300 0 1 {name=l240 lab=vss}
