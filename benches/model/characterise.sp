* model characterisation: core current against R_S at four supplies, and supply sensitivity
.include $ROOT/spice/bias_loop.spice
.include $ROOT/benches/include/loop_fixture.spice
.include $ROOT/benches/include/loop_loads.spice

.control
let vown = @vsup[dc]

* output current at the knots, mean of the eight outputs, at 1.62, 1.71, 1.80 and 1.98 V
* Codes 0, 64 and 127 are left out, because the model is checked there.
foreach millivolts 1620 1710 1800 1980
  let supply = $millivolts / 1000
  alter vsup dc = $&supply
  foreach code 8 24 40 56 72 88 104 120
    let rest = $code
    let k = 0
    repeat 7
      let level = supply * (rest - 2 * floor(rest / 2))
      let rest = floor(rest / 2)
      alter vcode$&k dc = $&level
      let k = k + 1
    end
    op
    let average = (abs(i(vm0)) + abs(i(vm1)) + abs(i(vm2)) + abs(i(vm3)) + abs(i(vm4)) + abs(i(vm5)) + abs(i(vm6)) + abs(i(vm7))) / 8
    echo "knot $code $millivolts = $&average"
  end
end

* supply sweep at code 72
alter vsup dc = $&vown
alter vcode0 dc = 0
alter vcode1 dc = 0
alter vcode2 dc = 0
alter vcode3 dc = $&vown
alter vcode4 dc = 0
alter vcode5 dc = 0
alter vcode6 dc = $&vown
dc vsup 1.62 1.98 0.18
let low = abs(i(vm0)[0])
let high = abs(i(vm0)[2])
let middle = abs(i(vm0)[1])
echo "i_supply_low = $&low"
echo "i_supply_mid = $&middle"
echo "i_supply_high = $&high"
.endc
.end
