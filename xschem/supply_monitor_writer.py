#!/usr/bin/env python3
# Types out xschem/supply_monitor.sch, columns of devices with the reason for each size beside it.
import sys
from pathlib import Path

FET_EXTRA = ('ad="\'int((nf+1)/2) * W/nf * 0.29\'" as="\'int((nf+2)/2) * W/nf * 0.29\'" '
             'pd="\'2*int((nf+1)/2) * (W/nf + 0.29)\'" ps="\'2*int((nf+2)/2) * (W/nf + 0.29)\'" '
             'nrd="\'0.29 / W\'" nrs="\'0.29 / W\'" sa=0 sb=0 sd=0')

def fmt(v):
    s = ('%.3f' % v).rstrip('0').rstrip('.')
    return s

class Sheet:
    def __init__(self):
        self.lines = ['v {xschem version=3.4.5 file_version=1.2}', 'G {}', 'K {}', 'V {}', 'S {}', 'E {}']
        self.nlab = 0
        self.names = set()
    def lab(self, x, y, net, flip):
        self.nlab += 1
        self.lines.append('C {lab_pin.sym} %d %d 0 %d {name=l%d lab=%s}' % (x, y, flip, self.nlab, net))
    def text(self, x, y, s, size=0.2):
        self.lines.append('T {%s} %d %d 0 0 %s %s {}' % (s, x, y, size, size))
    def fet(self, kind, name, x, y, W, L, d, g, s, b, note=None, nf=1):
        assert name not in self.names, name
        self.names.add(name)
        self.lines.append('C {sky130_fd_pr/%s_01v8.sym} %d %d 0 0 {name=%s L=%s W=%s nf=%d mult=1 %s model=%s_01v8 spiceprefix=X}'
                          % (kind, x, y, name, fmt(L), fmt(W), nf, FET_EXTRA, kind))
        if kind == 'pfet':
            top, bot = s, d
        else:
            top, bot = d, s
        self.lab(x - 20, y, g, 0)
        self.lab(x + 20, y - 30, top, 1)
        self.lab(x + 20, y + 30, bot, 1)
        self.lab(x + 20, y, b, 1)
        if note:
            head = name + ': '
            if note.startswith(head) and not note[len(head)].isdigit():
                note = head + '%s/%s ' % (fmt(W), fmt(L)) + note[len(head):]
            self.text(x + 70, y - 20, note)
    def res(self, name, x, y, W, L, top, bot, body):
        assert name not in self.names, name
        self.names.add(name)
        self.lines.append('C {sky130_fd_pr/res_high_po.sym} %d %d 0 0 {name=%s W=%s L=%s model=res_high_po spiceprefix=X mult=1}'
                          % (x, y, name, fmt(W), fmt(L)))
        if top is not None:
            self.lab(x, y - 30, top, 1)
        if bot is not None:
            self.lab(x, y + 30, bot, 1)
        self.lab(x - 20, y, body, 0)
    def wire(self, x1, y1, x2, y2):
        self.lines.append('N %d %d %d %d {}' % (x1, y1, x2, y2))
    def pins(self, x, y, ports):
        for i, (kind, net) in enumerate(ports):
            self.lines.append('C {%s.sym} %d %d 0 0 {name=p%d lab=%s}' % (kind, x, y + 40 * i, i + 1, net))

def string(sh, x, y0, prefix, start, segments, body, pitch=80):
    """segments: list of (bottom_net, top_net, [lengths]) stacked upward; returns next index"""
    # draw top to bottom: the column lists the string from its top net down
    k = start
    y = y0
    units = []
    for bottom, top, lengths in reversed(segments):
        for i, length in enumerate(lengths):
            units.append((top if i == 0 else None, bottom if i == len(lengths) - 1 else None, length))
    prev_y = None
    for top, bottom, length in units:
        name = '%s%d' % (prefix, k)
        sh.res(name, x, y, 0.35, length, top, bottom, body)
        if prev_y is not None:
            sh.wire(x, prev_y + 30, x, y - 30)
        prev_y = y
        y += pitch
        k += 1
    return k, y


