* mirror: spread of the eight outputs at the corner's trim code
.include $ROOT/spice/bias_loop.spice
.include $ROOT/benches/include/loop_fixture.spice
.include $ROOT/benches/include/loop_loads.spice
.include $ROOT/benches/include/trim_search.spice

.control
op
let currents = vector(8)
let k = 0
repeat 8
  let currents[k] = abs(i(vm$&k))
  let k = k + 1
end
let average = mean(currents)
let sigma = sqrt(mean((currents - average) ^ 2) * 8 / 7)
let sigma_pct = 100 * sigma / average
let mean_ua = average * 1e6
echo "mean_ua = $&mean_ua"
echo "sigma_pct = $&sigma_pct"
.endc
.end
