* at_trip: calibrate with the supply held 10 mV above vdd_ok's rising trip, then step to the corner's supply

* A copy of the supply monitor alone ramps slowly first, and a track-and-hold keeps its supply
* from the moment its vdd_ok rises. The whole circuit stays unpowered until 240 us, ramps to
* 10 mV above the held trip, stays there until 450 us and then steps to the corner's supply.
* It is one transient, because the controller in d_cosim does not follow a second analysis
* back to time zero.
vprobe probe 0 pwl(0 0 10u 1.40 230u 1.62)
xprobe probe 0 vref probe_por probe_ok probe_high supply_monitor
cprobe_ok probe_ok 0 5f
strack probe held 0 probe_ok track
.model track sw vt=-0.7 vh=0.05 ron=10 roff=1e13
chold held 0 10p

bsup vdd 0 v = time < 240u ? 0 : time < 250u ? (v(held) + 0.01) * (time - 240u) / 10u
+ : time < 450u ? v(held) + 0.01 : time < 451u ? v(held) + 0.01 + ({vdd} - v(held) - 0.01) * (time - 450u) / 1u
+ : {vdd}
.include $ROOT/benches/include/whole_fixture.spice

.control
save vdd probe probe_ok held ready xdut.vdd_ok code0 code1 code2 code3 code4 code5 code6
save i(vm0) i(vm1) i(vm2) i(vm3) i(vm4) i(vm5) i(vm6) i(vm7)
tran 20n 490u 0 100n
meas tran ok_trip find v(probe) when v(probe_ok)=v(probe)/2 rise=1
meas tran supply_hold find v(vdd) at=449u
meas tran ready_before_step find v(ready) at=449u
meas tran ready_s when v(ready)=0.8 rise=1 from=250u

let window_from = 470u
let window_to = 490u
.endc
.include $ROOT/benches/include/output_currents.spice
.control
let ready_held = ready_before_step gt (supply_hold / 2)
echo "ok_trip = $&ok_trip"
echo "supply_hold = $&supply_hold"
echo "ready_held = $&ready_held"
let ready_us = ready_s * 1e6
echo "ready_us = $&ready_us"
.endc
.end
