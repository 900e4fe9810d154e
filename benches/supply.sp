* supply: S at the corner's trim code and 8 codes either side
.include $ROOT/spice/bias_loop.spice
.include $ROOT/benches/include/loop_fixture.spice
.include $ROOT/benches/include/loop_loads.spice
.include $ROOT/benches/include/trim_search.spice

.control
* loop vectors live in the constants plot, which every sweep's plot still sees
setplot const
let found = $trim_code
let margin = found - 4
if 123 - found < margin
  let margin = 123 - found
end
echo "trim_margin = $&margin"

set wr_singlescale
set wr_vecnames
setcs suffix = ".txt"
let offsets = vector(3) * 8 - 8
let index = 0
repeat 3
  let trial = found + offsets[index]
  if trial < 0
    let trial = 0
  end
  if trial > 127
    let trial = 127
  end
  let k = 0
  let rest = trial
  repeat 7
    let level = vhigh * (rest - 2 * floor(rest / 2))
    let rest = floor(rest / 2)
    alter vcode$&k dc = $&level
    let k = k + 1
  end
  dc vsup 1.62 1.98 0.03
  wrdata supply_code$&trial$suffix i(vm0) i(vm1) i(vm2) i(vm3) i(vm4) i(vm5) i(vm6) i(vm7)
  let index = index + 1
end
.endc
.end
