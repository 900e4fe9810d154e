* compliance: output current against output voltage at the corner's trim code
.include $ROOT/spice/bias_loop.spice
.include $ROOT/benches/include/loop_fixture.spice

* every output held at one swept node, 0.6 V for the trim search
vforce force 0 0.6
vm0 iout0 force 0
vm1 iout1 force 0
vm2 iout2 force 0
vm3 iout3 force 0
vm4 iout4 force 0
vm5 iout5 force 0
vm6 iout6 force 0
vm7 iout7 force 0

.include $ROOT/benches/include/trim_search.spice

.control
dc vforce 0 0.9 0.01
let shift = vector(8)
let k = 0
repeat 8
  let current = abs(i(vm$&k))
  let shift[k] = (vecmax(current) - vecmin(current)) / mean(current)
  let k = k + 1
end
let shift_pct = 100 * vecmax(shift)
echo "shift_pct = $&shift_pct"
.endc
.end
