v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -700 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -700 -360 0 0 {name=p2 lab=vss}
C {iopin.sym} -700 -320 0 0 {name=p3 lab=pg}
C {iopin.sym} -700 -280 0 0 {name=p4 lab=pc}
C {ipin.sym} -700 -240 0 0 {name=p5 lab=cal_soft}
C {opin.sym} -700 -200 0 0 {name=p6 lab=iout0}
C {opin.sym} -700 -160 0 0 {name=p7 lab=iout1}
C {opin.sym} -700 -120 0 0 {name=p8 lab=iout2}
C {opin.sym} -700 -80 0 0 {name=p9 lab=iout3}
C {opin.sym} -700 -40 0 0 {name=p10 lab=iout4}
C {opin.sym} -700 0 0 0 {name=p11 lab=iout5}
C {opin.sym} -700 40 0 0 {name=p12 lab=iout6}
C {opin.sym} -700 80 0 0 {name=p13 lab=iout7}
C {opin.sym} -700 120 0 0 {name=p14 lab=ical}
T {Output copies} -20 -300 0 0 0.3 0.3 {}
T {M1 to M17, odd: 240/3 on pg like P2, so W/L 80 holds V_SG near 1.10 V at ss_cold, and 720 um2 of gate each for copy mismatch} -20 -250 0 0 0.2 0.2 {}
T {The layout draws each copy as 16 fingers of 15/3 to meet the latch-up rule, and LVS merges them back into one device} -20 -220 0 0 0.2 0.2 {}
T {M2 to M18, even: 60/1 cascodes like P2c, on pc} -20 -190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1 L=3 W=240 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=pg}
C {lab_pin.sym} 20 0 0 1 {name=l3 lab=vdd}
N 20 30 20 110 {lab=s0}
C {lab_pin.sym} 20 70 0 1 {name=l4 lab=s0}
C {sky130_fd_pr/pfet_01v8.sym} 0 140 0 0 {name=M2 L=1 W=60 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 140 0 0 {name=l5 lab=pc}
C {lab_pin.sym} 20 140 0 1 {name=l6 lab=vdd}
C {lab_pin.sym} 20 170 0 1 {name=l7 lab=iout0}
C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=M3 L=3 W=240 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l8 lab=vdd}
C {lab_pin.sym} 280 0 0 0 {name=l9 lab=pg}
C {lab_pin.sym} 320 0 0 1 {name=l10 lab=vdd}
N 320 30 320 110 {lab=s1}
C {lab_pin.sym} 320 70 0 1 {name=l11 lab=s1}
C {sky130_fd_pr/pfet_01v8.sym} 300 140 0 0 {name=M4 L=1 W=60 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 140 0 0 {name=l12 lab=pc}
C {lab_pin.sym} 320 140 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} 320 170 0 1 {name=l14 lab=iout1}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=M5 L=3 W=240 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} 580 0 0 0 {name=l16 lab=pg}
C {lab_pin.sym} 620 0 0 1 {name=l17 lab=vdd}
N 620 30 620 110 {lab=s2}
C {lab_pin.sym} 620 70 0 1 {name=l18 lab=s2}
C {sky130_fd_pr/pfet_01v8.sym} 600 140 0 0 {name=M6 L=1 W=60 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 140 0 0 {name=l19 lab=pc}
C {lab_pin.sym} 620 140 0 1 {name=l20 lab=vdd}
C {lab_pin.sym} 620 170 0 1 {name=l21 lab=iout2}
C {sky130_fd_pr/pfet_01v8.sym} 900 0 0 0 {name=M7 L=3 W=240 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -30 0 1 {name=l22 lab=vdd}
C {lab_pin.sym} 880 0 0 0 {name=l23 lab=pg}
C {lab_pin.sym} 920 0 0 1 {name=l24 lab=vdd}
N 920 30 920 110 {lab=s3}
C {lab_pin.sym} 920 70 0 1 {name=l25 lab=s3}
C {sky130_fd_pr/pfet_01v8.sym} 900 140 0 0 {name=M8 L=1 W=60 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 880 140 0 0 {name=l26 lab=pc}
C {lab_pin.sym} 920 140 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 920 170 0 1 {name=l28 lab=iout3}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=M9 L=3 W=240 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} 1180 0 0 0 {name=l30 lab=pg}
C {lab_pin.sym} 1220 0 0 1 {name=l31 lab=vdd}
N 1220 30 1220 110 {lab=s4}
C {lab_pin.sym} 1220 70 0 1 {name=l32 lab=s4}
C {sky130_fd_pr/pfet_01v8.sym} 1200 140 0 0 {name=M10 L=1 W=60 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 140 0 0 {name=l33 lab=pc}
C {lab_pin.sym} 1220 140 0 1 {name=l34 lab=vdd}
C {lab_pin.sym} 1220 170 0 1 {name=l35 lab=iout4}
C {sky130_fd_pr/pfet_01v8.sym} 1500 0 0 0 {name=M11 L=3 W=240 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 1 {name=l36 lab=vdd}
C {lab_pin.sym} 1480 0 0 0 {name=l37 lab=pg}
C {lab_pin.sym} 1520 0 0 1 {name=l38 lab=vdd}
N 1520 30 1520 110 {lab=s5}
C {lab_pin.sym} 1520 70 0 1 {name=l39 lab=s5}
C {sky130_fd_pr/pfet_01v8.sym} 1500 140 0 0 {name=M12 L=1 W=60 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 140 0 0 {name=l40 lab=pc}
C {lab_pin.sym} 1520 140 0 1 {name=l41 lab=vdd}
C {lab_pin.sym} 1520 170 0 1 {name=l42 lab=iout5}
C {sky130_fd_pr/pfet_01v8.sym} 1800 0 0 0 {name=M13 L=3 W=240 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 1 {name=l43 lab=vdd}
C {lab_pin.sym} 1780 0 0 0 {name=l44 lab=pg}
C {lab_pin.sym} 1820 0 0 1 {name=l45 lab=vdd}
N 1820 30 1820 110 {lab=s6}
C {lab_pin.sym} 1820 70 0 1 {name=l46 lab=s6}
C {sky130_fd_pr/pfet_01v8.sym} 1800 140 0 0 {name=M14 L=1 W=60 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 140 0 0 {name=l47 lab=pc}
C {lab_pin.sym} 1820 140 0 1 {name=l48 lab=vdd}
C {lab_pin.sym} 1820 170 0 1 {name=l49 lab=iout6}
C {sky130_fd_pr/pfet_01v8.sym} 2100 0 0 0 {name=M15 L=3 W=240 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 -30 0 1 {name=l50 lab=vdd}
C {lab_pin.sym} 2080 0 0 0 {name=l51 lab=pg}
C {lab_pin.sym} 2120 0 0 1 {name=l52 lab=vdd}
N 2120 30 2120 110 {lab=s7}
C {lab_pin.sym} 2120 70 0 1 {name=l53 lab=s7}
C {sky130_fd_pr/pfet_01v8.sym} 2100 140 0 0 {name=M16 L=1 W=60 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2080 140 0 0 {name=l54 lab=pc}
C {lab_pin.sym} 2120 140 0 1 {name=l55 lab=vdd}
C {lab_pin.sym} 2120 170 0 1 {name=l56 lab=iout7}
C {sky130_fd_pr/pfet_01v8.sym} 2400 0 0 0 {name=M17 L=3 W=240 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 -30 0 1 {name=l57 lab=vdd}
C {lab_pin.sym} 2380 0 0 0 {name=l58 lab=pg}
C {lab_pin.sym} 2420 0 0 1 {name=l59 lab=vdd}
N 2420 30 2420 110 {lab=s8}
C {lab_pin.sym} 2420 70 0 1 {name=l60 lab=s8}
C {sky130_fd_pr/pfet_01v8.sym} 2400 140 0 0 {name=M18 L=1 W=60 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2380 140 0 0 {name=l61 lab=pc}
C {lab_pin.sym} 2420 140 0 1 {name=l62 lab=vdd}
C {lab_pin.sym} 2420 170 0 1 {name=l63 lab=ical_sw}
T {ical switch} 2780 -300 0 0 0.3 0.3 {}
T {M19 joins ical to its pin while cal_soft is high. Every gate stays on pg or pc, so switching ical moves no gate charge onto them} 2780 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 140 0 0 {name=M19 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2780 140 0 0 {name=l64 lab=cal_soft}
C {lab_pin.sym} 2820 140 0 1 {name=l65 lab=vss}
C {lab_pin.sym} 2820 170 0 1 {name=l66 lab=ical}
T {M19: 1/0.15 NMOS, since the pin sits near 0.5 V. With rext's 50 kohm below it, ical fades in and out as cal_soft ramps through about 0.6 to 1.1 V} 2880 120 0 0 0.2 0.2 {}
C {lab_pin.sym} 2820 110 0 1 {name=l67 lab=ical_sw}
