startup_partial: bias loop start-up from pc high with ng high, supply at its final value
.include $ROOT/spice/bias_loop.spice

.param tramp = 10u
vdd vdd 0 {vdd}

* code 64 from the bench through the drivers' source impedance
vc6 c6 0 {vdd}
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

* the partial state is held for the initial operating point only
.ic v(xdut.pc)={vdd} v(xdut.ng)={vdd}

.control
* Gear, because trapezoidal integration leaves an undamped error of about 2% in the
* ammeter currents after the release of the .ic nodes, which reads as a slow creep.
option method=gear
save vdd run i(vm0)
tran 20n 100u 0 50n

meas tran ifin find i(vm0) at=99u
* last time the output is more than 10% away from its final current
let away = abs(i(vm0) - ifin) gt (0.1 * ifin)
let core_us = vecmax(time * away) * 1e6
* A loop still in its zero state has no final current to settle to, so the window's end stands for it.
if ifin < 1u
  let core_us = 100
end
echo "core_us = $&core_us"
let ifin_ua = ifin * 1e6
echo "ifin_ua = $&ifin_ua"

let high = (v(run) gt (0.5 * v(vdd))) * (v(vdd) gt 0.9)
let n = length(high)
let rises = (high[1,n-1] - high[0,n-2]) gt 0
let run_edges = floor(mean(rises) * (n - 1) + 0.5)
echo "run_edges = $&run_edges"
.endc
.end
