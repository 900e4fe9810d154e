* model check: the loop at codes 0, 64 and 127 at both supply ends and the corner's own, and against temperature at code 64
.include $ROOT/spice/bias_loop.spice
.include $ROOT/benches/include/loop_fixture.spice
.include $ROOT/benches/include/loop_loads.spice

.control
let vown = @vsup[dc]

* supply ends
foreach millivolts 1620 1980
  let supply = $millivolts / 1000
  alter vsup dc = $&supply
  foreach code 0 127 64
    let rest = $code
    let k = 0
    repeat 7
      let level = supply * (rest - 2 * floor(rest / 2))
      let rest = floor(rest / 2)
      alter vcode$&k dc = $&level
      let k = k + 1
    end
    op
    let k = 0
    repeat 8
      let current = abs(i(vm$&k))
      echo "end $code $millivolts $&k = $&current"
      let k = k + 1
    end
  end
end

* corner's own supply, code 64 last for the temperature sweep
alter vsup dc = $&vown
foreach code 0 127 64
  let rest = $code
  let k = 0
  repeat 7
    let level = vown * (rest - 2 * floor(rest / 2))
    let rest = floor(rest / 2)
    alter vcode$&k dc = $&level
    let k = k + 1
  end
  op
  let k = 0
  repeat 8
    let current = abs(i(vm$&k))
    echo "check $code $&k = $&current"
    let k = k + 1
  end
end

* code 64 held from 0 C to 85 C
dc temp 0 85 5
let average = (abs(i(vm0)) + abs(i(vm1)) + abs(i(vm2)) + abs(i(vm3)) + abs(i(vm4)) + abs(i(vm5)) + abs(i(vm6)) + abs(i(vm7))) / 8
set wr_singlescale
set wr_vecnames
wrdata model_temp.txt average
.endc
.end
