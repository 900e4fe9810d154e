* trim search: the code whose output 0 lies nearest 10 uA, held in trim_code and left on the sources

.control
* Search vectors are made before the first analysis, so every later plot still sees them.
let vhigh = @vsup[dc]

* Steps 0 to 6 find the highest code at or below 10 uA bit by bit, steps 7 and 8 weigh it
* against the next code up, and step 9 puts the chosen code back on the sources.
let code = 0
let bit = 64
let trial = 0
let step = 0
let k = 0
let rest = 0
let level = 0
let below = 0
let above = 1
dowhile step < 10
  if step < 7
    let trial = code + bit
  else
    let trial = code
    if step = 8
      let trial = code + 1
    end
  end

  if trial < 128
    let k = 0
    let rest = trial
    repeat 7
      let level = vhigh * (rest - 2 * floor(rest / 2))
      let rest = floor(rest / 2)
      alter vcode$&k dc = $&level
      let k = k + 1
    end
  end

  if step < 7
    op
    if abs(i(vm0)) <= 10u
      let code = trial
    end
    let bit = floor(bit / 2)
  end
  if step = 7
    op
    let below = abs(i(vm0))
  end
  if step = 8
    if trial < 128
      op
      let above = abs(i(vm0))
    end
    if abs(above - 10u) < abs(below - 10u)
      let code = code + 1
    end
  end
  let step = step + 1
end

* code read back from the sources
let applied = 0
let k = 0
repeat 7
  set source = "@vcode$&k"
  let level = $source[dc]
  let applied = applied + (level gt vhigh / 2) * 2 ^ k
  let k = k + 1
end
let trim_offset = applied - code
set trim_code = "$&code"
echo "trim_code = $&code"
echo "trim_applied = $&applied"
echo "trim_offset = $&trim_offset"
.endc
