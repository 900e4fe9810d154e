* trim search: the code whose output 0 lies nearest 10 uA, held in trim_code

.control
* Search vectors are made before the first analysis, so every later plot still sees them.
let vhigh = @vsup[dc]

* binary search for the highest code at or below 10 uA
let code = 0
let bit = 64
let trial = 0
let k = 0
let rest = 0
let level = 0
let below = 0
let above = 0
dowhile bit >= 1
  let trial = code + bit
  let k = 0
  let rest = trial
  repeat 7
    let level = vhigh * (rest - 2 * floor(rest / 2))
    let rest = floor(rest / 2)
    alter vcode$&k dc = $&level
    let k = k + 1
  end
  op
  if abs(i(vm0)) <= 10u
    let code = trial
  end
  let bit = floor(bit / 2)
end

* the next code up may land nearer
let trial = code
repeat 2
  let k = 0
  let rest = trial
  repeat 7
    let level = vhigh * (rest - 2 * floor(rest / 2))
    let rest = floor(rest / 2)
    alter vcode$&k dc = $&level
    let k = k + 1
  end
  op
  if trial = code
    let below = abs(i(vm0))
  else
    let above = abs(i(vm0))
  end
  let trial = code + 1
end
if code < 127
  if abs(above - 10u) < abs(below - 10u)
    let code = code + 1
  end
end
set trim_code = "$&code"
echo "trim_code = $&code"
.endc
