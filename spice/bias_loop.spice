* bamboo-bias loop: core, start-up, trim string and output mirrors
* Leaf netlists; signoff replaces each one that a configuration lists with its own view.
.include $ROOT/build/xschem/bias_core.spice
.include $ROOT/build/xschem/startup.spice
.include $ROOT/build/xschem/trim_array.spice
.include $ROOT/build/xschem/mirror_bank.spice
.include $ROOT/build/xschem/cal_ramp.spice
.include $ROOT/build/xschem/drivers.spice

.subckt bias_loop vdd vss code0 code1 code2 code3 code4 code5 code6 cal_en run pg
+ iout0 iout1 iout2 iout3 iout4 iout5 iout6 iout7 ical
* pg and nc close the core's loops here, where a loop-gain probe can break them
xcore vdd vss pg pg pc ng nc nc rs bias_core
xstart vdd vss pg ng nc run startup
xtrim rs vss code0 code1 code2 code3 code4 code5 code6 cal_en vdd trim_array
* ical turns on and off with a slow copy of cal_en
xramp vdd vss pg cal_en cal_soft cal_ramp
xbank vdd vss pg pc cal_soft iout0 iout1 iout2 iout3 iout4 iout5 iout6 iout7 ical mirror_bank
.ends
