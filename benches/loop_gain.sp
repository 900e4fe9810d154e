* loop_gain: the core's loop opened at the gate of P1 and the bias branch opened at the nc diode, at the corner's trim code
.include $ROOT/spice/bias_loop.spice
.include $ROOT/benches/include/loop_inputs.spice
.include $ROOT/benches/include/loop_loads.spice

* the loop of spice/bias_loop.spice with two probes, each zero at DC
* core_drive is pg, and bias_load is nc
xcore vdd 0 core_drive core_load pc ng bias_load bias_drive rs bias_core
vcore core_load core_drive dc 0 ac 0
icore 0 core_drive dc 0 ac 0
vbias bias_load bias_drive dc 0 ac 0
ibias 0 bias_drive dc 0 ac 0
xstart vdd 0 core_drive ng bias_load run startup
xtrim rs 0 code0 code1 code2 code3 code4 code5 code6 cal_en vdd trim_array
xbank vdd 0 core_drive pc cal_en iout0 iout1 iout2 iout3 iout4 iout5 iout6 iout7 rext mirror_bank

rext rext 0 50k
cpad rext 0 10p

.include $ROOT/benches/include/trim_search.spice

.control
set loops = ( core bias )
.endc
.include $ROOT/benches/include/loop_gain.spice
.end
