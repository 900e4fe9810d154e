* supply, code sources and logic inputs through the drivers, calibration finished

vsup vdd 0 {vdd}

* code bits and logic inputs through the logic's source impedance
vcode0 code_src0 0 0
vcode1 code_src1 0 0
vcode2 code_src2 0 0
vcode3 code_src3 0 0
vcode4 code_src4 0 0
vcode5 code_src5 0 0
vcode6 code_src6 0 0
rcode0 code_src0 code_in0 1k
rcode1 code_src1 code_in1 1k
rcode2 code_src2 code_in2 1k
rcode3 code_src3 code_in3 1k
rcode4 code_src4 code_in4 1k
rcode5 code_src5 code_in5 1k
rcode6 code_src6 code_in6 1k
vlogic_low logic_low 0 0
rclk logic_low clk_in 1k
rcal logic_low cal_en_in 1k
rready logic_low ready_in 1k
rcmp logic_low cmp 1k

xdrivers vdd 0 clk_in clk_buf cal_en_in cal_en
+ code_in0 code_in1 code_in2 code_in3 code_in4 code_in5 code_in6
+ code0 code1 code2 code3 code4 code5 code6
+ ready_in ready cmp cmp_out run run_out
+ logic_low por_n_out logic_low vdd_ok_out logic_low vdd_high_out drivers
