* bias loop behind its drivers, code from bench sources, calibration finished
.include $ROOT/benches/include/loop_inputs.spice

xdut vdd 0 code0 code1 code2 code3 code4 code5 code6 cal_en run pg
+ iout0 iout1 iout2 iout3 iout4 iout5 iout6 iout7 rext bias_loop

* off-chip resistor, idle once calibration is done
rext rext 0 50k
cpad rext 0 10p
