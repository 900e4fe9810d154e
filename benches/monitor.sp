supply monitor: thresholds, power-on reset, current and the reference check
.include $ROOT/build/xschem/supply_monitor.spice

* supply ramps at 1 mV/us to 2.1 V and back to 0, then a 10 us ramp to the corner's
* supply, 1 us drops to 1.30 V and to 1.45 V, and last a 10 us ramp to 1.54 V that stops
* there, below the rising trip, where a tap that the ramp coupled up must not set vdd_ok
vsup vdd 0 pwl(0 0 2100u 2.1 4200u 0 4300u 0 4310u {vdd} 4400u {vdd} 4401u 1.3
+ 4420u 1.3 4421u {vdd} 4440u {vdd} 4441u 1.45 4460u 1.45 4461u {vdd}
+ 5300u {vdd} 5310u 0 5400u 0 5410u 1.54 5610u 1.54)

* reference through its source impedance, taken to 0 V and back up at 1 mV/us
vref_source vref_drive 0 pwl(0 0.5 4500u 0.5 4501u 0 4600u 0 5100u 0.5 5300u 0.5)
rref vref_drive vref 1k

xdut vdd 0 vref por_n vdd_ok vdd_high supply_monitor

* the corner's supply, for the control block
vcorner corner 0 {vdd}

* each output drives one logic input
cpor_n por_n 0 5f
cvdd_ok vdd_ok 0 5f
cvdd_high vdd_high 0 5f

.control
save vdd vref por_n vdd_ok vdd_high i(vsup)
tran 0.1u 5610u 0 0.2u
let corner_vdd = @vcorner[dc]

let half = 0.5 * v(vdd)
let ok_above = v(vdd_ok) - half
let high_above = v(vdd_high) - half
let por_above = v(por_n) - half

* A failed meas keeps the value it had, so every result starts at a sentinel and is
* checked below before anything is printed.
let none = -999
let t_ok_rise = none
let t_ok_fall = none
let t_high_rise = none
let t_high_fall = none
let t_por_rise = none
let t_por_fall = none

* slow ramps, from 0.3 V of supply up, where the logic has a level at all
meas tran t_ok_rise when ok_above=0 rise=1 from=300u to=2100u
meas tran t_ok_fall when ok_above=0 fall=1 from=2100u to=4200u
meas tran t_high_rise when high_above=0 rise=1 from=300u to=2100u
meas tran t_high_fall when high_above=0 fall=1 from=2100u to=4200u
meas tran t_por_rise when por_above=0 rise=1 from=300u to=2100u
meas tran t_por_fall when por_above=0 fall=1 from=2100u to=3900u

* the supply there, 1 mV/us from 0 V at 0 us and from 2.1 V at 2100 us
let ok_rise = t_ok_rise * 1e3
let ok_fall = 2.1 - (t_ok_fall - 2100e-6) * 1e3
let high_rise = t_high_rise * 1e3
let high_fall = 2.1 - (t_high_fall - 2100e-6) * 1e3
let por_rise = t_por_rise * 1e3
let por_fall = 2.1 - (t_por_fall - 2100e-6) * 1e3
let ok_hyst_mv = (ok_rise - ok_fall) * 1e3
let high_hyst_mv = (high_rise - high_fall) * 1e3

* vdd_ok while the supply is 20 mV short of a trip, on the slow ramps and the 10 us ramp,
* and while it holds at 1.54 V after a 10 us ramp
let early_level = ok_rise - 0.02
let late_level = ok_fall - 0.02
let t_early_slow = early_level * 1e-3
let t_early_fast = 4300e-6 + early_level / corner_vdd * 10e-6
let t_late_slow = 2100e-6 + (2.1 - late_level) * 1e-3
let peak_slow = none
let peak_fast = none
let peak_down = none
let peak_hold = none
meas tran peak_slow max v(vdd_ok) from=0 to=$&t_early_slow
meas tran peak_fast max v(vdd_ok) from=4300u to=$&t_early_fast
meas tran peak_down max v(vdd_ok) from=$&t_late_slow to=4300u
meas tran peak_hold max v(vdd_ok) from=5400u to=5610u
let ok_early_peak = max(max(peak_slow, peak_fast), max(peak_down, peak_hold))

