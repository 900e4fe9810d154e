* stalled_ramp: the supply stops at 1.4 V, where ready must stay low

vsup vdd 0 pwl(0 0 10u 1.4)
.include $ROOT/benches/include/whole_fixture.spice

.control
save vdd ready xdut.run
tran 50n 400u 0 200n
meas tran ready_peak max v(ready) from=10u to=400u
meas tran run_peak max xdut.run from=10u to=400u
echo "ready_peak = $&ready_peak"
echo "run_peak = $&run_peak"
.endc
.end
