comparator preamp headroom at the balance point

vsupply vdd 0 {vdd}
vref_source vref_drive 0 0.5
rref vref_drive vref 1k
vin rext_drive 0 0.5
rext rext_drive rext 50k
vcal cal_en 0 {vdd}
ibias pg 0 10u
xreference pg pg vdd vdd sky130_fd_pr__pfet_01v8 L=3 W=240 nf=8 ad=34.8 as=34.8 pd=249 ps=249 nrd=0.0012 nrs=0.0012
xramp vdd 0 pg cal_en cal_soft cal_ramp
xpreamp vdd 0 rext vref pg cal_soft outp outm cmp_preamp
xlatch vdd 0 outp outm 0 cal_en cmp cmp_latch

.control
op

* margins as |V_DS| - |V_DSAT|, in volts
let tail_margin = abs(@m.xpreamp.xm1.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xpreamp.xm1.msky130_fd_pr__pfet_01v8[vdsat])
let inp_margin = abs(@m.xpreamp.xm2.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xpreamp.xm2.msky130_fd_pr__pfet_01v8[vdsat])
let inm_margin = abs(@m.xpreamp.xm3.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xpreamp.xm3.msky130_fd_pr__pfet_01v8[vdsat])
let tail_ua = 1e6 * abs(@m.xpreamp.xm1.msky130_fd_pr__pfet_01v8[id])
let source_v = v(xpreamp.source)
let output_v = v(outp)
echo "tail_margin_v = $&tail_margin"
echo "input_margin_v = $&inp_margin"
echo "input_m_margin_v = $&inm_margin"
echo "tail_ua = $&tail_ua"
echo "common_source_v = $&source_v"
echo "output_common_v = $&output_v"

* small-signal gain at the same point
let gm_input = @m.xpreamp.xm2.msky130_fd_pr__pfet_01v8[gm]
let gain = gm_input * (v(outp) / (tail_ua * 0.5e-6))
echo "gain_estimate = $&gain"
.endc
.end
