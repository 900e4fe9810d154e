* late_vref: vref rises after the supply with a 100 us time constant, and recal once it has settled

* vref = 0.5 V (1 - exp(-(t - 10 us) / 100 us)) is within 0.5% of 0.5 V from 540 us on, and
* recal is high from 560 us to 590 us.
vsup vdd 0 pwl(0 0 10u {vdd})
.include $ROOT/benches/include/whole_fixture.spice

.control
alter @vref_src[exp] = [ 0 0.5 10u 100u 1 1 ]
alter @vrecal_level[pwl] = [ 0 0 560u 0 560.005u 1 590u 1 590.005u 0 ]
save vdd vref ready xdut.vdd_ok xdut.cal_en code0 code1 code2 code3 code4 code5 code6
save i(vm0) i(vm1) i(vm2) i(vm3) i(vm4) i(vm5) i(vm6) i(vm7)
tran 20n 780u 0 100n

meas tran ok_s when xdut.vdd_ok=0.9 rise=1
meas tran ok_vref find v(vref) when xdut.vdd_ok=0.9 rise=1
meas tran ready_s when v(ready)=0.9 rise=1
meas tran ready_vref find v(vref) when v(ready)=0.9 rise=1

* ready from 1 us after the first ready to the end
let judged_from = ready_s + 1u
meas tran ready_low min v(ready) from=$&judged_from to=780u
meas tran supply_low min v(vdd) from=$&judged_from to=780u
let ready_low_frac = ready_low / supply_low

* outputs on the code that the search found, before recal
let window_target = 0.5 / @rext[resistance]
let window_from = 540u
let window_to = 555u
let code_at = 555u
.endc
.include $ROOT/benches/include/window_error.spice
.include $ROOT/benches/include/code_at.spice
.control
let early_error_pct = window_error
let code_early = code_read

let window_from = 760u
let window_to = 780u
.endc
.include $ROOT/benches/include/output_currents.spice
.control
let ok_us = ok_s * 1e6
let ready_us = ready_s * 1e6
echo "ok_us = $&ok_us"
echo "ok_vref = $&ok_vref"
echo "ready_us = $&ready_us"
echo "ready_vref = $&ready_vref"
echo "code_early = $&code_early"
echo "early_error_pct = $&early_error_pct"
echo "ready_low_frac = $&ready_low_frac"
.endc
.end
