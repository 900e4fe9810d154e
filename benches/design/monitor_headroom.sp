loop headroom at a held code against the supply, to set beside vdd_ok's threshold
.include $ROOT/spice/bias_loop.spice
.include $ROOT/build/xschem/cmp_preamp.spice

vsup vdd 0 1.62

* code bits through the logic's source impedance, each tied to vdd or to vss
rhigh0 vdd code_in0 1k
rhigh1 vdd code_in1 1k
rhigh2 vdd code_in2 1k
rhigh3 vdd code_in3 1k
rhigh4 vdd code_in4 1k
rhigh5 vdd code_in5 1k
rhigh6 vdd code_in6 1k
rlow0 code_in0 0 1k
rlow1 code_in1 0 1k
rlow2 code_in2 0 1k
rlow3 code_in3 0 1k
rlow4 code_in4 0 1k
rlow5 code_in5 0 1k
rlow6 code_in6 0 1k

* calibrating: cal_en high, so ical, the half-LSB segment and the preamp are on
rcal vdd cal_en_in 1k
vlogic_low logic_low 0 0
rclk logic_low clk_in 1k
rready logic_low ready_in 1k
rcmp logic_low cmp 1k

xdrivers vdd 0 clk_in clk_buf cal_en_in cal_en
+ code_in0 code_in1 code_in2 code_in3 code_in4 code_in5 code_in6
+ code0 code1 code2 code3 code4 code5 code6
+ ready_in ready cmp cmp_out run run_out
+ logic_low por_n_out logic_low vdd_ok_out logic_low vdd_high_out drivers

xramp vdd 0 pg cal_en cal_soft cal_ramp
xdut vdd 0 code0 code1 code2 code3 code4 code5 code6 cal_en run pg
+ iout0 iout1 iout2 iout3 iout4 iout5 iout6 iout7 ical bias_loop

* calibration copy into the off-chip resistor, and the preamp that weighs it against vref
* The resistor is set for each code below.
vmcal ical rext 0
rext rext 0 50k
vref_source vref_drive 0 0.5
rref vref_drive vref 1k
xpreamp vdd 0 rext vref pg cal_soft pre_p pre_m cmp_preamp

* next stage's mirror on every output
vm0 iout0 d0 0
vm1 iout1 d1 0
vm2 iout2 d2 0
vm3 iout3 d3 0
vm4 iout4 d4 0
vm5 iout5 d5 0
vm6 iout6 d6 0
vm7 iout7 d7 0
xl0 d0 d0 0 0 sky130_fd_pr__nfet_01v8 L=1 W=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0
xl1 d1 d1 0 0 sky130_fd_pr__nfet_01v8 L=1 W=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0
xl2 d2 d2 0 0 sky130_fd_pr__nfet_01v8 L=1 W=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0
xl3 d3 d3 0 0 sky130_fd_pr__nfet_01v8 L=1 W=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0
xl4 d4 d4 0 0 sky130_fd_pr__nfet_01v8 L=1 W=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0
xl5 d5 d5 0 0 sky130_fd_pr__nfet_01v8 L=1 W=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0
xl6 d6 d6 0 0 sky130_fd_pr__nfet_01v8 L=1 W=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0
xl7 d7 d7 0 0 sky130_fd_pr__nfet_01v8 L=1 W=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0

* The sweep starts at 1.70 V from the conducting state and walks down, so the core never
* has to start up inside it.
.nodeset v(pg)=0.6 v(xdut.ng)=0.85 v(xdut.nc)=1.0 v(xdut.pc)=0.3

.control
save vdd code0 code1 code2 code3 code4 code5 code6
save i(vm0) i(vm1) i(vm2) i(vm3) i(vm4) i(vm5) i(vm6) i(vm7) i(vmcal)
save @m.xpreamp.xm1.msky130_fd_pr__pfet_01v8[vds] @m.xpreamp.xm1.msky130_fd_pr__pfet_01v8[vdsat]

foreach code 91 110
  * one resistor of each bit goes open
  let bit = 0
  while bit < 7
    let weight = 2 ^ bit
    let set = floor($code / weight) - 2 * floor($code / (2 * weight))
    if set > 0
      alter rhigh$&bit = 1k
      alter rlow$&bit = 1e12
    else
      alter rhigh$&bit = 1e12
      alter rlow$&bit = 1k
    end
    let bit = bit + 1
  end

  * the off-chip resistor that puts this code on target, so rext sits at vref at 1.62 V
  alter rext = 50k
  alter vsup dc = 1.62
  op
  let balance = 0.5 / i(vmcal)
  alter rext = $&balance
  let rext_kohm = balance / 1e3
  echo "rext_kohm_c$code = $&rext_kohm"

  dc vsup 1.70 1.40 -2m

  * reference point 1.62 V, 40 steps into the sweep
  let supply = v(vdd)
  let at_nominal = 40
  if abs(supply[at_nominal] - 1.62) > 1e-6
    echo "error: the sweep has no point at 1.62 V"
    quit 1
  end

  * the code on the drivers' outputs, and a loop that conducts
  let applied = 0
  let bit = 0
  while bit < 7
    let pin = v(code$&bit)
    let applied = applied + (pin[at_nominal] gt 0.81) * 2 ^ bit
    let bit = bit + 1
  end
  if applied ne $code
    echo "error: code $&applied on the drivers' outputs, $code wanted"
    quit 1
  end
  let ical = i(vmcal)
  if ical[at_nominal] < 5e-6
    echo "error: the loop does not conduct at 1.62 V"
    quit 1
  end

  * worst relative change of any output against its own value at 1.62 V
  let worst = abs(ical / ical[at_nominal] - 1)
  foreach k 0 1 2 3 4 5 6 7
    let out = i(vm$k)
    let worst = max(worst, abs(out / out[at_nominal] - 1))
  end

  * walk down from 1.62 V to the first point out of each band
  let tail_margin = abs(@m.xpreamp.xm1.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xpreamp.xm1.msky130_fd_pr__pfet_01v8[vdsat])
  let points = length(supply)
  let last_in_tight = at_nominal
  let last_in_wide = at_nominal
  let tight_open = 1
  let wide_open = 1
  let k = at_nominal
  while k < points
    if worst[k] > 0.005
      let tight_open = 0
    end
    if worst[k] > 0.02
      let wide_open = 0
    end
    if tight_open > 0
      let last_in_tight = k
    end
    if wide_open > 0
      let last_in_wide = k
    end
    let k = k + 1
  end

  * a band that holds to the end of the sweep is reported at 1.40 V, its lower edge
  let lowest_tight = supply[last_in_tight]
  let lowest_wide = supply[last_in_wide]
  let margin_tight = tail_margin[last_in_tight] * 1e3
  let margin_wide = tail_margin[last_in_wide] * 1e3
  let margin_nominal = tail_margin[at_nominal] * 1e3
  let ical_ua = ical[at_nominal] * 1e6
  echo "ical_ua_c$code = $&ical_ua"
  echo "lowest_vdd_0p5pct_c$code = $&lowest_tight"
  echo "lowest_vdd_2pct_c$code = $&lowest_wide"
  echo "tail_margin_mv_1v62_c$code = $&margin_nominal"
  echo "tail_margin_mv_0p5pct_c$code = $&margin_tight"
  echo "tail_margin_mv_2pct_c$code = $&margin_wide"
end
.endc
.end
