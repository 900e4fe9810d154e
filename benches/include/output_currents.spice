* eight output currents averaged from window_from to window_to, and their worst error against the
* current that puts 0.5 V on the calibration resistor

.control
let currents = vector(8)
let k = 0
repeat 8
  meas tran iout$&k avg i(vm$&k) from=$&window_from to=$&window_to
  let currents[k] = iout$&k
  let k = k + 1
end
let target = 0.5 / @rext[resistance]
let error = 100 * abs(currents - target) / target
let error_pct = vecmax(error)

setcs unit = "_ua"
let k = 0
repeat 8
  let value = currents[k] * 1e6
  echo "iout$&k$unit = $&value"
  let k = k + 1
end
echo "error_pct = $&error_pct"
.endc
.include $ROOT/benches/include/code_pins.spice
