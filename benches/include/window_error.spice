* worst output's distance from window_target, averaged from window_from to window_to, into window_error

.control
let window_error = 0
let k = 0
repeat 8
  meas tran window_current avg i(vm$&k) from=$&window_from to=$&window_to
  let error = 100 * abs(window_current - window_target) / window_target
  if error gt window_error
    let window_error = error
  end
  let k = k + 1
end
.endc
