* worst output's 1 us running mean against window_target, over every 1 us that lies inside one of
* the windows edge_from to edge_to with ready high and the supply at 1.61 V or more, into edge_error,
* and the worst single time step there into edge_peak (both in percent)
* The mean is taken on the transient's own step from the outputs' integrated charge, so a spike
* shorter than a step still counts. edge_judged is the number of means that were judged.

.control
set edge_plot = $curplot
set edge_target = "$&window_target"

* outside a window, ready low or the supply below its range
let edge_inside = time lt 0
let edge_index = 0
while edge_index lt length(edge_from)
  let edge_inside = edge_inside or ((time ge edge_from[edge_index]) and (time le edge_to[edge_index]))
  let edge_index = edge_index + 1
end
let edge_bad = (not edge_inside) or (v(ready) lt (v(vdd) / 2)) or (v(vdd) lt 1.61)

* worst time step
let edge_peak = 0
let k = 0
repeat 8
  let edge_now = vecmax(100 * abs(i(vm$&k) - window_target) / window_target * (not edge_bad))
  if edge_now gt edge_peak
    let edge_peak = edge_now
  end
  let k = k + 1
end
set edge_peak_value = "$&edge_peak"

* running means from the integrals on an even grid
let edge_bad_time = integ(edge_bad)
let edge_charge0 = integ(i(vm0))
let edge_charge1 = integ(i(vm1))
let edge_charge2 = integ(i(vm2))
let edge_charge3 = integ(i(vm3))
let edge_charge4 = integ(i(vm4))
let edge_charge5 = integ(i(vm5))
let edge_charge6 = integ(i(vm6))
let edge_charge7 = integ(i(vm7))
linearize edge_bad_time edge_charge0 edge_charge1 edge_charge2 edge_charge3 edge_charge4 edge_charge5 edge_charge6 edge_charge7
let edge_points = length(time)
let edge_span = 1u
let edge_target = $edge_target
let edge_steps = floor(edge_span / (time[1] - time[0]) + 0.5)
let edge_last = edge_points - 1 - edge_steps
let edge_length = time[edge_steps, edge_points - 1] - time[0, edge_last]
* A mean is judged where its whole span holds less than 1 ns of bad time.
let edge_ok = (edge_bad_time[edge_steps, edge_points - 1] - edge_bad_time[0, edge_last]) lt 1n
let edge_judged = mean(edge_ok) * length(edge_ok)
let edge_error = 0
let k = 0
repeat 8
  let edge_charge = edge_charge$&k
  let edge_mean = (edge_charge[edge_steps, edge_points - 1] - edge_charge[0, edge_last]) / edge_length
  let edge_now = vecmax(100 * abs(edge_mean - edge_target) / edge_target * edge_ok)
  if edge_now gt edge_error
    let edge_error = edge_now
  end
  let k = k + 1
end
set edge_error_value = "$&edge_error"
set edge_judged_value = "$&edge_judged"
setplot $edge_plot
.endc
