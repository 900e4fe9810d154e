* bamboo-bias top level (hand-written)

.subckt bamboo_bias vdd vss clk vref recal rext
+ iout0 iout1 iout2 iout3 iout4 iout5 iout6 iout7
+ code0 code1 code2 code3 code4 code5 code6 ready

* bias loop, trim and output copies
xloop vdd vss code0 code1 code2 code3 code4 code5 code6 cal_en run pg
+ iout0 iout1 iout2 iout3 iout4 iout5 iout6 iout7 rext bias_loop

* power-on reset and supply thresholds, biased apart from the loop
xmonitor vdd vss vref por_n vdd_ok vdd_high supply_monitor

* calibration comparator, the preamp switched by a slow copy of cal_en
xramp vdd vss pg cal_en cal_soft cal_ramp
xpreamp vdd vss rext vref pg cal_soft pre_p pre_m cmp_preamp
xlatch vdd vss pre_p pre_m clk_buf cal_en cmp cmp_latch

* crossings between logic and analog nets
xdrivers vdd vss clk clk_buf cal_en_logic cal_en
+ code_logic0 code_logic1 code_logic2 code_logic3 code_logic4 code_logic5 code_logic6
+ code0 code1 code2 code3 code4 code5 code6
+ ready_logic ready cmp cmp_logic run run_logic
+ por_n por_n_logic vdd_ok vdd_ok_logic vdd_high vdd_high_logic drivers

* SAR controller in d_cosim
* The deck defines the model sar_ctrl with the path of the compiled wrapper.
* recal comes from the chip's logic, so it meets the controller's input directly.
asar_in [recal vdd_high_logic vdd_ok_logic por_n_logic run_logic cmp_logic clk_buf]
+ [recal_bit vdd_high_bit vdd_ok_bit por_n_bit run_bit cmp_bit clk_bit] logic_in
asar [recal_bit vdd_high_bit vdd_ok_bit por_n_bit run_bit cmp_bit clk_bit]
+ [ready_bit cal_en_bit code_bit6 code_bit5 code_bit4 code_bit3 code_bit2 code_bit1 code_bit0] sar_ctrl
asar_out [ready_bit cal_en_bit code_bit6 code_bit5 code_bit4 code_bit3 code_bit2 code_bit1 code_bit0]
+ [ready_logic cal_en_logic code_logic6 code_logic5 code_logic4 code_logic3 code_logic2 code_logic1 code_logic0]
+ logic_out

* The bridges stand for the logic's own cells, whose delay is small next to the
* 5 us half period, so 1 ns delays with 2 ns edges are set on purpose.
.model logic_in adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=1n fall_delay=1n
.model logic_out dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd}
+ input_load=1e-15 t_rise=2n t_fall=2n

* estimated wiring of the comparator, the monitor and the drivers, which are not drawn
xwires vss pre_p pre_m cmp clk_buf por_n vdd_ok vdd_high vdd_high_logic recal bamboo_bias_wires
.ends bamboo_bias

.subckt bamboo_bias_wires vss pre_p pre_m cmp clk_buf por_n vdd_ok vdd_high vdd_high_logic recal
cpre_p pre_p vss 5f
cpre_m pre_m vss 5f
ccmp cmp vss 5f
cclk clk_buf vss 15f
cpor_n por_n vss 5f
cvdd_ok vdd_ok vss 5f
cvdd_high vdd_high vss 5f
cvdd_high_logic vdd_high_logic vss 5f
crecal recal vss 5f
.ends bamboo_bias_wires
