* supply_change: after ready the supply crosses vdd_high's band edge and back, with a dip to 1.0 V during the second pass, then recal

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

* recal is high for 30 us from 825 us, after the last window of the band passes
.control
alter @vrecal_level[pwl] = [ 0 0 825u 0 825.005u 1 855u 1 855.005u 0 ]
save vdd ready timer xdut.vdd_ok xdut.vdd_high xdut.cal_en code0 code1 code2 code3 code4 code5 code6
save i(vm0) i(vm1) i(vm2) i(vm3) i(vm4) i(vm5) i(vm6) i(vm7)
tran 20n 970u 0 100n

let points = length(time)
let half = v(vdd) / 2
* the band passes and the dip are over by band_end, before recal
let band_end = 820u
meas tran ready_s when v(ready)=0.9 rise=1

* passes completed: cal_en falling with vdd_ok high from 1 us after the first ready until recal
* A pass frozen by the dip drops cal_en while vdd_ok is low, so it does not count.
let cal_before = xdut.cal_en[0,points-2]
let cal_after = xdut.cal_en[1,points-1]
let half_after = half[1,points-1]
let ok_after = xdut.vdd_ok[1,points-1] gt half_after
let late = (time[1,points-1] gt (ready_s + 1u)) and (time[1,points-1] lt band_end)
let ends = (cal_before gt half_after) and (cal_after le half_after) and ok_after and late
let passes = mean(ends) * length(ends)

* the dip must find the second pass under way
meas tran dip_start when v(timer)=4.2 rise=1
meas tran cal_at_dip find xdut.cal_en at=dip_start
let dip_in_pass = cal_at_dip gt 0.9

* ready wherever vdd_ok is high after the first ready
* ready follows vdd_ok through the logic's bridges a few nanoseconds later, so a microsecond
* either side of vdd_ok's return from the dip is left out. Its edge crosses vdd/2, where the
* mask starts, before the 0.9 V at which it is timed.
meas tran ok_back when xdut.vdd_ok=0.9 rise=2
let ok_high = xdut.vdd_ok gt half
let judged = ok_high and (time gt (ready_s + 1u)) and ((time lt (ok_back - 1u)) or (time gt (ok_back + 1u)))
let ready_frac = v(ready) / (v(vdd) + 1e-3)
let ready_low_frac = vecmin(ready_frac * judged + 10 * (1 - judged))

* code, cal_en, ready and outputs once a clock period
* Each is read 0.5 us before a falling clock edge, at the end of the half period that a trial
* has to settle. A period counts as ready where ready stays high from 2.5 us before its reading
* to 2.5 us after the next one, which keeps out the monitor's delay on a dip's edges.
let periods = 93
let sample_code = vector(periods)
let sample_cal = vector(periods)
let sample_ready = vector(periods)
let sample_current = vector(8 * periods)
let period = 1
while period lt periods
  let at_now = period * 10u - 0.5u
  meas tran supply_now find v(vdd) at=$&at_now
  let code_now = 0
  let bit = 0
  repeat 7
    meas tran pin_now find v(code$&bit) at=$&at_now
    let code_now = code_now + (pin_now gt (supply_now / 2)) * 2 ^ bit
    let bit = bit + 1
  end
  let sample_code[period] = code_now
  meas tran cal_now find xdut.cal_en at=$&at_now
  let sample_cal[period] = cal_now gt (supply_now / 2)
  let window_from = at_now - 2.5u
  let window_to = at_now + 12.5u
  meas tran ready_window min v(ready) from=$&window_from to=$&window_to
  let sample_ready[period] = (ready_window gt 0.8) and (window_from gt ready_s)
  let k = 0
  repeat 8
    meas tran now find i(vm$&k) at=$&at_now
    let sample_current[8 * period + k] = now
    let k = k + 1
  end
  let period = period + 1
end

* one code step at each code, from the passes' own single steps with cal_en high
let step_at = vector(128) * 0
let sample_move = vector(periods)
let period = 2
while period lt periods
  let prior = period - 1
  let code_step = abs(sample_code[period] - sample_code[prior])
  let move = 0
  let k = 0
  repeat 8
    let now = sample_current[8 * period + k]
    let before = sample_current[8 * prior + k]
    let output_move = 100 * abs(now - before) / abs(before)
    if output_move gt move
      let move = output_move
    end
    let k = k + 1
  end
  let sample_move[period] = move
  if sample_ready[prior] and sample_cal[prior] and sample_cal[period] and (code_step eq 1)
    let lower = sample_code[prior]
    if sample_code[period] lt lower
      let lower = sample_code[period]
    end
    let step_at[lower] = move
  end
  let period = period + 1
