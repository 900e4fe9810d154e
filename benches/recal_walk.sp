* recal_walk: vref settling after the supply, then walks to 9 uA and back, each pass started by recal

* vref = 0.5 V (1 - exp(-(t - 10 us) / 100 us)) is within 0.5% of 0.5 V from 540 us on, and
* recal is high for 30 us from 560 us. vref then steps to 0.45 V at 750 us and back at 980 us
* with 1 us edges, and recal rises 10 us after each step. A pass ends 6 or 7 periods plus one
* a step after recal rises, so each window leaves room for 10 steps after the late reference
* and 12 in each walk, where ff_hot takes 9.
vsup vdd 0 pwl(0 0 10u {vdd})
.include $ROOT/benches/include/whole_fixture.spice

.control
alter @vref_src[exp] = [ 0 0.5 10u 100u 1 1 ]
alter @vref_step[pwl] = [ 0 0 750u 0 751u -0.05 980u -0.05 981u 0 ]
alter @vrecal_level[pwl] = [ 0 0 560u 0 560.005u 1 590u 1 590.005u 0 760u 0 760.005u 1 790u 1 790.005u 0 990u 0 990.005u 1 1020u 1 1020.005u 0 ]
save vdd vref ready xdut.vdd_ok xdut.cal_en code0 code1 code2 code3 code4 code5 code6
save i(vm0) i(vm1) i(vm2) i(vm3) i(vm4) i(vm5) i(vm6) i(vm7)
tran 20n 1210u 0 100n

meas tran ok_s when xdut.vdd_ok=0.9 rise=1
meas tran ok_vref find v(vref) when xdut.vdd_ok=0.9 rise=1
meas tran ready_s when v(ready)=0.9 rise=1
meas tran ready_vref find v(vref) when v(ready)=0.9 rise=1

* ready from 1 us after the first ready to the end
let judged_from = ready_s + 1u
meas tran ready_low min v(ready) from=$&judged_from to=1210u
meas tran supply_low min v(vdd) from=$&judged_from to=1210u
let ready_low_frac = ready_low / supply_low

* start of the first pass and end of each, from cal_en's edges after the first ready
* At the slow corners the settling vref moves vdd_high's band, which starts a pass before recal,
* and recal then falls inside that pass and is ignored.
meas tran late_start when xdut.cal_en=0.9 rise=1 from=$&judged_from
meas tran late_end when xdut.cal_en=0.9 fall=1 from=$&judged_from
meas tran walk_end when xdut.cal_en=0.9 fall=2 from=$&judged_from
meas tran back_end when xdut.cal_en=0.9 fall=3 from=$&judged_from

* code that the search found under the settling reference, just after ready
let window_target = 0.5 / @rext[resistance]
let window_from = ready_s + 5u
let window_to = ready_s + 20u
let code_at = window_to
.endc
.include $ROOT/benches/include/window_error.spice
.include $ROOT/benches/include/code_at.spice
.control
let early_error_pct = window_error
let code_early = code_read

* after the first recal
let window_from = 730u
let window_to = 750u
let code_at = 750u
.endc
.include $ROOT/benches/include/window_error.spice
.include $ROOT/benches/include/code_at.spice
.control
let late_error_pct = window_error
let code_late = code_read

* after the walk to 0.45 V, against vref / 50 kohm
meas tran vref_walked avg v(vref) from=960u to=980u
let window_target = vref_walked / @rext[resistance]
let window_from = 960u
let window_to = 980u
let code_at = 980u
.endc
.include $ROOT/benches/include/window_error.spice
.include $ROOT/benches/include/code_at.spice
.control
let walk_error_pct = window_error
let code_walked = code_read
let walk_steps = code_late - code_walked

* after the walk back
let window_from = 1190u
let window_to = 1210u
.endc
.include $ROOT/benches/include/output_currents.spice
.control
let back_steps = code - code_walked
let ok_us = ok_s * 1e6
let ready_us = ready_s * 1e6
let late_start_us = late_start * 1e6
let late_end_us = late_end * 1e6
let walk_end_us = walk_end * 1e6
let back_end_us = back_end * 1e6
echo "ok_us = $&ok_us"
echo "ok_vref = $&ok_vref"
echo "ready_us = $&ready_us"
echo "ready_vref = $&ready_vref"
echo "code_early = $&code_early"
echo "early_error_pct = $&early_error_pct"
echo "code_late = $&code_late"
echo "late_error_pct = $&late_error_pct"
echo "late_start_us = $&late_start_us"
echo "late_end_us = $&late_end_us"
echo "code_walked = $&code_walked"
echo "walk_steps = $&walk_steps"
echo "walk_error_pct = $&walk_error_pct"
echo "walk_end_us = $&walk_end_us"
echo "back_steps = $&back_steps"
echo "back_end_us = $&back_end_us"
echo "ready_low_frac = $&ready_low_frac"

set wr_singlescale
set wr_vecnames
wrdata recal_walk_wave.txt vdd vref ready xdut.cal_en code0 code1 code2 code3 code4 code5 code6 i(vm0)
.endc
.end
