#!/usr/bin/env python3
# Writes the loop's leaf schematics: bias_core, mirror_bank, trim_array and startup.
import os
import sys

from xschem_writer import Sch

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
GENERATOR = "scripts/loop_schematics.py"

S = dict(
    wp=240, lp=3, nfp=8, wpc=60, lpc=1, nfpc=4,
    wn=1.5, ln=4, wnc=20, lnc=1, nfnc=2,
    wnb=0.7, lnb=4, wpb=6, lpb=2,
    lu=5.35, nfix=12, wsw=100, wsh=160,
    wpd=120, lpd=1.5, wsink=0.5, nsink=8, winj=0.42, linj=4,
    wdiv=0.42, ldiv=2, wchk=0.7, lchk=4, whys=0.5, lhys=4, wref=24, ndly=2, wcap=10,
    whc=0.42, lhc=12, whcap=10,
    wstp=1, lstp=1, wstn=2, lstn=4, wrefs=6,
)
for a in sys.argv[1:]:
    k, v = a.split('='); S[k] = float(v)
s = S
def fmt(x):
    return f"{x:g}"

# bias_core
c = Sch([("iopin", "vdd"), ("iopin", "vss"), ("iopin", "pg"), ("iopin", "pc"), ("iopin", "ng"), ("iopin", "nc"), ("iopin", "rs")])
c.mos("M1", "pfet", "a1", "pg", "vdd", "vdd", fmt(s['wp']), fmt(s['lp']), int(s['nfp']), "P1: 240/3 like every copy, W/L 80 keeps V_SG at 1.10 V at ss_cold")
c.mos("M2", "pfet", "ng", "pc", "a1", "vdd", fmt(s['wpc']), fmt(s['lpc']), int(s['nfpc']), "P1c: 60/1 cascode in weak inversion, small V_DSAT")
c.mos("M3", "nfet", "ng", "nc", "n1d", "vss", fmt(s['wnc']), fmt(s['lnc']), int(s['nfnc']), "N1c: 20/1 wide so V_DSAT stays near 0.1 V")
c.mos("M4", "nfet", "n1d", "ng", "vss", "vss", fmt(2*s['wn']), fmt(s['ln']), 2, "N1: two 1.5/4 units, sized by the code sweep for 10 uA near mid code")
c.mos("M5", "pfet", "b1", "pg", "vdd", "vdd", fmt(s['wp']), fmt(s['lp']), int(s['nfp']), "P2: 240/3, matches P1 and the output copies")
c.mos("M6", "pfet", "pg", "pc", "b1", "vdd", fmt(s['wpc']), fmt(s['lpc']), int(s['nfpc']), "P2c: 60/1 as P1c")
c.mos("M7", "nfet", "pg", "nc", "n2d", "vss", fmt(s['wnc']), fmt(s['lnc']), int(s['nfnc']), "N2c: 20/1 as N1c, low V_DSAT under pg")
c.mos("M8", "nfet", "n2d", "ng", "rs", "vss", fmt(8*s['wn']), fmt(s['ln']), 8, "N2: eight 1.5/4 units, K = 4")
c.mos("M9", "pfet", "a3", "pg", "vdd", "vdd", fmt(s['wp']/2), fmt(s['lp']), int(s['nfp'])//2, "P3: half copy feeding the nc diode")
c.mos("M10", "pfet", "nc", "pc", "a3", "vdd", fmt(s['wpc']/2), fmt(s['lpc']), max(1, int(s['nfpc'])//2), "P3c: half of P2c")
c.mos("M11", "nfet", "nc", "nc", "vss", "vss", fmt(s['wnb']), fmt(s['lnb']), 1, "Nb: 0.7/4 diode in strong inversion, sets nc for N2 saturation at the top of the trim range")
c.mos("M12", "nfet", "pc", "ng", "vss", "vss", fmt(s['wn']), fmt(s['ln']), 1, "N3: one N1 unit pulls I/2 through Pb")
c.mos("M13", "pfet", "pc", "pc", "vdd", "vdd", fmt(s['wpb']), fmt(s['lpb']), 1, "Pb: 6/2 diode keeps pc high enough for N3 and still leaves about 80 mV of margin on P1, P2 and the copies at 1.62 V")
c.write(os.path.join(ROOT, "xschem/bias_core.sch"), GENERATOR)

# mirror_bank
m = Sch([("iopin", "vdd"), ("iopin", "vss"), ("iopin", "pg"), ("iopin", "pc"), ("ipin", "cal_en")]
        + [("opin", f"iout{i}") for i in range(8)] + [("opin", "ical")])
k = 1
for i in range(9):
    out = f"iout{i}" if i < 8 else "ical"
    casc = "pc" if i < 8 else "pcal"
    m.mos(f"M{k}", "pfet", f"s{i}", "pg", "vdd", "vdd", fmt(s['wp']), fmt(s['lp']), int(s['nfp']),
          f"{out}: 240/3 as P2, 720 um2 of gate for copy mismatch"); k += 1
    m.mos(f"M{k}", "pfet", out, casc, f"s{i}", "vdd", fmt(s['wpc']), fmt(s['lpc']), int(s['nfpc']),
          f"{out} cascode: 60/1 as P2c"); k += 1
m.mos(f"M{k}", "nfet", "pcal", "cal_en", "pc", "vss", "1", "0.15", 1, "1/0.15 pass, pc sits low so an nfet passes it"); k += 1
m.mos(f"M{k}", "pfet", "pcal", "cal_en", "vdd", "vdd", "1", "0.15", 1, "1/0.15 pull-up turns ical off with cal_en low"); k += 1
m.write(os.path.join(ROOT, "xschem/mirror_bank.sch"), GENERATOR)

# trim_array
t = Sch([("iopin", "rs"), ("iopin", "vss")] + [("ipin", f"code{i}") for i in range(7)] + [("ipin", "cal_en"), ("iopin", "vdd")])
r = 1
lu = fmt(s['lu'])
nodes = ["vss"] + [f"t{i}" for i in range(1, 9)]
# segment order from vss: bit6 .. bit0, half
segs = [(6, 8, 1), (5, 4, 1), (4, 2, 1), (3, 1, 1), (2, 1, 2), (1, 1, 4), (0, 1, 8), ("h", 1, 16)]
k = 1
for idx, (bit, nser, npar) in enumerate(segs):
    lo, hi = nodes[idx], nodes[idx + 1]
    for p in range(npar):
        for q in range(nser):
            a = hi if q == 0 else f"u{idx}_{p}_{q}"
            b = lo if q == nser - 1 else f"u{idx}_{p}_{q + 1}"
            t.res(f"R{r}", a, b, "vss", lu, f"bit {bit}: {nser} in series, {npar} in parallel, unit 2.85 x {lu} um"); r += 1
    gate = f"code{bit}" if bit != "h" else "cal_en_b"
    w = s['wsw'] if bit != "h" else s['wsh']
    nf = max(1, int(w // 5))
    t.mos(f"M{k}", "nfet", hi, gate, lo, "vss", fmt(w), "0.15", nf,
          f"{fmt(w)}/0.15: about 10 ohm on at tt, small against the LSB so S stays low"); k += 1
for q in range(int(s['nfix'])):
    a = "rs" if q == 0 else f"f{q}"
    b = "t8" if q == int(s['nfix']) - 1 else f"f{q + 1}"
    t.res(f"R{r}", a, b, "vss", lu, "fixed part, sets the bottom of the range"); r += 1
t.mos(f"M{k}", "pfet", "cal_en_b", "cal_en", "vdd", "vdd", "2", "0.15", 1, "2/0.15 drives the 160 um switch gate"); k += 1
t.mos(f"M{k}", "nfet", "cal_en_b", "cal_en", "vss", "vss", "1", "0.15", 1, "1/0.15 inverter pull-down"); k += 1
t.write(os.path.join(ROOT, "xschem/trim_array.sch"), GENERATOR)

# startup
u = Sch([("iopin", "vdd"), ("iopin", "vss"), ("iopin", "pg"), ("iopin", "ng"), ("iopin", "nc"), ("opin", "run")])
k = 1
def mos(*a, **kw):
    global k
    u.mos(f"M{k}", *a, **kw); k += 1
mos("pfet", "det", "pg", "dsrc", "vdd", fmt(s['wpd']), fmt(s['lpd']), 1, note="detector copy 120/1.5, W/L 80 as P2, so it copies the loop current")
ns = int(s['nsink'])
for q in range(ns):
    mos("nfet", "det" if q == 0 else f"k{q}", "vdd", "vss" if q == ns - 1 else f"k{q + 1}", "vss", fmt(s['wsink']), "20", 1, note="0.5/20, eight in series: about 0.5 uA, trips below a quarter of the smallest loop current")
# the detector copy is enabled only once ng is up, so pg pulled low with the cascodes off reads as no current
mos("pfet", "nglo", "vss", "vdd", "vdd", "0.5", "20", 1, note="0.5/20 weak pull-up, two in series, for the ng sense")
mos("pfet", "nglo2", "vss", "nglo", "vdd", "0.5", "20", 1, note="second of the weak pull-up pair")
mos("nfet", "nglo2", "ng", "vss", "vss", "1", "1", 1, note="1/1 reads ng; its threshold sits below ng at the smallest code")
mos("pfet", "dsrc", "nglo2", "vdd", "vdd", "20", "0.15", 1, note="20/0.15 enable in series with the detector, off until ng is up")
mos("pfet", "detb", "det", "vdd", "vdd", "1", "0.15", 1, note="minimum inverter")
mos("nfet", "detb", "det", "vss", "vss", "0.5", "0.15", 1, note="minimum inverter")
mos("pfet", "on", "detb", "vdd", "vdd", "1", "0.15", 1, note="minimum inverter")
mos("nfet", "on", "detb", "vss", "vss", "0.5", "0.15", 1, note="minimum inverter")
mos("pfet", "ng", "on", "vdd", "vdd", fmt(s['winj']), fmt(s['linj']), 1, note="0.42/4 injector into ng, a few uA, never touches pg")
mos("pfet", "nc", "on", "vdd", "vdd", fmt(s['winj']), fmt(s['linj']), 1, note="0.42/4 injector into nc")
# supply check
# Two detectors vote, and the supply counts as good once either one trips. The divider check reads
# high when the untrimmed current is high (low R), the stack check reads high in the cold, so the
# lower of the two stays inside the window at every corner with the code held at reset.
mos("pfet", "mid", "mid", "vdd", "vdd", fmt(s['wdiv']), fmt(s['ldiv']), 1, note="0.42/2 divider top, equal to the bottom device")
mos("pfet", "vss", "vss", "mid", "mid", fmt(s['wdiv']), fmt(s['ldiv']), 1, note="0.42/2 divider bottom in its own n-well, so mid is exactly vdd/2")
mos("pfet", "chk", "pg", "vdd", "vdd", fmt(s['wref']), fmt(s['lp']), 1, note="24/3 reference copy, a tenth of the loop current")
mos("nfet", "chk", "mid", "vss", "vss", fmt(s['wchk']), fmt(s['lchk']), 1, note="0.7/4 compares mid with the reference; trips near 1.56 V at tt and code 64")
mos("nfet", "chk", "mid", "hx", "vss", fmt(s['whys']), fmt(s['lhys']), 1, note="0.5/4 added while hys is high, the divider check's hysteresis")
mos("nfet", "hx", "hys", "vss", "vss", "1", "0.15", 1, note="1/0.15 hysteresis switch")
mos("pfet", "stk", "stk", "vdd", "vdd", fmt(s['wstp']), fmt(s['lstp']), 1, note="1/1 diode, the PMOS V_SG of the stack")
mos("nfet", "stk", "stk", "vss", "vss", fmt(s['wstn']), fmt(s['lstn']), 1, note="2/4 diode, the NMOS V_GS of the stack")
mos("nfet", "chks", "stk", "vss", "vss", fmt(s['wstn']), fmt(s['lstn']), 1, note="2/4 mirror of the stack current")
mos("nfet", "chks", "stk", "hs", "vss", fmt(s['wstn']), fmt(s['lstn']), 1, note="2/4 second mirror while hys is high, the stack check's hysteresis")
mos("nfet", "hs", "hys", "vss", "vss", "1", "0.15", 1, note="1/0.15 hysteresis switch")
mos("pfet", "chks", "pg", "vdd", "vdd", fmt(s['wrefs']), fmt(s['lp']), 1, note="6/3 reference copy, a fortieth of the loop current")
mos("pfet", "okq", "chk", "vdd", "vdd", "1", "0.15", 1, note="minimum NAND pull-up")
mos("pfet", "okq", "chks", "vdd", "vdd", "1", "0.15", 1, note="minimum NAND pull-up")
mos("nfet", "okq", "chk", "ok1", "vss", "1", "0.15", 1, note="minimum NAND pull-down")
mos("nfet", "ok1", "chks", "vss", "vss", "1", "0.15", 1, note="minimum NAND pull-down")

# hold-off: runb falls slowly once both the loop and the supply check agree
mos("pfet", "runb", "okq", "vdd", "vdd", "1", "0.15", 1, note="minimum NAND pull-up")
mos("pfet", "runb", "on", "vdd", "vdd", "1", "0.15", 1, note="minimum NAND pull-up")
mos("nfet", "runb", "okq", "x1", "vss", "1", "0.15", 1, note="minimum NAND pull-down")
mos("nfet", "x1", "on", "x2", "vss", "1", "0.15", 1, note="minimum NAND pull-down")
nd = int(s['ndly'])
for q in range(nd):
    mos("nfet", f"x{q + 2}", "ng", "vss" if q == nd - 1 else f"x{q + 3}", "vss", "0.5", "20", 1, note="0.5/20 on ng: slow pull-down holds run off until the loop current has settled")
mos("pfet", "vdd", "runb", "vdd", "vdd", fmt(s['wcap']), fmt(s['wcap']), 1, note="10/10 gate to vdd, holds runb high through the ramp and sets the hold-off")
mos("pfet", "run", "runb", "vdd", "vdd", "1", "0.15", 1, note="output inverter")
mos("nfet", "run", "runb", "vss", "vss", "0.5", "0.15", 1, note="output inverter")

# hysteresis delay
# The hysteresis is switched in only after run has been high for 13 to 28 us. At a supply that
# stalls below the threshold the check reads ok while the loop current is still rising, and
# hysteresis added at once would then keep run high after the current arrives.
mos("pfet", "hdly", "pg", "vdd", "vdd", fmt(s['whc']), fmt(s['lhc']), 1, note="0.42/12 copy on pg, a few nA that track the loop current, negligible load on pg")
mos("nfet", "hdly", "runb", "vss", "vss", "1", "0.15", 1, note="1/0.15 keeps the delay cleared while run is low")
mos("pfet", "vdd", "hdly", "vdd", "vdd", fmt(s['whcap']), fmt(s['whcap']), 1, note="10/10 gate to vdd, inverted while hdly is low, sets the delay with the pg copy")
mos("pfet", "hdlyb", "hdly", "vdd", "vdd", "1", "0.15", 1, note="minimum inverter")
mos("nfet", "hdlyb", "hdly", "vss", "vss", "0.5", "0.15", 1, note="minimum inverter")
mos("pfet", "hys", "hdlyb", "vdd", "vdd", "1", "0.15", 1, note="minimum inverter")
mos("nfet", "hys", "hdlyb", "vss", "vss", "0.5", "0.15", 1, note="minimum inverter")
u.write(os.path.join(ROOT, "xschem/startup.sch"), GENERATOR)
