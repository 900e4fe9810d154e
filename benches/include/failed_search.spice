* failed search: ready's peak, the final code and cal_en after the search has ended

.control
save vdd ready xdut.cal_en code0 code1 code2 code3 code4 code5 code6
tran 50n 300u 0 100n

meas tran ready_peak max v(ready) from=10u to=300u
meas tran cal_en_end avg xdut.cal_en from=280u to=300u
echo "ready_peak = $&ready_peak"
echo "cal_en_end = $&cal_en_end"
.endc
.include $ROOT/benches/include/code_pins.spice
