bias loop settling after a 1.62 V to 1.98 V supply step and back
.include $ROOT/spice/bias_loop.spice

* power up at the corner's supply, then settle at 1.62 V before the step
.param tramp = 10u vlow = 1.62 vhigh = 1.98 tup = 60u tdown = 110u tend = 160u
vdd vdd 0 pwl(0 0 {tramp} {vdd} 30u {vdd} 31u {vlow} {tup} {vlow} {tup + 1u} {vhigh} {tdown} {vhigh} {tdown + 1u} {vlow})

* code 64 from the bench into the drivers, which stand for the logic's output cells
vc6 c6 0 pwl(0 0 {tramp} {vdd} 30u {vdd} 31u {vlow} {tup} {vlow} {tup + 1u} {vhigh} {tdown} {vhigh} {tdown + 1u} {vlow})
r6 c6 code_in6 1k
r0 0 code_in0 1k
r1 0 code_in1 1k
r2 0 code_in2 1k
r3 0 code_in3 1k
r4 0 code_in4 1k
r5 0 code_in5 1k
rcal 0 cal_en_in 1k
rclk 0 clk_in 1k
rready 0 ready_in 1k
rcmp 0 cmp 1k
xdrv vdd 0 clk_in clk_buf cal_en_in cal_en code_in0 code_in1 code_in2 code_in3 code_in4 code_in5 code_in6
+ code0 code1 code2 code3 code4 code5 code6 ready_in ready cmp cmp_out run run_out
+ 0 por_n_out 0 vdd_ok_out 0 vdd_high_out drivers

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
save vdd i(vm0) i(vm1) i(vm2) i(vm3) i(vm4) i(vm5) i(vm6) i(vm7)
tran 20n 160u 0 50n

* last time each output is outside 0.5% of the value it ends each window with
let worst = 0
let peak = 0
let after_up = (time ge 60u) * (time lt 110u)
let after_down = time ge 110u
foreach k 0 1 2 3 4 5 6 7
  meas tran fup$k find i(vm$k) at=109.9u
  meas tran fdown$k find i(vm$k) at=159.9u
  let out_up = abs(i(vm$k) - fup$k) gt (0.005 * abs(fup$k))
  let out_down = abs(i(vm$k) - fdown$k) gt (0.005 * abs(fdown$k))
  let last_up = vecmax(time * after_up * out_up)
  let last_down = vecmax(time * after_down * out_down)
  let worst = max(worst, max(last_up - 60u, last_down - 110u))
  let peak = max(peak, vecmax(after_up * abs(i(vm$k) / fup$k - 1)))
  let peak = max(peak, vecmax(after_down * abs(i(vm$k) / fdown$k - 1)))
end
let settle_us = max(worst, 0) * 1e6
echo "settle_us = $&settle_us"
let peak_pct = peak * 100
echo "peak_pct = $&peak_pct"
.endc
.end
