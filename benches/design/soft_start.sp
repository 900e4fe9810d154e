* soft_start: the supply of a 10 ms soft start to 1.65 V, from 1.50 V on, through calibration

* A 10 ms ramp to 1.65 V rises 0.165 mV/us. The run keeps that slope from 1.50 V, below vdd_ok's
* trip, and reaches 1.65 V at 919 us, so the search runs on the slowly rising supply as it would.
vsup vdd 0 pwl(0 0 10u 1.50 919u 1.65)
.include $ROOT/benches/include/whole_fixture.spice

.control
save vdd ready xdut.vdd_ok xdut.cal_en code0 code1 code2 code3 code4 code5 code6
save i(vm0) i(vm1) i(vm2) i(vm3) i(vm4) i(vm5) i(vm6) i(vm7)
tran 20n 960u 0 100n
meas tran ok_time when xdut.vdd_ok=0.78 rise=1
meas tran ok_supply find v(vdd) when xdut.vdd_ok=0.78 rise=1
meas tran ready_time when v(ready)=0.8 rise=1
meas tran ready_supply find v(vdd) when v(ready)=0.8 rise=1
let window_from = 930u
let window_to = 960u
.endc
.include $ROOT/benches/include/output_currents.spice
.control
let ok_us = ok_time * 1e6
let ready_us = ready_time * 1e6
echo "ok_us = $&ok_us"
echo "ok_supply = $&ok_supply"
echo "ready_us = $&ready_us"
echo "ready_supply = $&ready_supply"
.endc
.end
