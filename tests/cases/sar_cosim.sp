SAR controller through d_cosim against an ideal comparison of its code

* Clock, run, threshold and the supply monitor's outputs
* Each phase k starts when run rises at 52 us + k * 200 us, 3 us before a falling clock edge.
* run drops for 30 us (three falling edges) between phases, while the threshold moves on.
* Phase 0 has a 5 us dip on run after ready, which must be ignored, and phase 3 one during the
* search, which must restart it. In phase 5 the threshold drops after ready, and the held code
* must not move. The searches of phases 1 and 2 end at code 0 and 127, so they fail: ready
* stays low and the code returns to 64 with cal_en low. por_n is low for the first 30 us and
* vdd_ok for the first 40 us. In phase 6 a 1 us dip of vdd_ok between two clock edges restarts
* the search, a 10 us dip after ready takes ready low and leaves the code, and a 2 us pulse of
* por_n between two clock edges resets everything.
* Phase 7 is the search that follows, with a recal pulse during it that must be ignored. After
* ready, the threshold drops to 108.5 with a recal pulse at 1700 us, and the pass must walk the
* code down to 108. A 20 us low on vdd_high at 1860 us is too short to start a pass. At 1900 us
* the threshold rises to 111.5 and vdd_high falls for good, so a pass walks up to 111, and a
* recal pulse during it must not start another.
.param vdd=1.8
vclk clk 0 pulse(0 {vdd} 0 5n 5n 4.995u 10u)
vrun run 0 pwl(0 0 51.99u 0 52u {vdd}
+ 192.49u {vdd} 192.5u 0 197.49u 0 197.5u {vdd}
+ 221.99u {vdd} 222u 0 251.99u 0 252u {vdd}
+ 421.99u {vdd} 422u 0 451.99u 0 452u {vdd}
+ 621.99u {vdd} 622u 0 651.99u 0 652u {vdd}
+ 742.49u {vdd} 742.5u 0 747.49u 0 747.5u {vdd}
+ 821.99u {vdd} 822u 0 851.99u 0 852u {vdd}
+ 1021.99u {vdd} 1022u 0 1051.99u 0 1052u {vdd}
+ 1221.99u {vdd} 1222u 0 1251.99u 0 1252u {vdd})
vthreshold threshold 0 pwl(0 37.5 221.99u 37.5 222u 0.5 421.99u 0.5 422u 127.5
+ 621.99u 127.5 622u 79.5 821.99u 79.5 822u 63.5 1021.99u 63.5 1022u 64.5
+ 1194.99u 64.5 1195u 10.5 1236.99u 10.5 1237u 115.5
+ 1699.99u 115.5 1700u 108.5 1899.99u 108.5 1900u 111.5)
vpor por_n 0 pwl(0 0 29.99u 0 30u {vdd} 1509.99u {vdd} 1510u 0 1511.99u 0 1512u {vdd})
vok vdd_ok 0 pwl(0 0 39.99u 0 40u {vdd} 1342.49u {vdd} 1342.5u 0 1343.49u 0 1343.5u {vdd}
+ 1489.99u {vdd} 1490u 0 1499.99u 0 1500u {vdd})
vhigh vdd_high 0 pwl(0 0 39.99u 0 40u {vdd} 1859.99u {vdd} 1860u 0 1879.99u 0 1880u {vdd}
+ 1899.99u {vdd} 1900u 0)
vrecal recal 0 pwl(0 0 1589.99u 0 1590u {vdd} 1609.99u {vdd} 1610u 0
+ 1699.99u 0 1700u {vdd} 1719.99u {vdd} 1720u 0 1979.99u 0 1980u {vdd} 1999.99u {vdd} 2000u 0)

* Bridges
.model to_logic adc_bridge in_low={0.45*vdd} in_high={0.55*vdd} rise_delay=1n fall_delay=1n
.model to_analog dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=1n t_fall=1n
.model latch d_dff clk_delay=1u set_delay=1n reset_delay=1n rise_delay=1n fall_delay=1n ic=0

* Controller under test
* d_cosim takes each vector MSB first.
.model sar d_cosim simulation="build/sar/sar_wrap.so"
ain [clk run above por_n vdd_ok vdd_high recal] [clk_d run_d above_d por_n_d vdd_ok_d vdd_high_d recal_d]
+ to_logic
asar [recal_d vdd_high_d vdd_ok_d por_n_d run_d cmp_d clk_d] [ready_d cal_en_d c6 c5 c4 c3 c2 c1 c0] sar
aout [ready_d cal_en_d c6 c5 c4 c3 c2 c1 c0]
+ [ready cal_en code6 code5 code4 code3 code2 code1 code0] to_analog

* Ideal loop
* The comparison is latched 1 us after the rising clock edge, like a slow StrongARM.
bcode code 0 v = (64*v(code6) + 32*v(code5) + 16*v(code4) + 8*v(code3)
+ + 4*v(code2) + 2*v(code1) + v(code0)) / {vdd}
babove above 0 v = v(code) > v(threshold) ? {vdd} : 0
alatch above_d clk_d NULL NULL cmp_d NULL latch

