* model characterisation: core current against R_S and supply sensitivity
.include $ROOT/spice/bias_loop.spice
.include $ROOT/benches/include/loop_fixture.spice
.include $ROOT/benches/include/loop_loads.spice

.control
let vhigh = @vsup[dc]

* output current at the knots, mean of the eight outputs, at the corner's supply and at 1.98 V
* Codes 0, 64 and 127 are left out, because the model is checked there.
foreach code 8 24 40 56 72 88 104 120
  let rest = $code
  let k = 0
  repeat 7
    let level = vhigh * (rest - 2 * floor(rest / 2))
    let rest = floor(rest / 2)
    alter vcode$&k dc = $&level
    let k = k + 1
  end
  op
  let average = (abs(i(vm0)) + abs(i(vm1)) + abs(i(vm2)) + abs(i(vm3)) + abs(i(vm4)) + abs(i(vm5)) + abs(i(vm6)) + abs(i(vm7))) / 8
  echo "i_code$code = $&average"
  if vhigh < 1.979
    alter vsup dc = 1.98
    op
    let average = (abs(i(vm0)) + abs(i(vm1)) + abs(i(vm2)) + abs(i(vm3)) + abs(i(vm4)) + abs(i(vm5)) + abs(i(vm6)) + abs(i(vm7))) / 8
    alter vsup dc = $&vhigh
  end
  echo "i_high_code$code = $&average"
end

* supply sweep at code 72
alter vcode3 dc = $&vhigh
alter vcode4 dc = 0
alter vcode5 dc = 0
alter vcode6 dc = $&vhigh
dc vsup 1.62 1.98 0.18
let low = abs(i(vm0)[0])
let high = abs(i(vm0)[2])
let middle = abs(i(vm0)[1])
echo "i_supply_low = $&low"
echo "i_supply_mid = $&middle"
echo "i_supply_high = $&high"
.endc
.end
