* calibrate: whole circuit from a 10 us supply ramp through calibration

* supply ramp, then the legal step 1.98 V to 1.62 V in 1 us once calibrated
* The step comes 40 us after the latest ready of any corner (160 us at ss_cold), so a later ready
* shows as a dip.
vsup vdd 0 pwl(0 0 10u {vdd} 200u {vdd} 201u 1.98 220u 1.98 221u 1.62 240u 1.62 241u {vdd})
.include $ROOT/benches/include/whole_fixture.spice

.control
save vdd ready xdut.run rext code0 code1 code2 code3 code4 code5 code6 xdut.cal_en i(vsup) i(vm0) i(vm1) i(vm2) i(vm3) i(vm4) i(vm5) i(vm6) i(vm7)
save xdut.cmp
tran 20n 280u 0 100n

let end = length(vdd) - 1
let half = vdd[end] / 2
meas tran ready_s when v(ready)=half rise=1

* ready and run must ride through the supply step
meas tran ready_low min v(ready) from=200u to=280u
meas tran run_low min xdut.run from=200u to=280u
let ready_dips = ready_low lt half
let run_dips = run_low lt half

* currents over the last two clock periods, back at the corner's supply
meas tran isup avg i(vsup) from=260u to=280u
meas tran cal_end avg xdut.cal_en from=260u to=280u
meas tran rext_end avg rext from=260u to=280u

let window_from = 260u
let window_to = 280u
let ready_us = ready_s * 1e6
.endc
.include $ROOT/benches/include/output_currents.spice
.control
* the supply source's current is negative; the outputs leave through the loads
let supply_ua = (-isup - 8 * mean(currents)) * 1e6

echo "ready_dips = $&ready_dips"
echo "run_dips = $&run_dips"
echo "cal_en_end = $&cal_end"
echo "ready_us = $&ready_us"
echo "supply_ua = $&supply_ua"

* waveforms for the datasheet
set wr_singlescale
set wr_vecnames
wrdata calibrate_wave.txt vdd rext xdut.cmp ready xdut.cal_en code0 code1 code2 code3 code4 code5 code6
.endc
.end
