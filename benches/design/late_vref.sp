* late_vref: vref rises after the supply, 0.5 V (1 - exp(-(t - 10 us) / 100 us))

* vdd_ok must hold the search off until vref passes about 0.4 V. The code then comes from
* whatever vref the comparator sees, which is why the datasheet asks for vref settled first.
vsup vdd 0 pwl(0 0 10u {vdd})
.include $ROOT/benches/include/whole_fixture.spice

.control
alter @vref_src[exp] = [ 0 0.5 10u 100u 1 1 ]
save vdd vref ready xdut.vdd_ok xdut.cal_en code0 code1 code2 code3 code4 code5 code6
save i(vm0) i(vm1) i(vm2) i(vm3) i(vm4) i(vm5) i(vm6) i(vm7)
tran 20n 400u 0 100n
meas tran ok_time when xdut.vdd_ok=0.9 rise=1
meas tran ok_vref find v(vref) when xdut.vdd_ok=0.9 rise=1
meas tran ready_time when v(ready)=0.9 rise=1
meas tran ready_vref find v(vref) when v(ready)=0.9 rise=1
let window_from = 380u
let window_to = 400u
.endc
.include $ROOT/benches/include/output_currents.spice
.control
let ok_us = ok_time * 1e6
let ready_us = ready_time * 1e6
echo "ok_us = $&ok_us"
echo "ok_vref = $&ok_vref"
echo "ready_us = $&ready_us"
echo "ready_vref = $&ready_vref"
.endc
.end
