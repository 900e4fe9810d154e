comparator supply current with cal_en high and low

vpreamp vdd_preamp 0 {vdd}
vlatch vdd_latch 0 {vdd}
vdrivers vdd_drivers 0 {vdd}
vreference vdd_reference 0 {vdd}
vref_source vref_drive 0 0.5
rref vref_drive vref 1k
vin rext_drive 0 0.5
rext rext_drive rext 50k
cext rext 0 10p
vclock clk_source 0 pulse(0 {vdd} 0.5u 5n 5n 4.995u 10u)
rclock clk_source clk 1k
vcal cal_en_source 0 pwl(0 {vdd} 30.5u {vdd} 30.505u 0)
rcal cal_en_source cal_en_in 1k
ibias pg 0 10u
xreference pg pg vdd_reference vdd_reference sky130_fd_pr__pfet_01v8 L=3 W=240 nf=8 ad=34.8 as=34.8 pd=249 ps=249 nrd=0.0012 nrs=0.0012

xdrivers vdd_drivers 0 clk clk_buf cal_en_in cal_en 0 0 0 0 0 0 0 code0 code1 code2 code3 code4 code5 code6
+ 0 ready cmp cmp_out 0 run_out 0 por_n_out 0 vdd_ok_out 0 vdd_high_out drivers
xramp vdd_preamp 0 pg cal_en cal_soft cal_ramp
xpreamp vdd_preamp 0 rext vref pg cal_soft outp outm cmp_preamp
xlatch vdd_latch 0 outp outm clk_buf cal_en cmp cmp_latch

.options trtol=1

.control
save vpreamp#branch vlatch#branch vdrivers#branch cmp

tran 2n 61u
meas tran cmp_held find v(cmp) at=60.5u
meas tran preamp_on avg vpreamp#branch from=10.5u to=30.5u
meas tran latch_on avg vlatch#branch from=10.5u to=30.5u
meas tran drivers_on avg vdrivers#branch from=10.5u to=30.5u
meas tran preamp_off avg vpreamp#branch from=40.5u to=60.5u
meas tran latch_off avg vlatch#branch from=40.5u to=60.5u
meas tran drivers_off avg vdrivers#branch from=40.5u to=60.5u
let preamp_on_ua = -1e6 * preamp_on
let latch_on_ua = -1e6 * latch_on
let drivers_on_ua = -1e6 * drivers_on
let preamp_off_na = -1e9 * preamp_off
let latch_off_na = -1e9 * latch_off
let drivers_off_na = -1e9 * drivers_off
echo "cmp_held_v = $&cmp_held"
echo "preamp_on_ua = $&preamp_on_ua"
echo "latch_on_ua = $&latch_on_ua"
echo "drivers_on_ua = $&drivers_on_ua"
echo "preamp_off_na = $&preamp_off_na"
echo "latch_off_na = $&latch_off_na"
echo "drivers_off_na = $&drivers_off_na"
.endc
.end