def r_unit(length):
    return 997.0 * (length + 0.247) + 718.0

def segments_from_ratios(taps, total_units=40.0):
    total = total_units * r_unit(100)
    segs = []
    prev_net, prev_ratio = 'vss', 0.0
    for net, ratio in taps + [('vdd', 1.0)]:
        need = (ratio - prev_ratio) * total
        lengths = []
        while need > r_unit(100) + r_unit(20):
            lengths.append(100)
            need -= r_unit(100)
        lengths.append(round((need - 718.0) / 997.0 - 0.247, 2))
        segs.append((prev_net, net, lengths))
        prev_net, prev_ratio = net, ratio
    return segs

P = dict(
    taps=[('tap_vref_fall', 0.19), ('tap_vref_rise', 0.20), ('tap_high_rise', 0.29963),
          ('tap_high_fall', 0.30804), ('tap_ok_rise', 0.32155), ('tap_ok_fall', 0.33218)],
    div_units=40.0,
)

PITCH = 80

def string(sh, x, y, prefix, first, segments, notes):
    """segments from the top down: (top_net, bottom_net, lengths); notes: one per segment"""
    k = first
    prev = None
    for (top, bottom, lengths), note in zip(segments, notes):
        first_of_segment = k
        if note:
            sh.text(x + 60, y - 20, note)
        for i, length in enumerate(lengths):
            sh.res('R%d' % k, x, y, 0.35, length,
                   top if i == 0 else None, bottom if i == len(lengths) - 1 else None, 'vss')
            if prev is not None:
                sh.wire(x, prev + 30, x, y - 30)
            prev = y
            y += PITCH
            k += 1
    return k, y

def fets(sh, x, y0, rows, step=140):
    for i, row in enumerate(rows):
        if row is None:
            continue
        kind, name, W, L, d, g, s, b, note = row[:9]
        nf = row[9] if len(row) > 9 else 1
        sh.fet(kind, name, x, y0 + i * step, W, L, d, g, s, b, note, nf=nf)

