* bamboo-bias loop: core, start-up, trim string and output mirrors
* Leaf netlists; signoff replaces each one that a configuration lists with its own view.
.include $ROOT/build/xschem/bias_core.spice
.include $ROOT/build/xschem/startup.spice
.include $ROOT/build/xschem/trim_array.spice
.include $ROOT/build/xschem/mirror_bank.spice
.include $ROOT/build/xschem/drivers.spice

.subckt bias_loop vdd vss code0 code1 code2 code3 code4 code5 code6 cal_en run pg
+ iout0 iout1 iout2 iout3 iout4 iout5 iout6 iout7 ical
* pg and nc close the core's loops here, where a loop-gain probe can break them
xcore vdd vss pg pg pc ng nc nc rs bias_core
xstart vdd vss pg ng nc run startup
xtrim rs vss code0 code1 code2 code3 code4 code5 code6 cal_en vdd trim_array
xbank vdd vss pg pc cal_en iout0 iout1 iout2 iout3 iout4 iout5 iout6 iout7 ical mirror_bank
* estimated routing load, removed once the blocks are drawn
xwires vss pg pc ng nc rs code0 code1 code2 code3 code4 code5 code6 cal_en run bias_loop_wires
.ends

.subckt bias_loop_wires vss pg pc ng nc rs code0 code1 code2 code3 code4 code5 code6 cal_en run
cpg pg vss 10f
cpc pc vss 8f
cng ng vss 4f
cnc nc vss 4f
crs rs vss 3f
cc0 code0 vss 4f
cc1 code1 vss 4f
cc2 code2 vss 4f
cc3 code3 vss 4f
cc4 code4 vss 4f
cc5 code5 vss 4f
cc6 code6 vss 4f
ccal cal_en vss 6f
crun run vss 3f
.ends
