* whole circuit with the bench around it: clock, reference, off-chip resistor, next-stage loads
.include $ROOT/spice/bamboo_bias.spice
.include $ROOT/spice/bias_loop.spice
.model sar_ctrl d_cosim simulation="$ROOT/build/sar/sar_wrap.so"

vclk clk_src 0 pulse(0 {vdd} 5u 5n 5n 4.995u 10u)
rclk clk_src clk 1k
* vref stays at 0.5 V; a bench delays it by altering the exponential or steps it with the pwl
vref_src vref_mid 0 dc 0.5 exp(0.5 0.5 0 1 0 1)
vref_step vref_src vref_mid pwl(0 0 1 0)
rref vref_src vref 1k

* recal from the chip's logic, low unless a bench alters its pwl (0 low, 1 high)
vrecal_level recal_level 0 pwl(0 0 1 0)
brecal recal_src 0 v = v(vdd) * v(recal_level)
rrecal recal_src recal 1k

* off-chip resistor with its pad capacitance
.param rcal = 50k
rext rext 0 {rcal}
cpad rext 0 10p

xdut vdd 0 clk vref recal rext
+ iout0 iout1 iout2 iout3 iout4 iout5 iout6 iout7
+ code0 code1 code2 code3 code4 code5 code6 ready bamboo_bias

* next-stage mirrors
vm0 iout0 load0 0
vm1 iout1 load1 0
vm2 iout2 load2 0
vm3 iout3 load3 0
vm4 iout4 load4 0
vm5 iout5 load5 0
vm6 iout6 load6 0
vm7 iout7 load7 0
xload0 load0 load0 0 0 sky130_fd_pr__nfet_01v8 l=2 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload1 load1 load1 0 0 sky130_fd_pr__nfet_01v8 l=2 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload2 load2 load2 0 0 sky130_fd_pr__nfet_01v8 l=2 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload3 load3 load3 0 0 sky130_fd_pr__nfet_01v8 l=2 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload4 load4 load4 0 0 sky130_fd_pr__nfet_01v8 l=2 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload5 load5 load5 0 0 sky130_fd_pr__nfet_01v8 l=2 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload6 load6 load6 0 0 sky130_fd_pr__nfet_01v8 l=2 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload7 load7 load7 0 0 sky130_fd_pr__nfet_01v8 l=2 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* code and ready pins see a logic input each
ccode0 code0 0 5f
ccode1 code1 0 5f
ccode2 code2 0 5f
ccode3 code3 0 5f
ccode4 code4 0 5f
ccode5 code5 0 5f
ccode6 code6 0 5f
cready ready 0 5f
