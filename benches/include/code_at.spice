* code on the pins at time code_at, into the vector code_read

.control
let code_read = 0
let bit = 0
repeat 7
  meas tran pin_now find v(code$&bit) at=$&code_at
  meas tran supply_now find v(vdd) at=$&code_at
  let code_read = code_read + (pin_now gt (supply_now / 2)) * 2 ^ bit
  let bit = bit + 1
end
.endc
