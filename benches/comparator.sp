comparator offset and decision delay

* supply, reference and the off-chip resistor's Thevenin source
vsupply vdd 0 {vdd}
vref_source vref_drive 0 0.5
rref vref_drive vref 1k
vin rext_mid 0 dc 0.5
vstep rext_drive rext_mid pwl(0 0 5.5u 0 5.505u 2m 15.5u 2m 15.505u 0)
rext rext_drive rext 50k
cext rext 0 10p

* clock and enable from the logic side
vclock clk_source 0 pulse(0 {vdd} 0.5u 5n 5n 4.995u 10u)
rclock clk_source clk 1k
vcal cal_en_source 0 {vdd}
rcal cal_en_source cal_en_in 1k

* tail reference standing in for the core's pg
ibias pg 0 10u
xreference pg pg vdd vdd sky130_fd_pr__pfet_01v8 L=3 W=240 nf=8 ad=34.8 as=34.8 pd=249 ps=249 nrd=0.0012 nrs=0.0012

xdrivers vdd 0 clk clk_buf cal_en_in cal_en 0 0 0 0 0 0 0 code0 code1 code2 code3 code4 code5 code6
+ 0 ready cmp cmp_out 0 run_out 0 por_n_out 0 vdd_ok_out 0 vdd_high_out drivers
xramp vdd 0 pg cal_en cal_soft cal_ramp
xpreamp vdd 0 rext vref pg cal_soft outp outm cmp_preamp
xlatch vdd 0 outp outm clk_buf cal_en cmp cmp_latch

* estimated wire loads
cwire_outp outp 0 5f
cwire_outm outm 0 5f
cwire_clk clk_buf 0 10f
cwire_cal cal_en 0 20f
cwire_cmp cmp 0 10f

* At the default trtol the timestep grows past a nanosecond and the simulator steps
* across the latch's regeneration, so decisions follow numerical error. Keep it at 1.
* The search then gives the same offset as a run with a 5 ps maximum step.
.options trtol=1

.control
save cmp clk vdd

* The search starts every run from an operating point, so rext is settled, and the
* vstep pwl stays at zero within the 1.5 us that one decision takes.
let lower = -20e-3
let upper = 20e-3

let input = 0.5 + lower
alter vin dc = $&input
tran 2n 1.5u
let last = v(cmp)[length(v(cmp)) - 1]
let supply = v(vdd)[0]
setplot const
let low_end = tran1.last
let half = tran1.supply / 2
destroy all

let input = 0.5 + upper
alter vin dc = $&input
tran 2n 1.5u
let last = v(cmp)[length(v(cmp)) - 1]
setplot const
let high_end = tran1.last
destroy all

* binary search, 11 halvings of 40 mV
let step = 0
while step < 11
  let middle = (lower + upper) / 2
  let input = 0.5 + middle
  alter vin dc = $&input
  tran 2n 1.5u
  let last = v(cmp)[length(v(cmp)) - 1]
  setplot const
  if tran1.last > half
    let upper = middle
  else
    let lower = middle
  end
  destroy all
  let step = step + 1
end

if low_end < half and high_end > half
  let offset = 1000 * (lower + upper) / 2
  echo "offset_mv = $&offset"
else
  echo "no decision change between -20 mV and +20 mV, so offset_mv is not printed"
end

* Delay at 1 mV overdrive past the offset: down at the first edge, up at the second and
* down again at the third, with the input moving on the falling edges as the SAR moves it.
let input = 0.5 + (lower + upper) / 2 - 1e-3
alter vin dc = $&input
tran 2n 21.5u
meas tran delay_rise trig v(clk) val=$&half rise=1 td=10u targ v(cmp) val=$&half rise=1 td=10u
meas tran delay_fall trig v(clk) val=$&half rise=1 td=20u targ v(cmp) val=$&half fall=1 td=20u
let delay = 1e6 * max(delay_rise, delay_fall)
echo "delay_us = $&delay"
.endc
.end
