* code on the pins at the end of the run

.control
let last = length(vdd) - 1
let pin_half = vdd[last] / 2
let code = 0
let k = 0
repeat 7
  let pin = v(code$&k)
  let code = code + (pin[last] gt pin_half) * 2 ^ k
  let k = k + 1
end
echo "code = $&code"
.endc
