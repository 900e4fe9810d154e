* droop: a 50 mV droop of 40 us on a 1.8 V supply after ready, which must start no pass

vsup vdd 0 pwl(0 0 10u {vdd} 180u {vdd} 181u {vdd - 0.05} 220u {vdd - 0.05} 221u {vdd})
.include $ROOT/benches/include/whole_fixture.spice

.control
save vdd ready xdut.vdd_high xdut.cal_en code0 code1 code2 code3 code4 code5 code6
tran 50n 270u 0 100n

let points = length(time)
let half = v(vdd) / 2
meas tran ready_s when v(ready)=0.9 rise=1

* passes started: cal_en rising after the first ready
let cal_before = xdut.cal_en[0,points-2]
let cal_after = xdut.cal_en[1,points-1]
let half_after = half[1,points-1]
let late = time[1,points-1] gt ready_s
let starts = (cal_before le half_after) and (cal_after gt half_after) and late
let passes = mean(starts) * length(starts)

meas tran high_low min xdut.vdd_high from=170u to=270u
meas tran supply_low min v(vdd) from=170u to=270u
let high_low_frac = high_low / supply_low
let judged_from = ready_s + 1u
meas tran ready_low min v(ready) from=$&judged_from to=270u
let ready_low_frac = ready_low / supply_low

let ready_us = ready_s * 1e6
echo "ready_us = $&ready_us"
echo "passes = $&passes"
echo "high_low_frac = $&high_low_frac"
echo "ready_low_frac = $&ready_low_frac"
.endc
.include $ROOT/benches/include/code_pins.spice
.end
