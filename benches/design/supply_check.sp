supply check: 1.98 V to 1.62 V step in 1 us, then slow ramps for both thresholds
.include $ROOT/spice/bias_loop.spice

vdd vdd 0 pwl(0 0 10u 1.98 60u 1.98 61u 1.62 120u 1.62 520u 1.22 920u 1.62 1000u 1.98)

* code 64 from the bench through the drivers' source impedance
vc6 c6 0 pwl(0 0 10u 1.98 60u 1.98 61u 1.62 120u 1.62 520u 1.22 920u 1.62 1000u 1.98)
r6 c6 code6 1k
r0 0 code0 1k
r1 0 code1 1k
r2 0 code2 1k
r3 0 code3 1k
r4 0 code4 1k
r5 0 code5 1k
rcal 0 cal_en 1k

xdut vdd 0 code0 code1 code2 code3 code4 code5 code6 cal_en run pg o0 o1 o2 o3 o4 o5 o6 o7 ical bias_loop

* next stage's mirror on every output
vm0 o0 d0 0
vm1 o1 d1 0
vm2 o2 d2 0
vm3 o3 d3 0
vm4 o4 d4 0
vm5 o5 d5 0
vm6 o6 d6 0
vm7 o7 d7 0
xl0 d0 d0 0 0 sky130_fd_pr__nfet_01v8 L=1 W=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0
xl1 d1 d1 0 0 sky130_fd_pr__nfet_01v8 L=1 W=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0
xl2 d2 d2 0 0 sky130_fd_pr__nfet_01v8 L=1 W=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0
xl3 d3 d3 0 0 sky130_fd_pr__nfet_01v8 L=1 W=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0
xl4 d4 d4 0 0 sky130_fd_pr__nfet_01v8 L=1 W=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0
xl5 d5 d5 0 0 sky130_fd_pr__nfet_01v8 L=1 W=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0
xl6 d6 d6 0 0 sky130_fd_pr__nfet_01v8 L=1 W=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0
xl7 d7 d7 0 0 sky130_fd_pr__nfet_01v8 L=1 W=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0

* off-chip calibration resistor and pad
rext ical 0 50k
cext ical 0 10p

.control
save vdd run xdut.xstart.chk xdut.xstart.okq xdut.xstart.mid
tran 50n 1000u 0 100n

* run through the legal step
let in_step = (time ge 60u) * (time le 120u)
let run_min = vecmin(v(run) + 10 * (1 - in_step))
echo "run_min_step = $&run_min"
let dips = run_min lt 0.81
echo "run_dips = $&dips"

* thresholds on the slow ramps
meas tran tfall when v(run)=0.7 fall=1 from=120u to=520u
meas tran vfall find v(vdd) at=tfall
meas tran trise when v(run)=0.7 rise=1 from=520u to=1000u
meas tran vrise find v(vdd) at=trise
let margin_mv = (1.62 - vfall) * 1000
echo "v_fall = $&vfall"
echo "v_rise = $&vrise"
echo "margin_1v62_mv = $&margin_mv"
.endc
.end
