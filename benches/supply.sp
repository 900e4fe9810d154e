* supply: S at the corner's trim code and 8 codes either side
.include $ROOT/spice/bias_loop.spice
.include $ROOT/benches/include/loop_fixture.spice
.include $ROOT/benches/include/loop_loads.spice
.include $ROOT/benches/include/trim_search.spice

.control
* loop vectors live in the constants plot, which every sweep's plot still sees
setplot const
let found = $trim_code

* usable codes at the lowest supply
* From the trim code the walk goes up, then down, in steps of 8 codes and ending on codes 4
* and 123, while each step still moves the current the right way. An operating point of the
* extracted loop takes about 2 s, which is why the walk does not visit every code.
alter vsup dc = 1.62
let direction = 1
let trial = found
let previous = -1
let reference = 0
let usable_top = found
let usable_bottom = found
let current = 0
let moved = 0
let next = 0
dowhile direction ne 0
  let k = 0
  let rest = trial
  repeat 7
    let level = vhigh * (rest - 2 * floor(rest / 2))
    let rest = floor(rest / 2)
    alter vcode$&k dc = $&level
    let k = k + 1
  end
  op
  let current = abs(i(vm0))
  if previous < 0
    let reference = current
    let moved = 1
  else
    let moved = direction * (current - previous) gt 0
  end
  if moved
    if direction > 0
      let usable_top = trial
    else
      let usable_bottom = trial
    end
    let previous = current
    let next = trial + 8 * direction
    if (next > 123) & (trial < 123)
      let next = 123
    end
    if (next < 4) & (trial > 4)
      let next = 4
    end
    let trial = next
  end
  if (moved = 0) | (trial > 123) | (trial < 4)
    if direction > 0
      let direction = -1
      let trial = found - 8
      if trial < 4
        let trial = 4
      end
      let previous = reference
      if found <= 4
        let direction = 0
      end
    else
      let direction = 0
    end
  end
end
alter vsup dc = $&vhigh
setplot const
let margin = found - usable_bottom
if usable_top - found < margin
  let margin = usable_top - found
end
echo "usable_bottom = $&usable_bottom"
echo "usable_top = $&usable_top"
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