end
let smallest_step = vecmax(step_at)
let largest_step = vecmax(step_at)
let code_index = 0
repeat 128
  if (step_at[code_index] gt 0) and (step_at[code_index] lt smallest_step)
    let smallest_step = step_at[code_index]
  end
  let code_index = code_index + 1
end

* largest move of any output from one period to the next while ready is high, in code steps
* A move across codes counts in the step that the run measured there, and any other move in the
* smallest step it measured.
let move_pct = 0
let move_steps = 0
let period = 2
while (period lt periods) and (smallest_step gt 0)
  let prior = period - 1
  if sample_ready[prior]
    let yardstick = smallest_step
    let lower = sample_code[prior]
    if sample_code[period] lt lower
      let lower = sample_code[period]
    end
    if (sample_code[period] ne sample_code[prior]) and (step_at[lower] gt 0)
      let yardstick = step_at[lower]
    end
    if sample_move[period] gt move_pct
      let move_pct = sample_move[period]
    end
    if sample_move[period] gt (move_steps * yardstick)
      let move_steps = sample_move[period] / yardstick
    end
  end
  let period = period + 1
end

meas tran last_end when xdut.cal_en=0.9 fall=last to=$&band_end
let window_from = band_end - 20u
let window_to = band_end
.endc
.include $ROOT/benches/include/output_currents.spice
.control
let ready_us = ready_s * 1e6
meas tran last_pass when xdut.cal_en=0.9 rise=last to=$&band_end
let pass_us = last_pass * 1e6
let pass_end_us = last_end * 1e6
echo "ready_us = $&ready_us"
echo "passes = $&passes"
echo "dip_in_pass = $&dip_in_pass"
echo "last_pass_us = $&pass_us"
echo "last_pass_end_us = $&pass_end_us"
echo "ready_low_frac = $&ready_low_frac"
echo "smallest_step_pct = $&smallest_step"
echo "largest_step_pct = $&largest_step"
echo "move_pct = $&move_pct"
* no single step measured leaves the figure out, so its row fails
if smallest_step gt 0
  echo "move_steps = $&move_steps"
end

* outputs as 1 us means from the first ready, through each pass and for 60 us after it
* A window runs from each rise of cal_en after the first ready to 60 us after the fall that
* follows it, by which time ical and the preamp are off, and the first one from ready itself.
* A pass that the dip freezes ends its window at that fall. A pass still running at the end
* leaves the figure out, so its row fails.
let cal_high = xdut.cal_en gt half
let cal_up = (cal_high[1,points-1] - cal_high[0,points-2]) gt 0
let rises = mean(cal_up and (time[1,points-1] gt (ready_s + 1u))) * (points - 1)
let edge_from = vector(rises + 1)
let edge_to = vector(rises + 1)
let edge_from[0] = ready_s
let edge_to[0] = ready_s + 60u
let edge_complete = 1
let edge_rise = ready_s + 1u
let window = 1
while window le rises
  meas tran edge_rise when xdut.cal_en=0.9 rise=1 from=$&edge_rise
  let edge_fall = 0
  meas tran edge_fall when xdut.cal_en=0.9 fall=1 from=$&edge_rise
  if edge_fall le edge_rise
    let edge_complete = 0
  end
  meas tran ok_at_fall find xdut.vdd_ok at=$&edge_fall
  let edge_from[window] = edge_rise
  let edge_to[window] = edge_fall + 60u * (ok_at_fall gt 0.9)
  let edge_rise = edge_rise + 1u
  let window = window + 1
end
let window_target = 0.5 / @rext[resistance]
.endc
.include $ROOT/benches/include/edge_error.spice
.control
let recal_us = edge_from[rises] * 1e6
let recal_end_us = (edge_to[rises] - 60u) * 1e6
echo "recal_pass_us = $&recal_us"
echo "recal_pass_end_us = $&recal_end_us"
echo "edge_windows = $&window"
echo "edge_judged = $edge_judged_value"
if ($edge_judged_value gt 0) and (edge_complete gt 0)
  echo "edge_error_pct = $edge_error_value"
  echo "edge_peak_pct = $edge_peak_value"
end

set wr_singlescale
set wr_vecnames
wrdata supply_change_wave.txt vdd xdut.vdd_ok xdut.vdd_high ready xdut.cal_en code0 code1 code2 code3 code4 code5 code6 i(vm0)
.endc
.end