* release delay on the 10 us ramp
let t_fast_por_level = none
let t_fast_por = none
meas tran t_fast_por_level when v(vdd)=$&por_rise rise=1 from=4300u to=4310u
let t_fast_floor = 4300e-6 + 0.3 / corner_vdd * 10e-6
meas tran t_fast_por when por_above=0 rise=1 from=$&t_fast_floor to=4400u
let por_delay_us = (t_fast_por - t_fast_por_level) * 1e6

* settled current with vdd_ok high
let supply_avg = none
let ok_settled = none
meas tran supply_avg avg i(vsup) from=4380u to=4400u
meas tran ok_settled avg v(vdd_ok) from=4380u to=4400u
let supply_ua = -supply_avg * 1e6

* 1 us drops to 1.30 V from 4400 us and to 1.45 V from 4440 us, the slower counts
* The drop to 1.45 V gives the comparator only about 60 mV of overdrive.
let t_ok_drop = none
let t_ok_shallow = none
meas tran t_ok_drop when ok_above=0 fall=1 from=4400u to=4420u
meas tran t_ok_shallow when ok_above=0 fall=1 from=4440u to=4460u
* A drop that vdd_ok never sees counts as the whole 20 us of the drop.
let ok_delay_deep_us = 20
let ok_delay_shallow_us = 20
if t_ok_drop > 0
  let ok_delay_deep_us = (t_ok_drop - 4400e-6) * 1e6
end
if t_ok_shallow > 0
  let ok_delay_shallow_us = (t_ok_shallow - 4440e-6) * 1e6
end
let ok_delay_us = max(ok_delay_deep_us, ok_delay_shallow_us)

* vref at 0 V from 4501 us, then 1 mV/us from 4600 us
let ok_without_vref = none
let t_vref_rise = none
let vref_at_rise = none
meas tran ok_without_vref avg v(vdd_ok) from=4580u to=4600u
meas tran t_vref_rise when ok_above=0 rise=1 from=4600u to=5100u
meas tran vref_at_rise find v(vref) at=$&t_vref_rise
let ok_vref0 = ok_without_vref
let vref_low = vref_at_rise

* every measure found
let results = vector(17)
let results[0] = t_ok_rise
let results[1] = t_ok_fall
let results[2] = t_high_rise
let results[3] = t_high_fall
let results[4] = t_por_rise
let results[5] = t_por_fall
let results[6] = peak_slow
let results[7] = peak_fast
let results[8] = peak_down
let results[9] = t_fast_por_level
let results[10] = t_fast_por
let results[11] = supply_avg
let results[12] = ok_settled
let results[13] = ok_without_vref
let results[14] = t_vref_rise
let results[15] = vref_at_rise
let results[16] = peak_hold
let missing = mean(results eq none) * length(results)
if missing > 0
  echo "error: $&missing measures found nothing"
  quit 1
end

* supply_ua is defined with vdd_ok high
if ok_settled < 0.9 * corner_vdd
  echo "error: vdd_ok is not high at the corner's supply, so supply_ua has no meaning"
  quit 1
end

echo "ok_rise = $&ok_rise"
echo "ok_fall = $&ok_fall"
echo "ok_hyst_mv = $&ok_hyst_mv"
echo "high_rise = $&high_rise"
echo "high_fall = $&high_fall"
echo "high_hyst_mv = $&high_hyst_mv"
echo "por_rise = $&por_rise"
echo "por_fall = $&por_fall"
echo "por_delay_us = $&por_delay_us"
echo "ok_early_peak = $&ok_early_peak"
echo "supply_ua = $&supply_ua"
echo "ok_delay_deep_us = $&ok_delay_deep_us"
echo "ok_delay_shallow_us = $&ok_delay_shallow_us"
echo "ok_delay_us = $&ok_delay_us"
echo "ok_vref0 = $&ok_vref0"
echo "vref_low = $&vref_low"
.endc
.end
