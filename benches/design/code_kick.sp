* code_kick: the loop behind its drivers takes a pass's two code steps across a carry, as a recal pass does
* Each run holds code A with cal_en high, steps to A + 1 at 100 us, steps back to A on cal_en's
* falling edge at 150 us, and raises cal_en again at 250 us. A is each carry that a corner
* calibrates next to: 31 (ff_hot), 55 (ff_cold), 63, 69 (tt) and 91 (ss_cold).
.include $ROOT/spice/bias_loop.spice

vsup vdd 0 {vdd}

* code bits and cal_en as 0 or 1 from the control block, at the supply's level behind the
* logic's 1 kohm, with 2 ns edges as the SAR's bridges give them
vbit0 bit0 0 0
vbit1 bit1 0 0
vbit2 bit2 0 0
vbit3 bit3 0 0
vbit4 bit4 0 0
vbit5 bit5 0 0
vbit6 bit6 0 0
vbitcal bitcal 0 0
bcode0 code_src0 0 v = v(vdd) * v(bit0)
bcode1 code_src1 0 v = v(vdd) * v(bit1)
bcode2 code_src2 0 v = v(vdd) * v(bit2)
bcode3 code_src3 0 v = v(vdd) * v(bit3)
bcode4 code_src4 0 v = v(vdd) * v(bit4)
bcode5 code_src5 0 v = v(vdd) * v(bit5)
bcode6 code_src6 0 v = v(vdd) * v(bit6)
bcal cal_src 0 v = v(vdd) * v(bitcal)
rcode0 code_src0 code_in0 1k
rcode1 code_src1 code_in1 1k
rcode2 code_src2 code_in2 1k
rcode3 code_src3 code_in3 1k
rcode4 code_src4 code_in4 1k
rcode5 code_src5 code_in5 1k
rcode6 code_src6 code_in6 1k
rcal cal_src cal_en_in 1k
vlogic_low logic_low 0 0
rclk logic_low clk_in 1k
rready logic_low ready_in 1k
rcmp logic_low cmp 1k

xdrivers vdd 0 clk_in clk_buf cal_en_in cal_en
+ code_in0 code_in1 code_in2 code_in3 code_in4 code_in5 code_in6
+ code0 code1 code2 code3 code4 code5 code6
+ ready_in ready cmp cmp_out run run_out
+ logic_low por_n_out logic_low vdd_ok_out logic_low vdd_high_out drivers

xdut vdd 0 code0 code1 code2 code3 code4 code5 code6 cal_en run pg
+ iout0 iout1 iout2 iout3 iout4 iout5 iout6 iout7 rext bias_loop
rext rext 0 50k
cpad rext 0 10p
.include $ROOT/benches/include/loop_loads.spice

.control
set carries = ( 31 55 63 69 91 )
foreach a $carries
  let a_now = $a
  let b_now = a_now + 1
  let va = vector(7)
  let vb = vector(7)
  let bit = 0
  repeat 7
    let va[bit] = floor(a_now / 2 ^ bit) - 2 * floor(a_now / 2 ^ (bit + 1))
    let vb[bit] = floor(b_now / 2 ^ bit) - 2 * floor(b_now / 2 ^ (bit + 1))
    let bit = bit + 1
  end
  let a0 = va[0]
  let a1 = va[1]
  let a2 = va[2]
  let a3 = va[3]
  let a4 = va[4]
  let a5 = va[5]
  let a6 = va[6]
  let b0 = vb[0]
  let b1 = vb[1]
  let b2 = vb[2]
  let b3 = vb[3]
  let b4 = vb[4]
  let b5 = vb[5]
  let b6 = vb[6]
  alter @vbit0[pwl] = [ 0 $&a0 100u $&a0 100.002u $&b0 150u $&b0 150.002u $&a0 ]
  alter @vbit1[pwl] = [ 0 $&a1 100u $&a1 100.002u $&b1 150u $&b1 150.002u $&a1 ]
  alter @vbit2[pwl] = [ 0 $&a2 100u $&a2 100.002u $&b2 150u $&b2 150.002u $&a2 ]
  alter @vbit3[pwl] = [ 0 $&a3 100u $&a3 100.002u $&b3 150u $&b3 150.002u $&a3 ]
  alter @vbit4[pwl] = [ 0 $&a4 100u $&a4 100.002u $&b4 150u $&b4 150.002u $&a4 ]
  alter @vbit5[pwl] = [ 0 $&a5 100u $&a5 100.002u $&b5 150u $&b5 150.002u $&a5 ]
  alter @vbit6[pwl] = [ 0 $&a6 100u $&a6 100.002u $&b6 150u $&b6 150.002u $&a6 ]
  alter @vbitcal[pwl] = [ 0 1 150u 1 150.002u 0 250u 0 250.002u 1 ]
  save i(vm0) i(vm1) i(vm2) i(vm3) i(vm4) i(vm5) i(vm6) i(vm7)
  tran 20n 300u 0 20n

  * mean of the eight outputs, as 1 us running means from its integral on an even grid
  let out_mean = (i(vm0) + i(vm1) + i(vm2) + i(vm3) + i(vm4) + i(vm5) + i(vm6) + i(vm7)) / 8
  let charge = integ(out_mean)
  linearize charge
  let points = length(time)
  let steps = floor(1u / (time[1] - time[0]) + 0.5)
  let last = points - 1 - steps
  let run_mean = (charge[steps, points - 1] - charge[0, last]) / (time[steps, points - 1] - time[0, last])
  let start = time[0, last]

  * held currents: the last microsecond before the step back and before cal_en rises, and the end
  let held_b = run_mean[floor(149u / (time[1] - time[0]))]
  let held_low = run_mean[floor(249u / (time[1] - time[0]))]
  let held_end = run_mean[last]
  * step up with cal_en high, against A + 1's own current
  let in_up = (start ge 100u) and (start le 148u)
  let kick_up = vecmax(100 * abs(run_mean - held_b) / held_b * in_up)
  * step back on cal_en's fall: the first 10 us, and all 99 us, which hold ical's switching off on
  * its ramp (the preamp is not in this bench)
  let in_down = (start ge 150u) and (start le 159u)
  let kick_down = vecmax(100 * abs(run_mean - held_low) / held_low * in_down)
  let in_after = (start ge 150u) and (start le 248u)
  let kick_after = vecmax(100 * abs(run_mean - held_low) / held_low * in_after)
  * cal_en's rise at A
  let in_rise = (start ge 250u)
  let kick_rise = vecmax(100 * abs(run_mean - held_end) / held_end * in_rise)
  let held_ua = held_low * 1e6
  echo "held_ua_$a = $&held_ua"
  echo "kick_up_$a = $&kick_up"
  echo "kick_down_$a = $&kick_down"
  echo "kick_after_$a = $&kick_after"
  echo "kick_rise_$a = $&kick_rise"
  destroy all
end
.endc
.end
