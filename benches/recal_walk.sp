* recal_walk: after ready vref steps to 0.45 V and recal walks the code to 9 uA, then back to 0.5 V and 10 uA

* vref steps at 180 us and 445 us with 1 us edges, and recal is high for 30 us after each step.
* The second window leaves room for the longest walk, about 14 steps at ff_hot.
vsup vdd 0 pwl(0 0 10u {vdd})
.include $ROOT/benches/include/whole_fixture.spice

.control
alter @vref_step[pwl] = [ 0 0 180u 0 181u -0.05 445u -0.05 446u 0 ]
alter @vrecal_level[pwl] = [ 0 0 190u 0 190.005u 1 220u 1 220.005u 0 455u 0 455.005u 1 485u 1 485.005u 0 ]
save vdd vref ready xdut.vdd_ok xdut.cal_en code0 code1 code2 code3 code4 code5 code6
save i(vm0) i(vm1) i(vm2) i(vm3) i(vm4) i(vm5) i(vm6) i(vm7)
tran 20n 700u 0 100n

meas tran ready_s when v(ready)=0.9 rise=1

* ready from 1 us after the first ready to the end
let judged_from = ready_s + 1u
meas tran ready_low min v(ready) from=$&judged_from to=700u
meas tran supply_low min v(vdd) from=$&judged_from to=700u
let ready_low_frac = ready_low / supply_low
.endc

* codes before and after each walk
.control
let code_at = 175u
.endc
.include $ROOT/benches/include/code_at.spice
.control
let code_start = code_read
let code_at = 440u
.endc
.include $ROOT/benches/include/code_at.spice
.control
let code_walked = code_read
let walk_steps = code_start - code_walked

* outputs after the first walk against vref / 50 kohm
meas tran vref_walked avg v(vref) from=420u to=440u
let window_target = vref_walked / @rext[resistance]
let window_from = 420u
let window_to = 440u
.endc
.include $ROOT/benches/include/window_error.spice
.control
let walk_error_pct = window_error

let window_from = 680u
let window_to = 700u
.endc
.include $ROOT/benches/include/output_currents.spice
.control
let back_steps = code - code_walked
let ready_us = ready_s * 1e6
echo "ready_us = $&ready_us"
echo "code_start = $&code_start"
echo "code_walked = $&code_walked"
echo "walk_steps = $&walk_steps"
echo "back_steps = $&back_steps"
echo "walk_error_pct = $&walk_error_pct"
echo "ready_low_frac = $&ready_low_frac"

set wr_singlescale
set wr_vecnames
wrdata recal_walk_wave.txt vdd vref ready xdut.cal_en code0 code1 code2 code3 code4 code5 code6 i(vm0)
.endc
.end
