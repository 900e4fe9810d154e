saturation margin of every loop, bias and copy device at 1.62 V
.include $ROOT/spice/bias_loop.spice

vdd vdd 0 1.62
vc0 c0 0 0
vc1 c1 0 0
vc2 c2 0 0
vc3 c3 0 0
vc4 c4 0 0
vc5 c5 0 0
vc6 c6 0 0
vcal cal 0 1.62
r0 c0 code0 1k
r1 c1 code1 1k
r2 c2 code2 1k
r3 c3 code3 1k
r4 c4 code4 1k
r5 c5 code5 1k
r6 c6 code6 1k
rcal cal cal_en 1k
xdut vdd 0 code0 code1 code2 code3 code4 code5 code6 cal_en run pg o0 o1 o2 o3 o4 o5 o6 o7 ical bias_loop

* next stage's mirror on every output
vm0 o0 d0 0
xl0 d0 d0 0 0 sky130_fd_pr__nfet_01v8 L=1 W=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0
xl1 o1 o1 0 0 sky130_fd_pr__nfet_01v8 L=1 W=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0
xl2 o2 o2 0 0 sky130_fd_pr__nfet_01v8 L=1 W=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0
xl3 o3 o3 0 0 sky130_fd_pr__nfet_01v8 L=1 W=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0
xl4 o4 o4 0 0 sky130_fd_pr__nfet_01v8 L=1 W=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0
xl5 o5 o5 0 0 sky130_fd_pr__nfet_01v8 L=1 W=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0
xl6 o6 o6 0 0 sky130_fd_pr__nfet_01v8 L=1 W=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0
xl7 o7 o7 0 0 sky130_fd_pr__nfet_01v8 L=1 W=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0
rext ical 0 50k
.option method=gear
.nodeset v(pg)=0.6 v(xdut.ng)=0.85 v(xdut.nc)=1.0 v(xdut.pc)=0.3 v(xdut.xstart.det)=1.62 v(xdut.xstart.on)=1.62 v(xdut.xstart.detb)=0 v(xdut.xstart.runb)=0 v(run)=1.62

.control
* V_DS - V_DSAT in mV for each device, at one code
set vsup = 1.62
alter vcal dc = $vsup
set trial = 0
foreach step 64 32 16 8 4 2 1
  let c = $trial + $step
  set cs = "$&c"
  alter vc0 dc = $vsup * (floor($cs / 1) - 2 * floor($cs / 2))
  alter vc1 dc = $vsup * (floor($cs / 2) - 2 * floor($cs / 4))
  alter vc2 dc = $vsup * (floor($cs / 4) - 2 * floor($cs / 8))
  alter vc3 dc = $vsup * (floor($cs / 8) - 2 * floor($cs / 16))
  alter vc4 dc = $vsup * (floor($cs / 16) - 2 * floor($cs / 32))
  alter vc5 dc = $vsup * (floor($cs / 32) - 2 * floor($cs / 64))
  alter vc6 dc = $vsup * (floor($cs / 64) - 2 * floor($cs / 128))
  op
  if i(vm0) < 10e-6
    set trial = $cs
  end
end
echo "code_10ua = $trial"

foreach code 0 127 $trial
  alter vc0 dc = $vsup * (floor($code / 1) - 2 * floor($code / 2))
  alter vc1 dc = $vsup * (floor($code / 2) - 2 * floor($code / 4))
  alter vc2 dc = $vsup * (floor($code / 4) - 2 * floor($code / 8))
  alter vc3 dc = $vsup * (floor($code / 8) - 2 * floor($code / 16))
  alter vc4 dc = $vsup * (floor($code / 16) - 2 * floor($code / 32))
  alter vc5 dc = $vsup * (floor($code / 32) - 2 * floor($code / 64))
  alter vc6 dc = $vsup * (floor($code / 64) - 2 * floor($code / 128))
  op
  let worst = 10000
  let margin = (abs(@m.xdut.xcore.xm1.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xcore.xm1.msky130_fd_pr__pfet_01v8[vdsat])) * 1000
  echo "p1_c$code = $&margin"
  if margin < worst
    let worst = margin
  end
  let margin = (abs(@m.xdut.xcore.xm2.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xcore.xm2.msky130_fd_pr__pfet_01v8[vdsat])) * 1000
  echo "p1c_c$code = $&margin"
  if margin < worst
    let worst = margin
  end
  let margin = (abs(@m.xdut.xcore.xm3.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xcore.xm3.msky130_fd_pr__nfet_01v8[vdsat])) * 1000
  echo "n1c_c$code = $&margin"
  if margin < worst
    let worst = margin
  end
  let margin = (abs(@m.xdut.xcore.xm4.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xcore.xm4.msky130_fd_pr__nfet_01v8[vdsat])) * 1000
  echo "n1_c$code = $&margin"
  if margin < worst
    let worst = margin
  end
  let margin = (abs(@m.xdut.xcore.xm5.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xcore.xm5.msky130_fd_pr__pfet_01v8[vdsat])) * 1000
  echo "p2_c$code = $&margin"
  if margin < worst
    let worst = margin
  end
  let margin = (abs(@m.xdut.xcore.xm6.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xcore.xm6.msky130_fd_pr__pfet_01v8[vdsat])) * 1000
  echo "p2c_c$code = $&margin"
  if margin < worst
    let worst = margin
  end
  let margin = (abs(@m.xdut.xcore.xm7.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xcore.xm7.msky130_fd_pr__nfet_01v8[vdsat])) * 1000
  echo "n2c_c$code = $&margin"
  if margin < worst
    let worst = margin
  end
  let margin = (abs(@m.xdut.xcore.xm8.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xcore.xm8.msky130_fd_pr__nfet_01v8[vdsat])) * 1000
  echo "n2_c$code = $&margin"
  if margin < worst
    let worst = margin
  end
  let margin = (abs(@m.xdut.xcore.xm9.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xcore.xm9.msky130_fd_pr__pfet_01v8[vdsat])) * 1000
  echo "p3_c$code = $&margin"
  if margin < worst
    let worst = margin
  end
  let margin = (abs(@m.xdut.xcore.xm10.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xcore.xm10.msky130_fd_pr__pfet_01v8[vdsat])) * 1000
  echo "p3c_c$code = $&margin"
  if margin < worst
    let worst = margin
  end
  let margin = (abs(@m.xdut.xcore.xm12.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xcore.xm12.msky130_fd_pr__nfet_01v8[vdsat])) * 1000
  echo "n3_c$code = $&margin"
  if margin < worst
    let worst = margin
  end
  let margin = (abs(@m.xdut.xbank.xm1.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xbank.xm1.msky130_fd_pr__pfet_01v8[vdsat])) * 1000
  echo "pout_c$code = $&margin"
  if margin < worst
    let worst = margin
  end
  let margin = (abs(@m.xdut.xbank.xm2.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xbank.xm2.msky130_fd_pr__pfet_01v8[vdsat])) * 1000
  echo "poutc_c$code = $&margin"
  if margin < worst
    let worst = margin
  end
  let margin = (abs(@m.xdut.xbank.xm17.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xbank.xm17.msky130_fd_pr__pfet_01v8[vdsat])) * 1000
  echo "pcal_c$code = $&margin"
  if margin < worst
    let worst = margin
  end
  let margin = (abs(@m.xdut.xbank.xm18.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xbank.xm18.msky130_fd_pr__pfet_01v8[vdsat])) * 1000
  echo "pcalc_c$code = $&margin"
  if margin < worst
    let worst = margin
  end
  echo "worst_mv_c$code = $&worst"
end
.endc
.end
