* supply_change: after ready the supply crosses vdd_high's band edge and back, with a dip to 1.0 V during the second pass

* The supply ramps to the far end of the range and back in 100 us each: 1.62 V to 1.98 V at the
* slow corners, 1.98 V to 1.62 V at the fast ones and 1.8 V to 1.62 V at tt.
.param other = {vdd < 1.7 ? 1.98 : 1.62}
vsup base 0 pwl(0 0 10u {vdd} 180u {vdd} 280u {other} 440u {other} 540u {vdd})

* The dip has to land inside the second pass, whose start differs from corner to corner, so a
* timer starts with cal_en's first rise after 440 us and runs on from there. The dip starts 42 us
* later, just after the pass's first decision, and lasts 40 us with 1 us edges.
btimer 0 timer i = (time > 440u) && ((v(xdut.cal_en) > 0.5 * v(vdd)) || (v(timer) > 0.05)) ? 1u : 0
ctimer timer 0 10p
rtimer timer 0 1e12
bdip vdd base v = -(v(base) - 1.0) * min(max((v(timer) - 4.2) / 0.1, 0), 1) * min(max((8.3 - v(timer)) / 0.1, 0), 1)
.include $ROOT/benches/include/whole_fixture.spice

.control
save vdd ready timer xdut.vdd_ok xdut.vdd_high xdut.cal_en code0 code1 code2 code3 code4 code5 code6
save i(vm0) i(vm1) i(vm2) i(vm3) i(vm4) i(vm5) i(vm6) i(vm7)
tran 20n 820u 0 100n

let points = length(time)
let half = v(vdd) / 2
meas tran ready_s when v(ready)=0.9 rise=1

* passes completed: cal_en falling with vdd_ok high from 1 us after the first ready
* A pass frozen by the dip drops cal_en while vdd_ok is low, so it does not count.
let cal_before = xdut.cal_en[0,points-2]
let cal_after = xdut.cal_en[1,points-1]
let half_after = half[1,points-1]
let ok_after = xdut.vdd_ok[1,points-1] gt half_after
let late = time[1,points-1] gt (ready_s + 1u)
let ends = (cal_before gt half_after) and (cal_after le half_after) and ok_after and late
let passes = mean(ends) * length(ends)

* the dip must find the second pass under way
meas tran dip_start when v(timer)=4.2 rise=1
meas tran cal_at_dip find xdut.cal_en at=dip_start
let dip_in_pass = cal_at_dip gt 0.9

* ready wherever vdd_ok is high after the first ready
* ready follows vdd_ok through the logic's bridges, so the first microsecond after vdd_ok's
* return from the dip is left out.
meas tran ok_back when xdut.vdd_ok=0.9 rise=2
let ok_high = xdut.vdd_ok gt half
let judged = ok_high and (time gt (ready_s + 1u)) and ((time lt ok_back) or (time gt (ok_back + 1u)))
let ready_frac = v(ready) / (v(vdd) + 1e-3)
let ready_low_frac = vecmin(ready_frac * judged + 10 * (1 - judged))

* one trim step at the held code, from the half-LSB segment
* The segment is half an LSB of the string, so the outputs' move when the last pass raises
* cal_en, with the code unchanged for its four settling periods, is half a step.
meas tran last_pass when xdut.cal_en=0.9 rise=last
let held_from = last_pass - 6u
let held_to = last_pass - 1u
let half_from = last_pass + 25u
let half_to = last_pass + 35u
let half_step = 0
let k = 0
repeat 8
  meas tran held_now avg i(vm$&k) from=$&held_from to=$&held_to
  meas tran half_now avg i(vm$&k) from=$&half_from to=$&half_to
  let half_step = half_step + abs(half_now - held_now) / held_now / 8
  let k = k + 1
end
let step_pct = 200 * half_step

* largest move of any output from one period to the next while ready is high
* Each output is read 0.5 us before a falling clock edge. A pair counts where ready stays high
* from 2.5 us before the first reading to 2.5 us after the second, which keeps out the monitor's
* delay on a dip's edges.
let move_pct = 0
let period = 2
while period lt 82
  let at_now = period * 10u - 0.5u
  let at_before = at_now - 10u
  if at_before gt (ready_s + 2.5u)
    let window_from = at_before - 2.5u
    let window_to = at_now + 2.5u
    meas tran ready_window min v(ready) from=$&window_from to=$&window_to
    if ready_window gt 0.8
      let k = 0
      repeat 8
        meas tran now find i(vm$&k) at=$&at_now
        meas tran before find i(vm$&k) at=$&at_before
        let move = 100 * abs(now - before) / before
        if move gt move_pct
          let move_pct = move
        end
        let k = k + 1
      end
    end
  end
  let period = period + 1
end
let move_steps = move_pct / step_pct

meas tran last_end when xdut.cal_en=0.9 fall=last
let window_from = 800u
let window_to = 820u
.endc
.include $ROOT/benches/include/output_currents.spice
.control
let ready_us = ready_s * 1e6
let pass_us = last_pass * 1e6
let pass_end_us = last_end * 1e6
echo "ready_us = $&ready_us"
echo "passes = $&passes"
echo "dip_in_pass = $&dip_in_pass"
echo "last_pass_us = $&pass_us"
echo "last_pass_end_us = $&pass_end_us"
echo "ready_low_frac = $&ready_low_frac"
echo "step_pct = $&step_pct"
echo "move_pct = $&move_pct"
echo "move_steps = $&move_steps"

set wr_singlescale
set wr_vecnames
wrdata supply_change_wave.txt vdd xdut.vdd_ok xdut.vdd_high ready xdut.cal_en code0 code1 code2 code3 code4 code5 code6 i(vm0)
.endc
.end
