* calibrate_slow_ramp: whole circuit from a 1 ms supply ramp

vsup vdd 0 pwl(0 0 1m {vdd})
.include $ROOT/benches/include/whole_fixture.spice

.control
save vdd ready xdut.run code0 code1 code2 code3 code4 code5 code6 i(vm0)
tran 50n 1.4m 0 200n

let end = length(vdd) - 1
let half = vdd[end] / 2
meas tran run_s when xdut.run=half rise=1
meas tran ready_s when v(ready)=half rise=1
meas tran current avg i(vm0) from=1.38m to=1.4m
let code = (v(code0)[end] gt half) + 2 * (v(code1)[end] gt half) + 4 * (v(code2)[end] gt half) + 8 * (v(code3)[end] gt half) + 16 * (v(code4)[end] gt half) + 32 * (v(code5)[end] gt half) + 64 * (v(code6)[end] gt half)
let run_us = run_s * 1e6
let ready_us = ready_s * 1e6
let iout0_ua = current * 1e6
echo "run_us = $&run_us"
echo "ready_us = $&ready_us"
echo "code = $&code"
echo "iout0_ua = $&iout0_ua"
.endc
.end
