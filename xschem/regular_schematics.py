#!/usr/bin/env python3
# Writes the two regular leaf schematics, mirror_bank and trim_array.
import os
import sys

from xschem_writer import Sch

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
GENERATOR = "xschem/regular_schematics.py"

S = dict(
    wp=240, lp=3, nfp=8, wpc=60, lpc=1, nfpc=4,
    lu=5.35, nfix=12, wsw=100, wsh=160,
)
for a in sys.argv[1:]:
    k, v = a.split('='); S[k] = float(v)
s = S
def fmt(x):
    return f"{x:g}"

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
