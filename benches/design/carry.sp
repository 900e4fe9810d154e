trim string steps at the major carries
ir 0 rs 10u
vc0 c0 0 0
vc1 c1 0 0
vc2 c2 0 0
vc3 c3 0 0
vc4 c4 0 0
vc5 c5 0 0
vc6 c6 0 0
r0 c0 code0 1k
r1 c1 code1 1k
r2 c2 code2 1k
r3 c3 code3 1k
r4 c4 code4 1k
r5 c5 code5 1k
r6 c6 code6 1k
vsup vdd 0 {vdd}
xtrim rs 0 code0 code1 code2 code3 code4 code5 code6 0 vdd trim_array

.control
* string resistance in ohm at 10 uA, half-LSB segment out
set vs = 1.62
foreach code 0 127 15 16 31 32 63 64
  alter vc0 dc = $vs * (floor($code / 1) - 2 * floor($code / 2))
  alter vc1 dc = $vs * (floor($code / 2) - 2 * floor($code / 4))
  alter vc2 dc = $vs * (floor($code / 4) - 2 * floor($code / 8))
  alter vc3 dc = $vs * (floor($code / 8) - 2 * floor($code / 16))
  alter vc4 dc = $vs * (floor($code / 16) - 2 * floor($code / 32))
  alter vc5 dc = $vs * (floor($code / 32) - 2 * floor($code / 64))
  alter vc6 dc = $vs * (floor($code / 64) - 2 * floor($code / 128))
  op
  let rnow = v(rs) / 10u
  set r$code = "$&rnow"
end
let lsb = ($r0 - $r127) / 127
echo "r_code0 = $r0"
echo "r_code127 = $r127"
echo "lsb_ohm = $&lsb"
let step16 = ($r15 - $r16) / lsb
let step32 = ($r31 - $r32) / lsb
let step64 = ($r63 - $r64) / lsb
echo "step_15_16_lsb = $&step16"
echo "step_31_32_lsb = $&step32"
echo "step_63_64_lsb = $&step64"
.endc
.end
