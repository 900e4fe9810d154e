bias loop start-up from the zero state on a 10 us supply ramp, with cal_en low and with cal_en high
.include $ROOT/spice/bias_loop.spice

.param tramp = 10u
vdd vdd 0 pwl(0 0 {tramp} {vdd})

* code 64 from the bench into the drivers, which stand for the logic's output cells
vc6 c6 0 pwl(0 0 {tramp} {vdd})
r6 c6 code_in6 1k
r0 0 code_in0 1k
r1 0 code_in1 1k
r2 0 code_in2 1k
r3 0 code_in3 1k
r4 0 code_in4 1k
r5 0 code_in5 1k
rclk 0 clk_in 1k
rready 0 ready_in 1k
rcmp 0 cmp 1k

* cal_en follows the ramp when cal is 1, the controller's state at power-up
.param cal = 0
vcal cal_src 0 pwl(0 0 {tramp} {cal * vdd})
rcal cal_src cal_en_in 1k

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
save vdd run i(vm0) i(vm1) i(vm2) i(vm3) i(vm4) i(vm5) i(vm6) i(vm7)

foreach cal 0 1
  if $cal eq 0
    set level = low
  else
    set level = high
  end
  alterparam cal = $cal
  reset
  tran 20n 100u 0 50n

  * slowest output to 90% of its final current
  * Every measure starts at a failing value, because a failed meas keeps the old one.
  let worst = 0
  foreach k 0 1 2 3 4 5 6 7
    let ifin$k = 0
    let t90_$k = 100u
    meas tran ifin$k find i(vm$k) at=99u
    let target = 0.9 * ifin$k
    meas tran t90_$k when i(vm$k)=$&target rise=1
    let worst = max(worst, t90_$k)
  end

  * A loop still in its zero state has no final current to rise to, so the window's end stands for it.
  let dead = 0
  foreach k 0 1 2 3 4 5 6 7
    let dead = dead + (ifin$k lt 1u)
  end
  if dead > 0
    let worst = 100u
  end
  let core_us_run = worst * 1e6
  echo "core_us_cal_$level = $&core_us_run"

  * rising edges of run against half the present supply
  * Edges below 0.9 V of supply are not counted, because no logic runs there and every node floats.
  let high = (v(run) gt (0.5 * v(vdd))) * (v(vdd) gt 0.9)
  let n = length(high)
  let edges = 0
  if n > 1
    let rises = (high[1,n-1] - high[0,n-2]) gt 0
    let edges = mean(rises) * (n - 1)
  end
  let run_edges_run = floor(edges + 0.5)
  echo "run_edges_cal_$level = $&run_edges_run"

  * figures kept across the runs, and the waveforms for the datasheet from the run with cal_en low
  if $cal eq 0
    set core_us_low = "$&core_us_run"
    set run_edges_low = "$&run_edges_run"
    set wr_singlescale
    set wr_vecnames
    wrdata startup_wave.txt vdd run i(vm0) i(vm1) i(vm2) i(vm3) i(vm4) i(vm5) i(vm6) i(vm7)
  else
    set core_us_high = "$&core_us_run"
    set run_edges_high = "$&run_edges_run"
  end
end

* worse of the two runs
let core_us = max($core_us_low, $core_us_high)
let run_edges = max($run_edges_low, $run_edges_high)
echo "core_us = $&core_us"
echo "run_edges = $&run_edges"
.endc
.end
