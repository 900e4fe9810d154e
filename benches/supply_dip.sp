* supply_dip: two supply dips to {dip} of 40 us with 1 us edges, one during the search and one after ready

vsup vdd 0 pwl(0 0 10u {vdd} 100u {vdd} 101u {dip} 140u {dip} 141u {vdd}
+ 330u {vdd} 331u {dip} 370u {dip} 371u {vdd})
.include $ROOT/benches/include/whole_fixture.spice

.control
save vdd ready xdut.run xdut.vdd_ok xdut.por_n xdut.cal_en code0 code1 code2 code3 code4 code5 code6
save i(vm0) i(vm1) i(vm2) i(vm3) i(vm4) i(vm5) i(vm6) i(vm7)
tran 20n 500u 0 100n

* ready over each dip, from 2 us after the edge starts, the monitor's allowed delay
meas tran search_dip_peak max v(ready) from=102u to=140u
meas tran held_dip_peak max v(ready) from=332u to=370u
let peaks = vector(2)
let peaks[0] = search_dip_peak
let peaks[1] = held_dip_peak
let ready_dip_peak = vecmax(peaks)

* the second dip must find the part calibrated
meas tran ready_before_dip find v(ready) at=329u

let window_from = 480u
let window_to = 500u
.endc
.include $ROOT/benches/include/output_currents.spice
.control
let ready_end = v(ready)[last]
let ready_high = ready_end gt pin_half
let wrong_ready = ready_high * (error_pct gt 4)
let calibrated_before_dip = ready_before_dip gt pin_half

echo "ready_dip_peak = $&ready_dip_peak"
echo "search_dip_peak = $&search_dip_peak"
echo "held_dip_peak = $&held_dip_peak"
echo "calibrated_before_dip = $&calibrated_before_dip"
echo "ready_end = $&ready_high"
echo "wrong_ready = $&wrong_ready"

set wr_singlescale
set wr_vecnames
wrdata supply_dip_wave.txt vdd xdut.vdd_ok xdut.run ready xdut.cal_en code0 code1 code2 code3 code4 code5 code6 i(vm0)
.endc
.end
