* model characterisation: the trim string alone, 10 uA through it
.include $ROOT/spice/bias_loop.spice
.include $ROOT/benches/include/loop_inputs.spice

xstring rs 0 code0 code1 code2 code3 code4 code5 code6 cal_en vdd trim_array
itest 0 rs 10u

* run comes from the loop, which this deck leaves out
rrun run 0 1k

.control
let vhigh = @vsup[dc]

* codes that give the fixed part and each bit's step
* Codes 0, 64 and 127 are left out, because the model is checked there.
foreach code 1 2 3 4 8 16 32 96
  let rest = $code
  let k = 0
  repeat 7
    let level = vhigh * (rest - 2 * floor(rest / 2))
    let rest = floor(rest / 2)
    alter vcode$&k dc = $&level
    let k = k + 1
  end
  op
  let ohms = v(rs) / 10u
  echo "r_code$code = $&ohms"
end

* half-LSB segment, in while cal_en is high
alter vlogic_low dc = $&vhigh
let k = 0
repeat 7
  alter vcode$&k dc = 0
  let k = k + 1
end
alter vcode0 dc = $&vhigh
op
let ohms = v(rs) / 10u
echo "r_code1_cal = $&ohms"
.endc
.end