.control
set num_threads=1
save clk run por_n vdd_ok vdd_high recal code ready cal_en
tran 50n 2.1m 0 1u

* power-up, after the first falling edge with por_n low
meas tran power_up_code find v(code) at=7u
meas tran power_up_cal_en find v(cal_en) at=7u

* phase 0
meas tran reset_code0 find v(code) at=57u
meas tran reset_ready0 find v(ready) at=57u
meas tran reset_cal_en0 find v(cal_en) at=57u
meas tran ready_rise0 when v(ready)=0.9 rise=1 td=52u
meas tran cal_en_fall0 when v(cal_en)=0.9 fall=1 td=52u
meas tran ready_min0 min v(ready) from=186u to=221u
meas tran code0 find v(code) at=220u

* phase 1
meas tran reset_code1 find v(code) at=257u
meas tran reset_ready1 find v(ready) at=257u
meas tran reset_cal_en1 find v(cal_en) at=257u
meas tran cal_en_fall1 when v(cal_en)=0.9 fall=1 td=252u
meas tran ready_peak1 max v(ready) from=257u to=421u
meas tran cal_en_end1 find v(cal_en) at=421u
meas tran code1 find v(code) at=420u

* phase 2
meas tran reset_code2 find v(code) at=457u
meas tran reset_ready2 find v(ready) at=457u
meas tran reset_cal_en2 find v(cal_en) at=457u
meas tran cal_en_fall2 when v(cal_en)=0.9 fall=1 td=452u
meas tran ready_peak2 max v(ready) from=457u to=621u
meas tran cal_en_end2 find v(cal_en) at=621u
meas tran code2 find v(code) at=620u

* phase 3
meas tran reset_code3 find v(code) at=657u
meas tran reset_ready3 find v(ready) at=657u
meas tran reset_cal_en3 find v(cal_en) at=657u
meas tran ready_rise3 when v(ready)=0.9 rise=1 td=652u
meas tran cal_en_fall3 when v(cal_en)=0.9 fall=1 td=652u
meas tran dip_code3 find v(code) at=749u
meas tran dip_ready_peak3 max v(ready) from=748u to=821u
meas tran ready_min3 min v(ready) from=786u to=821u
meas tran code3 find v(code) at=820u

* phase 4
meas tran reset_code4 find v(code) at=857u
meas tran reset_ready4 find v(ready) at=857u
meas tran reset_cal_en4 find v(cal_en) at=857u
meas tran ready_rise4 when v(ready)=0.9 rise=1 td=852u
meas tran cal_en_fall4 when v(cal_en)=0.9 fall=1 td=852u
meas tran ready_min4 min v(ready) from=986u to=1021u
meas tran code4 find v(code) at=1020u

* phase 5
meas tran reset_code5 find v(code) at=1057u
meas tran reset_ready5 find v(ready) at=1057u
meas tran reset_cal_en5 find v(cal_en) at=1057u
meas tran ready_rise5 when v(ready)=0.9 rise=1 td=1052u
meas tran cal_en_fall5 when v(cal_en)=0.9 fall=1 td=1052u
meas tran ready_min5 min v(ready) from=1186u to=1221u
meas tran code5 find v(code) at=1220u

* phase 6
meas tran reset_code6 find v(code) at=1257u
meas tran reset_ready6 find v(ready) at=1257u
meas tran reset_cal_en6 find v(cal_en) at=1257u
meas tran dip_code6 find v(code) at=1349u
meas tran dip_ready_peak6 max v(ready) from=1344u to=1470u
meas tran ready_rise6 when v(ready)=0.9 rise=1 td=1252u
meas tran cal_en_fall6 when v(cal_en)=0.9 fall=1 td=1252u
meas tran ready_min6 min v(ready) from=1476u to=1489u
meas tran code6 find v(code) at=1489u
meas tran held_peak6 max v(ready) from=1490.5u to=1499.5u
meas tran held_code6 find v(code) at=1499u
meas tran back_ready6 find v(ready) at=1505u
meas tran back_code6 find v(code) at=1505u

* por_n between two clock edges
meas tran por_code find v(code) at=1511u
meas tran por_ready find v(ready) at=1511u
meas tran por_cal_en find v(cal_en) at=1511u

* phase 7
meas tran ready_rise7 when v(ready)=0.9 rise=1 td=1512u
meas tran cal_en_fall7 when v(cal_en)=0.9 fall=1 td=1512u
meas tran code7 find v(code) at=1690u
meas tran recal_rise7 when v(cal_en)=0.9 rise=1 td=1700u
meas tran recal_fall7 when v(cal_en)=0.9 fall=1 td=1700u
meas tran recal_code7 find v(code) at=1850u
meas tran glitch_cal_en7 max v(cal_en) from=1840u to=1950u
meas tran band_rise7 when v(cal_en)=0.9 rise=1 td=1900u
meas tran band_fall7 when v(cal_en)=0.9 fall=1 td=1900u
meas tran band_code7 find v(code) at=2090u
meas tran band_cal_en_end7 max v(cal_en) from=2040u to=2100u
meas tran pass_ready_min7 min v(ready) from=1650u to=2100u
.endc

.end