def build(p, path):
    sh = Sheet()
    sh.text(-20, -400, 'Typed out by xschem/supply_monitor_writer.py. Edit the script and rerun it rather than this file.', 0.3)
    sh.pins(-900, -400, [('iopin', 'vdd'), ('iopin', 'vss'), ('ipin', 'vref'),
                         ('opin', 'por_n'), ('opin', 'vdd_ok'), ('opin', 'vdd_high')])

    # divider, from vdd down
    segs = segments_from_ratios(p['taps'], p['div_units'])[::-1]
    segs = [(top, bottom, lengths[::-1] if top == 'vdd' else lengths) for bottom, top, lengths in segs]
    n_top = len(segs[0][2])
    n_bottom = len(segs[-1][2])
    sh.text(-20, -160, 'Divider', 0.3)
    sh.text(-20, -120, 'The taps are set from vref = 0.5 V. Each ratio allows for about 5 mV of comparator offset and the lag on a 1 mV/us ramp', 0.2)
    notes = [
        'R1 to R%d: top of the divider, R1 0.35/%g and the rest 0.35/100. The string is 4.0 Mohm, 0.45 uA at 1.8 V, in units 0.35 wide, which Magic draws' % (n_top, segs[0][2][0]),
        'R%d: 0.35/%g, vdd_ok hysteresis, tap_ok_fall at 0.3322 of vdd to tap_ok_rise at 0.3216' % (n_top + 1, segs[1][2][0]),
        'R%d: 0.35/%g, between the vdd_ok and vdd_high taps' % (n_top + 2, segs[2][2][0]),
        'R%d: 0.35/%g, vdd_high hysteresis, 0.3080 to 0.2996 of vdd' % (n_top + 3, segs[3][2][0]),
        'R%d to R%d: down to the vref check at 0.20 of vdd' % (n_top + 4, n_top + 3 + len(segs[4][2])),
        'R%d: 0.35/%g, vref check hysteresis, 0.20 to 0.19 of vdd' % (n_top + 4 + len(segs[4][2]), segs[5][2][0]),
        'R%d to R%d: bottom of the divider' % (n_top + 5 + len(segs[4][2]), n_top + 4 + len(segs[4][2]) + n_bottom),
    ]
    string(sh, 0, 0, 'R', 1, segs, notes)

    # own bias
    x = 1400
    sh.text(x - 20, -160, 'Self-bias', 0.3)
    sh.text(x - 20, -120, 'Biased from vdd alone, never from pg or the loop', 0.2)
    string(sh, x, 0, 'R', 101, [('vdd', 'nbias', [100] * 40)],
           ['R101 to R140: 40 units of 0.35/100, 4 Mohm into M3, about 0.3 uA at 1.8 V'])
    x = 2300
    fets(sh, x, 0, [
        ('pfet', 'M1', 8, 1, 'pbias', 'pbias', 'vdd', 'vdd', 'M1: 8/1 diode in 2 um fingers, reference of every PMOS tail and load', 4),
        ('nfet', 'M2', 1, 2, 'pbias', 'nbias', 'vss', 'vss', 'M2: 1/2, a quarter of M3\'s current into M1'),
        ('nfet', 'M3', 4, 2, 'nbias', 'nbias', 'vss', 'vss', 'M3: 4/2 diode, nbias near 0.55 V, so the NMOS sinks work from about 0.5 V of supply'),
    ])

    # power-on detector
    x = 3200
    sh.text(x - 20, -160, 'Power-on detector', 0.3)
    sh.text(x - 20, -120, 'det rises once M4 beats M7 near 1.2 V. M6 then drops M7 and M5 holds det, which falls only once M8 beats M4 and M5 below about 0.8 V', 0.2)
    fets(sh, x, 0, [
        ('pfet', 'M4', 0.42, 8, 'det', 'vss', 'vdd', 'vdd', 'M4: 0.42/8, gate on vss, narrow and long so it beats M7 only near 1.2 V'),
        ('nfet', 'M6', 1, 0.5, 'det', 'det_b', 'det_sink', 'vss', 'M6: 1/0.5 drops M7 once det is high'),
        ('nfet', 'M7', 4, 2, 'det_sink', 'nbias', 'vss', 'vss', 'M7: 4/2, M3\'s full current, what M4 must beat'),
    ])
    fets(sh, x + 900, 0, [
        ('pfet', 'M5', 0.42, 4, 'det', 'det_b', 'vdd', 'vdd', 'M5: 0.42/4 holds det, weak so det falls again between 0.5 and 0.8 V'),
        ('nfet', 'M8', 0.5, 20, 'det', 'nbias', 'vss', 'vss', 'M8: 0.5/20, a few nA. At 0.42/20 the model gives NaN at zero supply at ss and 0 C'),
        ('nfet', 'M9', 4, 4, 'vss', 'det', 'vss', 'vss', 'M9: 4/4 capacitor keeps det low while a fast ramp couples it up'),
    ])
    fets(sh, x + 1800, 0, [
        ('pfet', 'M10', 1, 0.5, 'det_b', 'det', 'vdd', 'vdd', 'M10: inverter'),
        ('nfet', 'M11', 0.42, 2, 'det_b', 'det', 'vss', 'vss', 'M11: 0.42/2, long for low leakage, so det_b stays high at low supply'),
    ])

    # release delay and por_n
    x = 6000
    sh.text(x - 20, -160, 'Release delay', 0.3)
    sh.text(x - 20, -120, 'M12 charges release once det_b falls, so por_n rises about 15 us after det. det_b clears release at once', 0.2)
    fets(sh, x, 0, [
        ('pfet', 'M12', 2, 1, 'release', 'pbias', 'vdd', 'vdd', 'M12: 2/1, a quarter of M1, about 20 nA'),
        ('nfet', 'M13', 1, 0.5, 'release', 'det_b', 'vss', 'vss', 'M13: 1/0.5 holds release at vss'),
        ('nfet', 'M14', 4, 16, 'vss', 'release', 'vss', 'vss', 'M14: 4/16 capacitor, about 15 us with M12, so the taps settle after a fast ramp before vdd_ok may rise'),
    ])
    fets(sh, x + 900, 0, [
        ('pfet', 'M15', 0.42, 1, 'release_b', 'release', 'vdd', 'vdd', 'M15: 0.42/1, limits the crossbar current of the slow ramp on release'),
        ('nfet', 'M16', 0.42, 1, 'release_b', 'release', 'vss', 'vss', 'M16: matches M15'),
    ])
    fets(sh, x + 1800, 0, [
        ('pfet', 'M17', 0.84, 0.5, 'por_ok', 'release_b', 'vdd', 'vdd', 'M17: inverter to por_ok'),
        ('nfet', 'M18', 0.42, 0.5, 'por_ok', 'release_b', 'vss', 'vss', 'M18: inverter'),
    ])
    fets(sh, x + 2700, 0, [
        ('pfet', 'M19', 1, 1, 'por_n', 'release_b', 'vdd', 'vdd', 'M19: 1/1 output, long so M21 and M22 win below 0.5 V of supply'),
        ('nfet', 'M20', 0.42, 0.5, 'por_n', 'release_b', 'vss', 'vss', 'M20: output'),
        ('nfet', 'M21', 0.42, 0.5, 'por_n', 'det_b', 'vss', 'vss', 'M21: holds por_n low while det is low'),
        ('nfet', 'M22', 0.5, 20, 'por_n', 'nbias', 'vss', 'vss', 'M22: 0.5/20 from nbias keeps por_n low where no PMOS can pull up'),
    ])

    # comparators
    n = 23
    def m():
        nonlocal n
        n += 1
        return 'M%d' % (n - 1)
    specs = [
        ('ok', 9600, 'vdd_ok comparator', 'tap_ok rises past vref at 1.56 V and falls back at 1.51 V',
         32, 'ref_ok', 'tap_ok', 20, 8, 1),
        ('high', 15000, 'vdd_high comparator', 'as the vdd_ok comparator, 1.70 V up and 1.64 V down, with a tail half as wide',
         8, 'vref', 'tap_high', 40, 2, 2),
        ('vref', 20400, 'vref check', 'vref_cmp rises once vref is about 40 mV above tap_vref (0.20 of vdd) and falls about 20 mV lower. It needs no precision',
         2, 'tap_vref', 'vref', 10, 2, 2),
    ]
    for tag, x, title, line, tail_w, plus, minus, pair_w, load2_w, load2_l in specs:
        cs, d1, o1, o2, cmpo = 'cs_' + tag, 'load_' + tag, 'first_' + tag, 'second_' + tag, tag + '_cmp'
        rise_tap, fall_tap, tap = 'tap_%s_rise' % tag, 'tap_%s_fall' % tag, 'tap_' + tag
        sh.text(x - 20, -160, title, 0.3)
        sh.text(x - 20, -120, line, 0.2)
        first = n
        if tag == 'ok':
            notes = [
                'M%d: 32/1, four times M1, because vdd_ok must fall within 2 us of a 1 us edge even when the supply stops at 1.45 V, 60 mV under the trip' % first,
                'M%d: 20/1 in 10 um fingers, own n-well on cs_ok. Weak inversion keeps cs_ok about 0.15 V under 1.52 V at ss and 0 C' % (first + 1),
                'M%d: matches M%d. 20 um2 each, which sets the offset, and small enough that the divider\'s 0.87 Mohm lags the supply by only about 0.15 us' % (first + 2, first + 1),
                'M%d: 2/20 diode, long so the load adds less offset than the pair' % (first + 3),
                'M%d: matches M%d' % (first + 4, first + 3),
                'M%d: 0.5/20 from nbias holds first_ok low where the pair has no headroom, about 4%% of the tail, which the taps allow for' % (first + 5),
                'M%d: 8/1 load of the gain stage, about 75 nA, which lifts second_ok quickly when vdd_ok must fall' % (first + 6),
                'M%d: 0.42/1 gain stage. first_ok swings only up to cs_ok, which leaves an inverter\'s PMOS on' % (first + 7),
                'M%d: inverter to ok_cmp' % (first + 8),
                'M%d: inverter' % (first + 9),
                'M%d: 0.42/0.5 passes tap_ok_rise while vdd_ok is low, so the rising tap holds through the power-on reset. No DC flows, so the ratio alone sets the hysteresis' % (first + 10),
                'M%d: passes tap_ok_fall while vdd_ok is high' % (first + 11),
            ]
        elif tag == 'high':
            notes = ['M%d: 8/1, a copy of M1' % first, 'M%d: 40/1 in 10 um fingers, own n-well on cs_high' % (first + 1),
                     'M%d: matches M%d' % (first + 2, first + 1), 'M%d: 2/20 diode' % (first + 3),
                     'M%d: matches M%d' % (first + 4, first + 3), 'M%d: 0.5/20 from nbias' % (first + 5),
                     'M%d: 2/2 load, about 7 nA' % (first + 6), 'M%d: gain stage' % (first + 7),
                     'M%d: inverter to high_cmp' % (first + 8), 'M%d: inverter' % (first + 9),
                     'M%d: passes tap_high_rise while vdd_high is low' % (first + 10),
                     'M%d: passes tap_high_fall while vdd_high is high' % (first + 11)]
        else:
            notes = ['M%d: 2/1, a quarter of M1' % first, 'M%d: 10/1, own n-well on cs_vref' % (first + 1),
                     'M%d: matches M%d' % (first + 2, first + 1), 'M%d: 2/20 diode' % (first + 3),
                     'M%d: matches M%d' % (first + 4, first + 3),
                     'M%d: 0.5/20 from nbias, holds first_vref low while vref is low or absent' % (first + 5),
                     'M%d: 2/2 load, about 7 nA' % (first + 6), 'M%d: gain stage' % (first + 7),
                     'M%d: inverter to vref_cmp' % (first + 8), 'M%d: inverter' % (first + 9),
                     'M%d: passes tap_vref_rise while vref_cmp is low' % (first + 10),
                     'M%d: passes tap_vref_fall while vref_cmp is high' % (first + 11)]
        name = lambda k: 'M%d' % (first + k)
        fets(sh, x, 0, [
            ('pfet', name(0), tail_w, 1, cs, 'pbias', 'vdd', 'vdd', notes[0], max(1, tail_w // 2)),
            ('pfet', name(1), pair_w, 1, d1, minus, cs, cs, notes[1], max(1, pair_w // 10)),
            ('nfet', name(3), 2, 20, d1, d1, 'vss', 'vss', notes[3]),
        ])
        fets(sh, x + 900, 140, [
            ('pfet', name(2), pair_w, 1, o1, plus, cs, cs, notes[2], max(1, pair_w // 10)),
            ('nfet', name(4), 2, 20, o1, d1, 'vss', 'vss', notes[4]),
            ('nfet', name(5), 0.5, 20, o1, 'nbias', 'vss', 'vss', notes[5]),
        ])
        fets(sh, x + 1800, 0, [
            ('pfet', name(6), load2_w, load2_l, o2, 'pbias', 'vdd', 'vdd', notes[6]),
            ('nfet', name(7), 0.42, 1, o2, o1, 'vss', 'vss', notes[7]),
        ])
        fets(sh, x + 2700, 0, [
            ('pfet', name(8), 0.84, 0.5, cmpo, o2, 'vdd', 'vdd', notes[8]),
            ('nfet', name(9), 0.42, 0.5, cmpo, o2, 'vss', 'vss', notes[9]),
        ])
        # vdd_ok and vdd_high pick their taps from the gated outputs, so a fast ramp that couples a
        # tap up while por_n is low cannot latch the falling tap in
        rise_gate, fall_gate = {'ok': ('ok_nand', 'vdd_ok'), 'high': ('high_nand', 'vdd_high')}.get(tag, (o2, cmpo))
        fets(sh, x + 3600, 0, [
            ('nfet', name(10), 0.42, 0.5, tap, rise_gate, rise_tap, 'vss', notes[10]),
            ('nfet', name(11), 0.42, 0.5, tap, fall_gate, fall_tap, 'vss', notes[11]),
        ])
        n = first + 12
    # matched source resistance for the ok pair's vref gate
    x = 9600 + 900
    sh.text(x - 20, 560, 'vref feed of the ok pair', 0.3)
    string(sh, x, 680, 'R', 201, [('vref', 'ref_ok', [100] * 9)],
           ['R201 to R209: 9 units of 0.35/100, about the divider\'s 0.88 Mohm at tap_ok, so a supply ramp couples into both gates alike'])

    # outputs
    x0 = 25800
    sh.text(x0 - 20, -160, 'Outputs', 0.3)
    sh.text(x0 - 20, -120, 'Every logic device is 0.5 long, because at ff and 85 C an off 0.15 PMOS leaks tens of nA', 0.2)
    for i, (cmpo, nand, out) in enumerate([('ok_cmp', 'ok_nand', 'vdd_ok'), ('high_cmp', 'high_nand', 'vdd_high')]):
        x = x0 + i * 2700
        a = n
        fets(sh, x, 0, [
            ('pfet', m(), 0.84, 0.5, nand, cmpo, 'vdd', 'vdd', 'M%d: NAND3 of %s, vref_cmp and por_ok, at standard-cell size' % (a, cmpo)),
            ('nfet', m(), 0.84, 0.5, nand, cmpo, nand + '_1', 'vss', 'M%d: NAND3' % (a + 1)),
            ('nfet', m(), 0.84, 0.5, nand + '_1', 'vref_cmp', nand + '_2', 'vss', 'M%d: NAND3' % (a + 2)),
            ('nfet', m(), 0.84, 0.5, nand + '_2', 'por_ok', 'vss', 'vss', 'M%d: NAND3' % (a + 3)),
        ])
        fets(sh, x + 900, 0, [
            ('pfet', m(), 0.84, 0.5, nand, 'vref_cmp', 'vdd', 'vdd', 'M%d: NAND3' % (a + 4)),
            ('pfet', m(), 0.84, 0.5, nand, 'por_ok', 'vdd', 'vdd', 'M%d: NAND3' % (a + 5)),
        ])
        b = n
        fets(sh, x + 1800, 0, [
            ('pfet', m(), 1, 1, out, nand, 'vdd', 'vdd', 'M%d: 1/1 output, long so M%d and M%d win below 0.5 V of supply' % (b, b + 2, b + 3)),
            ('nfet', m(), 0.42, 0.5, out, nand, 'vss', 'vss', 'M%d: output' % (b + 1)),
            ('nfet', m(), 0.42, 0.5, out, 'det_b', 'vss', 'vss', 'M%d: holds %s low while det is low' % (b + 2, out)),
            ('nfet', m(), 0.5, 20, out, 'nbias', 'vss', 'vss', 'M%d: 0.5/20 from nbias keeps %s low at a supply where no PMOS pulls up' % (b + 3, out)),
        ])
    open(path, 'w').write('\n'.join(sh.lines) + '\n')

if __name__ == '__main__':
    build(P, Path(__file__).resolve().parent / 'supply_monitor.sch')
