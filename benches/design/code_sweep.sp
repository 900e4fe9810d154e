bias loop untrimmed current against trim code
.include $ROOT/spice/bias_loop.spice

vdd vdd 0 {vdd}
vc0 c0 0 0
vc1 c1 0 0
vc2 c2 0 0
vc3 c3 0 0
vc4 c4 0 0
vc5 c5 0 0
vc6 c6 0 0
vcal cal 0 0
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
.nodeset v(pg)=0.6 v(xdut.ng)=0.85 v(xdut.nc)=1.0 v(xdut.pc)=0.3 v(xdut.xstart.det)={vdd} v(xdut.xstart.on)={vdd} v(xdut.xstart.detb)=0 v(xdut.xstart.runb)=0 v(run)={vdd}

.control
* code bits follow the supply level, as the drivers do
op
let vs = v(vdd)
set vsup = "$&vs"

* untrimmed current at the usual codes
foreach code 0 32 64 96 127
  alter vc0 dc = $vsup * (floor($code / 1) - 2 * floor($code / 2))
  alter vc1 dc = $vsup * (floor($code / 2) - 2 * floor($code / 4))
  alter vc2 dc = $vsup * (floor($code / 4) - 2 * floor($code / 8))
  alter vc3 dc = $vsup * (floor($code / 8) - 2 * floor($code / 16))
  alter vc4 dc = $vsup * (floor($code / 16) - 2 * floor($code / 32))
  alter vc5 dc = $vsup * (floor($code / 32) - 2 * floor($code / 64))
  alter vc6 dc = $vsup * (floor($code / 64) - 2 * floor($code / 128))
  op
  let iua = i(vm0) * 1e6
  echo "i_code$code = $&iua"
end

* trim search as the SAR runs it, half-LSB segment in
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

* calibration over, half-LSB segment out
alter vcal dc = 0
alter vc0 dc = $vsup * (floor($trial / 1) - 2 * floor($trial / 2))
alter vc1 dc = $vsup * (floor($trial / 2) - 2 * floor($trial / 4))
alter vc2 dc = $vsup * (floor($trial / 4) - 2 * floor($trial / 8))
alter vc3 dc = $vsup * (floor($trial / 8) - 2 * floor($trial / 16))
alter vc4 dc = $vsup * (floor($trial / 16) - 2 * floor($trial / 32))
alter vc5 dc = $vsup * (floor($trial / 32) - 2 * floor($trial / 64))
alter vc6 dc = $vsup * (floor($trial / 64) - 2 * floor($trial / 128))
op
let iua = i(vm0) * 1e6
let rsk = v(xdut.rs) / i(vm0) / 1e3
echo "code_10ua = $trial"
echo "i_found = $&iua"
echo "r_found_k = $&rsk"
.endc
.end
