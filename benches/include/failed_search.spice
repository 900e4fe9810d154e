* failed search: ready's peak, the final code and cal_en after the search has ended

.control
save vdd ready xdut.cal_en code0 code1 code2 code3 code4 code5 code6
tran 50n 300u 0 100n

let end = length(vdd) - 1
let half = vdd[end] / 2
meas tran ready_peak max v(ready) from=10u to=300u
meas tran cal_en_end avg xdut.cal_en from=280u to=300u
let code = (v(code0)[end] gt half) + 2 * (v(code1)[end] gt half) + 4 * (v(code2)[end] gt half) + 8 * (v(code3)[end] gt half) + 16 * (v(code4)[end] gt half) + 32 * (v(code5)[end] gt half) + 64 * (v(code6)[end] gt half)
echo "ready_peak = $&ready_peak"
echo "cal_en_end = $&cal_en_end"
echo "code = $&code"
.endc
