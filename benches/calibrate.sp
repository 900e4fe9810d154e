* calibrate: whole circuit from a 10 us supply ramp through calibration
.include $ROOT/spice/bamboo_bias.spice
.include $ROOT/spice/bias_loop.spice
.model sar_ctrl d_cosim simulation="$ROOT/build/sar/sar_wrap.so"

* supply ramp, then the legal step 1.98 V to 1.62 V in 1 us once calibrated
vsup vdd 0 pwl(0 0 10u {vdd} 300u {vdd} 301u 1.98 320u 1.98 321u 1.62 340u 1.62 341u {vdd})
vclk clk_src 0 pulse(0 {vdd} 5u 5n 5n 4.995u 10u)
rclk clk_src clk 1k
vref_src vref_src 0 0.5
rref vref_src vref 1k

* off-chip resistor with its pad capacitance
rext rext 0 50k
cpad rext 0 10p

xdut vdd 0 clk vref rext
+ iout0 iout1 iout2 iout3 iout4 iout5 iout6 iout7
+ code0 code1 code2 code3 code4 code5 code6 ready bamboo_bias

* next-stage mirrors
vm0 iout0 load0 0
vm1 iout1 load1 0
vm2 iout2 load2 0
vm3 iout3 load3 0
vm4 iout4 load4 0
vm5 iout5 load5 0
vm6 iout6 load6 0
vm7 iout7 load7 0
xload0 load0 load0 0 0 sky130_fd_pr__nfet_01v8 l=2 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload1 load1 load1 0 0 sky130_fd_pr__nfet_01v8 l=2 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload2 load2 load2 0 0 sky130_fd_pr__nfet_01v8 l=2 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload3 load3 load3 0 0 sky130_fd_pr__nfet_01v8 l=2 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload4 load4 load4 0 0 sky130_fd_pr__nfet_01v8 l=2 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload5 load5 load5 0 0 sky130_fd_pr__nfet_01v8 l=2 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload6 load6 load6 0 0 sky130_fd_pr__nfet_01v8 l=2 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload7 load7 load7 0 0 sky130_fd_pr__nfet_01v8 l=2 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* code and ready pins see a logic input each
ccode0 code0 0 5f
ccode1 code1 0 5f
ccode2 code2 0 5f
ccode3 code3 0 5f
ccode4 code4 0 5f
ccode5 code5 0 5f
ccode6 code6 0 5f
cready ready 0 5f

.control
save vdd ready xdut.run rext code0 code1 code2 code3 code4 code5 code6 xdut.cal_en i(vsup) i(vm0) i(vm1) i(vm2) i(vm3) i(vm4) i(vm5) i(vm6) i(vm7)
tran 20n 380u 0 100n

let end = length(vdd) - 1
let half = vdd[end] / 2
meas tran ready_s when v(ready)=half rise=1

* ready and run must ride through the supply step
meas tran ready_low min v(ready) from=300u to=380u
meas tran run_low min xdut.run from=300u to=380u
let ready_dips = ready_low lt half
let run_dips = run_low lt half

* currents over the last two clock periods, back at the corner's supply
meas tran isup avg i(vsup) from=360u to=380u
meas tran cal_end avg xdut.cal_en from=360u to=380u
meas tran rext_end avg rext from=360u to=380u

let currents = vector(8)
let k = 0
repeat 8
  meas tran current avg i(vm$&k) from=360u to=380u
  let currents[k] = current
  let k = k + 1
end
let error = 100 * abs(currents - 10u) / 10u
let error_pct = vecmax(error)
let ready_us = ready_s * 1e6

* the supply source's current is negative; the outputs leave through the loads
let supply_ua = (-isup - 8 * mean(currents)) * 1e6

let code = (v(code0)[end] gt half) + 2 * (v(code1)[end] gt half) + 4 * (v(code2)[end] gt half) + 8 * (v(code3)[end] gt half) + 16 * (v(code4)[end] gt half) + 32 * (v(code5)[end] gt half) + 64 * (v(code6)[end] gt half)

setcs unit = "_ua"
let k = 0
repeat 8
  let value = currents[k] * 1e6
  echo "iout$&k$unit = $&value"
  let k = k + 1
end
echo "code = $&code"
echo "ready_dips = $&ready_dips"
echo "run_dips = $&run_dips"
echo "cal_en_end = $&cal_end"
echo "ready_us = $&ready_us"
echo "error_pct = $&error_pct"
echo "supply_ua = $&supply_ua"
.endc
.end
