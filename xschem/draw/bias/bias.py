import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), '..', 'dacs'))
import lib

PINS = {
    'nmos': {'D': (20, -30), 'G': (-20, 0), 'B': (20, 0), 'S': (20, 30)},
    'pmos': {'S': (20, -30), 'G': (-20, 0), 'B': (20, 0), 'D': (20, 30)},
    'two': {'A': (0, -30), 'B': (0, 30)},
}

# reasons beside the devices, without the sizes that the symbols show
REASON = {
    'RU': '0.2 V of degeneration',
    'MU': 'DAC1 source unit',
    'MC0': 'two DAC1 P cascodes, same density',
    'RA': 'R_ref string, upper R1',
    'RB': 'R_ref string, lower R1',
    'RT': 'tap, seven R1 in parallel',
    'MAT': '1 uA tail',
    'MA1': 'pair, long for flicker',
    'MA2': 'pair, matched to MA1',
    'RFS1': '0.15 V, room at ff_hot',
    'RFS2': '0.15 V, room at ff_hot',
    'MFS1': 'folding source, unit geometry',
    'MFS2': 'matched to MFS1',
    'MFC1': 'folding cascode',
    'MFC2': 'matched to MFC1',
    'MM1': 'mirror pole near 1 MHz',
    'MM2': 'matched to MM1',
    'RM1': 'R1, 0.05 V',
    'RM2': 'R1, 0.05 V',
    'CSG': '10 pF, master loop margin',
    'RFG': 'R1, copy of RFS1',
    'MFG': 'diode copy of MFS1',
    'MFGN': '0.75 uA on VBN',
    'RFC': '0.3 V at 0.25 uA',
    'MFCG': 'diode copy of MFC1, same density',
    'MFCN': '0.25 uA on VBN',
    'RF': 'R1 unit',
    'MF': 'feed, a source unit',
    'MFC': "feed at the master's Vds",
    'MR': 'replica of a DAC1 sink unit',
    'MRT': '0.1 uA tail, loop margin',
    'MRA1': 'pair, bulk on source for room',
    'MRA2': 'matched to MRA1',
    'MRL1': 'narrow, Vgs clears Vdsat',
    'MRL2': 'matched to MRL1',
    'CRC': 'Miller capacitor',
    'RRZ': 'Miller zero into the LHP',
    'RVF': 'R1 unit',
    'MVF': 'VBN feed, a source unit',
    'MN4': 'cascode, landed density',
    'MN5': 'N master, 1 uA',
    'MVS': '1 uA, matched to MN5',
    'MVP': 'P master diode',
    'MP7': '0.5 uA on VBP',
    'MN7': 'denser than MN4, room for MN5',
    'MN8': 'its Vgs sets MN5 Vds',
    'RSC': 'string at 0.25 uA',
    'RSCH': 'part unit, trims the drop',
    'MSCG': 'dense diode, Vsg tracks Vdsat',
    'MSCN': '0.25 uA on VBN',
    'MSKP': '0.25 uA on VBP',
    'MSKG': 'diode, denser than N cascodes',
    'RSK': '0.35 V at 0.25 uA',
    'MS1': 'weak pull-up',
    'MS2': 'releases the kick at half current',
    'MS3': 'kick on SOURCE_GATE',
    'MS4': 'kick on the folding-source gate',
    'MN11': 'pair, 48 um2 for offset',
    'MN12': 'pair, matched to MN11',
    'MP10': 'mirror pole above the crossing',
    'MP11': 'matched to MP10, Vds equal',
    'MN13': '0.54 uA tail, low Vdsat line',
    'MP12': 'output, MP10 density',
    'MN15': '1.2 uA sink, sets MP12 density',
    'R2': 'nulling, zero above the crossing',
    'C2': 'Miller capacitor, 0.3 pF',
}

VSS_Y = 900


def on(p, seg):
    (x1, y1), (x2, y2) = seg
    return min(x1, x2) <= p[0] <= max(x1, x2) and min(y1, y2) <= p[1] <= max(y1, y2)


class Sheet(lib.Sch):
    def __init__(self, src):
        super().__init__(src)
        self.comments = {}
        self.segments = []
        self.points = set()
        self.pins = []
        self.labels = set()

    def w(self, *pts):
        for a, b in zip(pts, pts[1:]):
            assert a[0] == b[0] or a[1] == b[1], (a, b)
            self.segments.append((a, b))
            self.points.update((a, b))

    def lab(self, lab, x, y, rot):
        super().lab(lab, x, y, rot)
        self.points.add((x, y))
        self.labels.add((x, y))

    def wlab(self, lab, x, y, rot=0):
        super().wlab(lab, x, y, rot)
        self.points.add((x, y))

    def note(self, text, x, y, right=False):
        self.out.append('T {%s} %g %g 0 %d 0.2 0.2 {}' % (text, x, y, 1 if right else 0))

    def place(self, name, kind, x, y, flip=0):
        self.dev(name, x, y, 0, flip)
        for dx, dy in PINS[kind].values():
            self.pins.append((name, (x - dx if flip else x + dx, y + dy)))

    def save(self, path):
        for name, p in self.pins:
            assert p in self.points, (name, p)

        # every wire end meets a pin, a label or another wire
        ends = {p for name, p in self.pins} | self.labels
        for a, b in self.segments:
            for p in (a, b):
                assert p in ends or sum(on(p, seg) for seg in self.segments) > 1, p

        # wires cut at every junction
        for a, b in self.segments:
            cuts = {a, b}
            for p in self.points:
                if a[0] == b[0] == p[0] and min(a[1], b[1]) < p[1] < max(a[1], b[1]):
                    cuts.add(p)
                if a[1] == b[1] == p[1] and min(a[0], b[0]) < p[0] < max(a[0], b[0]):
                    cuts.add(p)
            cuts = sorted(cuts)
            for c, d in zip(cuts, cuts[1:]):
                self.out.append('N %g %g %g %g {}' % (c[0], c[1], d[0], d[1]))
        super().save(path)


s = Sheet(sys.argv[1])


def reason(name):
    return REASON.get(name) or REASON[name.rstrip('0123456789')]


def mos(name, c, y, flip=False):
    """Place a transistor with its drain and source on the wire at x = c."""
    kind = 'pmos' if name in PMOS else 'nmos'
    s.place(name, kind, c + 20 if flip else c - 20, y, 1 if flip else 0)
    if flip:
        s.note(reason(name), c - 100, y + 8, right=True)
    else:
        s.note(reason(name), c + 100, y + 8)


def two(name, c, y):
    s.place(name, 'two', c, y)
    s.note(reason(name), c + 130, y - 6)


def gate(net, c, y, flip=False):
    s.lab(net, c + 40 if flip else c - 40, y, 2 if flip else 0)


def bulk(net, c, y, flip=False):
    end = c - 90 if flip else c + 90
    s.w((c, y), (end, y))
    s.lab(net, end, y, 0 if flip else 2)


def tie(c, y, up, flip=False):
    """Bulk to source, 50 above or below the device."""
    side = c - 90 if flip else c + 90
    end = y - 50 if up else y + 50
    s.w((c, y), (side, y), (side, end), (c, end))


def rail(net, x1, x2, y):
    s.w((x1 - 60, y), (x2, y))
    s.lab(net, x1 - 60, y, 0)


def column(c, *ys):
    for a, b in zip(ys, ys[1:]):
        s.w((c, a), (c, b))


PMOS = {n for n, (sym, attrs) in s.devs.items() if 'pmos' in sym}

s.note('Drawn by xschem/draw/bias/bias.py from the labelled grid', -300, -260)

# V-to-I master and R_ref
# The kit's rppd symbol prints its resistance formula about 650 wide beside each resistor,
# so resistors that share a row stand 700 apart and groups leave that room after a resistor.
X1 = 300
P1 = 700
cols = [X1 + P1 * i for i in range(7)]
s.head('V-to-I master', X1 - 100, -150)
rail('VDD', X1, cols[5], 0)
for i, c in enumerate(cols[:6], 1):
    column(c, 0, 50)
    two('RU%d' % i, c, 80)
    column(c, 110, 170)
    s.wlab('master_s%d' % i, c, 140)
    mos('MU%d' % i, c, 200)
    gate('SOURCE_GATE', c, 200)
    bulk('VDD', c, 200)
    column(c, 230, 280)
s.w((X1, 280), (cols[5], 280))
s.wlab('master_d', X1 + 200, 280)
column(X1, 280, 310, 330)
mos('MC0', X1, 360)
gate('SOURCE_CASCODE', X1, 360)
tie(X1, 360, True)
column(X1, 390, 440)
for y, net in [(440, 'rref'), (560, 'mid'), (700, 'tap')]:
    s.w((X1 - 60, y), (cols[6] if net == 'tap' else cols[5], y))
    s.lab(net, X1 - 60, y, 0)
for i, c in enumerate(cols[:6], 1):
    column(c, 440, 470)
    two('RA%d' % i, c, 500)
    column(c, 530, 560, 590)
    two('RB%d' % i, c, 620)
    column(c, 650, 700)
for i, c in enumerate(cols, 1):
    column(c, 700, 730)
    two('RT%d' % i, c, 760)
    column(c, 790, VSS_Y)
rail('VSS', X1, cols[6], VSS_Y)

# bias amplifier
left = cols[6] + 760
a1 = left + 300
a2 = a1 + 320
tail = (a1 + a2) // 2
right = a2 + 300
cap = right + 450
s.head('bias amplifier, folded cascode', left - 100, -150)
rail('VDD', left, cap, 0)
for c, n in [(left, 1), (right, 2)]:
    column(c, 0, 50)
    two('RFS%d' % n, c, 80)
    column(c, 110, 170)
    s.wlab('fs%d' % n, c, 140)
    mos('MFS%d' % n, c, 200)
    gate('vfold', c, 200)
    bulk('VDD', c, 200)
    column(c, 230, 280, 330)
    mos('MFC%d' % n, c, 360)
    gate('vfc', c, 360)
    bulk('VDD', c, 360)
column(left, 390, 600, 650)
mos('MM1', left, 680, flip=True)
s.w((left + 40, 680), (left + 40, 600), (left, 600))
bulk('VSS', left, 680, flip=True)
column(right, 390, 460, 650)
mos('MM2', right, 680)
bulk('VSS', right, 680)
s.w((left + 40, 680), (right - 40, 680))
s.wlab('mirror_g', left + 150, 680)
for c, n in [(left, 1), (right, 2)]:
    column(c, 710, 760)
    s.wlab('mm%d' % n, c, 735)
    two('RM%d' % n, c, 790)
    column(c, 820, VSS_Y)
for c, n, fold, net in [(a1, 1, left, 'rref'), (a2, 2, right, 'VREF')]:
    s.w((c, 370), (c, 280), (fold, 280))
    mos('MA%d' % n, c, 400)
    gate(net, c, 400)
    bulk('VSS', c, 400)
    column(c, 430, 470)
s.w((a1, 470), (a2, 470))
s.wlab('amp_t', tail + 60, 470)
s.wlab('fold_m', a1 - 20, 280)
s.wlab('fold_o', right - 20, 280)
column(tail, 470, 530)
mos('MAT', tail, 560)
gate('vbnc_m', tail, 560)
tie(tail, 560, False)
column(tail, 590, 610, VSS_Y)
s.w((right, 460), (cap + 120, 460))
s.lab('SOURCE_GATE', cap + 120, 460, 2)
column(cap, 0, 350)
two('CSG', cap, 380)
column(cap, 410, 460)
rail('VSS', left, right, VSS_Y)

# folding-source and folding-cascode gates
g2 = cap + 400
g1 = g2 + 700
s.head('folding-source and folding-cascode gates', g2 - 100, -150)
rail('VDD', g2, g1, 0)
column(g1, 0, 50)
two('RFG', g1, 80)
column(g1, 110, 170)
s.wlab('fg_s', g1, 140)
mos('MFG', g1, 200)
s.w((g1 - 40, 200), (g1 - 40, 270), (g1, 270))
bulk('VDD', g1, 200)
column(g1, 230, 270, 330)
s.w((g1, 270), (g1 + 60, 270))
s.lab('vfold', g1 + 60, 270, 2)
mos('MFGN', g1, 360)
gate('VBN', g1, 360)
tie(g1, 360, False)
column(g1, 390, 410, VSS_Y)
column(g2, 0, 40)
for i in range(1, 7):
    y = 70 + 80 * (i - 1)
    two('RFC%d' % i, g2, y)
    column(g2, y + 30, y + 50)
    if i < 6:
        s.wlab('fcr%d' % i, g2, y + 45)
s.wlab('fc_s', g2, 540)
column(g2, 520, 550)
mos('MFCG', g2, 580)
s.w((g2 - 40, 580), (g2 - 40, 650), (g2, 650))
bulk('VDD', g2, 580)
column(g2, 610, 650, 710)
s.w((g2, 650), (g2 + 60, 650))
s.lab('vfc', g2 + 60, 650, 2)
mos('MFCN', g2, 740)
gate('VBN', g2, 740)
tie(g2, 740, False)
column(g2, 770, 790, VSS_Y)
rail('VSS', g2, g1, VSS_Y)

# sink replica and its amplifier
k = g1 + 560
f = k + 450
p1 = f + 560
p2 = p1 + 300
t = (p1 + p2) // 2
s.head('sink replica', k - 100, -150)
rail('VDD', f, t, 0)
column(f, 0, 50)
two('RF', f, 80)
column(f, 110, 170)
s.wlab('feed_s', f, 140)
mos('MF', f, 200)
gate('SOURCE_GATE', f, 200)
bulk('VDD', f, 200)
column(f, 230, 310, 330)
s.wlab('feed_d', f, 290)
mos('MFC', f, 360)
gate('SOURCE_CASCODE', f, 360)
tie(f, 360, True)
column(f, 390, 440, 490)
mos('MR', f, 520)
gate('SINK_GATE', f, 520)
bulk('VSS', f, 520)
s.w((f, 550), (f, 580), (f - 60, 580))
s.lab('tap', f - 60, 580, 0)
s.w((k, 440), (f, 440), (p1 - 40, 440))
s.wlab('rd', f + 100, 440)
column(k, 440, 410)
two('RRZ', k, 380)
column(k, 350, 320)
s.wlab('rep_z', k, 340)
two('CRC', k, 290)
s.w((k, 260), (k, 200), (k - 60, 200))
s.lab('SINK_GATE', k - 60, 200, 0)
column(t, 0, 150, 170)
mos('MRT', t, 200)
gate('VBP', t, 200)
tie(t, 200, True)
column(t, 230, 340)
s.w((p1, 340), (p2, 340))
s.wlab('rep_t', t + 60, 340)
for c in (p1, p2):
    column(c, 340, 390, 410)
for c, n in [(p1, 1), (p2, 2)]:
    mos('MRA%d' % n, c, 440)
    tie(c, 440, True)
gate('mid', p2, 440)
column(p1, 470, 540, 590)
s.wlab('rep_m', p1, 510)
column(p2, 470, 530, 590)
mos('MRL1', p1, 620, flip=True)
s.w((p1 + 40, 620), (p1 + 40, 540), (p1, 540))
tie(p1, 620, False, flip=True)
mos('MRL2', p2, 620)
tie(p2, 620, False)
s.w((p1 + 40, 620), (p2 - 40, 620))
s.w((p2, 530), (p2 + 150, 530))
s.lab('SINK_GATE', p2 + 150, 530, 2)
for c in (p1, p2):
    column(c, 650, 670, VSS_Y)
rail('VSS', p1, p2, VSS_Y)

# VBN and VBP
v = p2 + 450
vw = v + 250
vp = vw + 120
vn = vp + 330
s.head('VBN and VBP', v - 100, -150)
rail('VDD', v, vn, 0)
column(v, 0, 50)
two('RVF', v, 80)
column(v, 110, 170)
s.wlab('vbn_s', v, 140)
mos('MVF', v, 200)
gate('SOURCE_GATE', v, 200)
bulk('VDD', v, 200)
column(v, 230, 300, 350)
mos('MN4', v, 380)
gate('vbnc', v, 380)
bulk('VSS', v, 380)
column(v, 410, 470)
s.wlab('nmaster_d', v, 455)
mos('MN5', v, 500, flip=True)
bulk('VSS', v, 500, flip=True)
column(v, 530, VSS_Y)
s.w((v, 300), (vw, 300), (vw, 380), (vw, 500), (v + 40, 500))
s.w((vw, 380), (vp - 40, 380))
s.wlab('VBN', vw - 20, 300)
column(vp, 0, 150, 170)
mos('MVP', vp, 200)
tie(vp, 200, True)
s.w((vp - 40, 200), (vp - 40, 270), (vp, 270))
column(vp, 230, 270, 290, 350)
mos('MVS', vp, 380)
tie(vp, 380, False)
column(vp, 410, 430, VSS_Y)
s.w((vp, 290), (vn - 80, 290), (vn - 80, 200), (vn - 40, 200))
s.wlab('VBP', vn - 100, 290)
column(vn, 0, 150, 170)
mos('MP7', vn, 200)
tie(vn, 200, True)
column(vn, 230, 300, 320, 350)
s.w((vn, 300), (vn + 60, 300))
s.lab('vbnc', vn + 60, 300, 2)
mos('MN7', vn, 380)
s.w((vn - 40, 380), (vn - 40, 320), (vn, 320))
bulk('VSS', vn, 380)
column(vn, 410, 450, 490)
s.w((vn, 450), (vn + 60, 450))
s.lab('vbnc_m', vn + 60, 450, 2)
mos('MN8', vn, 520)
s.w((vn - 40, 520), (vn - 40, 450), (vn, 450))
tie(vn, 520, False)
column(vn, 550, 570, VSS_Y)
rail('VSS', v, vn, VSS_Y)

# DAC1 cascode gates
cs = vn + 400
ck = cs + 700
s.head('DAC1 cascode gates', cs - 100, -150)
rail('VDD', cs, ck, 0)
column(cs, 0, 40)
for i in range(1, 8):
    y = 70 + 80 * (i - 1)
    two('RSC%d' % i if i < 7 else 'RSCH', cs, y)
    column(cs, y + 30, y + 50)
    if i < 7:
        s.wlab('scr%d' % i, cs, y + 45)
column(cs, 600, 610, 630)
s.wlab('sc_s', cs, 605)
mos('MSCG', cs, 660)
tie(cs, 660, True)
s.w((cs - 40, 660), (cs - 40, 740), (cs, 740))
column(cs, 690, 740, 790)
s.w((cs, 740), (cs + 60, 740))
s.lab('SOURCE_CASCODE', cs + 60, 740, 2)
mos('MSCN', cs, 820)
gate('VBN', cs, 820)
tie(cs, 820, False)
column(cs, 850, 870, VSS_Y)
column(ck, 0, 70, 90)
mos('MSKP', ck, 120)
gate('VBP', ck, 120)
tie(ck, 120, True)
column(ck, 150, 190, 230)
s.w((ck, 190), (ck + 60, 190))
s.lab('SINK_CASCODE', ck + 60, 190, 2)
mos('MSKG', ck, 260)
s.w((ck - 40, 260), (ck - 40, 190), (ck, 190))
bulk('VSS', ck, 260)
column(ck, 290, 310)
s.wlab('sk_s', ck, 305)
for i in range(1, 8):
    y = 340 + 80 * (i - 1)
    two('RSK%d' % i, ck, y)
    column(ck, y + 30, y + 50 if i < 7 else VSS_Y)
    if i < 7:
        s.wlab('skr%d' % i, ck, y + 45)
rail('VSS', cs, ck, VSS_Y)

# VDUMP1 buffer
b1 = ck + 800
b2 = b1 + 320
bt = (b1 + b2) // 2
bz = b2 + 270
b3 = bz + 330
s.head('VDUMP1 buffer, two-stage follower', b1 - 100, -150)
rail('VDD', b1, b3, 0)
column(b1, 0, 150, 170)
mos('MP10', b1, 200, flip=True)
tie(b1, 200, True, flip=True)
s.w((b1 + 40, 200), (b1 + 40, 270), (b1, 270))
column(b1, 230, 270, 350)
s.wlab('buf_m', b1, 320)
s.w((b1 + 40, 200), (b2 - 40, 200))
mos('MN12', b1, 380)
gate('VDUMP1', b1, 380)
bulk('VSS', b1, 380)
column(b2, 0, 150, 170)
mos('MP11', b2, 200)
tie(b2, 200, True)
column(b2, 230, 290, 350)
mos('MN11', b2, 380)
gate('VREF', b2, 380)
bulk('VSS', b2, 380)
for c in (b1, b2):
    column(c, 410, 470)
s.w((b1, 470), (b2, 470))
s.wlab('buf_t', bt + 60, 470)
column(bt, 470, 530)
mos('MN13', bt, 560)
gate('vbnc_m', bt, 560)
tie(bt, 560, False)
column(bt, 590, 610, VSS_Y)
s.w((b2, 290), (bz, 290), (b3 - 80, 290), (b3 - 80, 200), (b3 - 40, 200))
s.wlab('buf_o', b2 + 120, 290)
column(bz, 290, 320)
two('R2', bz, 350)
column(bz, 380, 410)
s.wlab('buf_z', bz, 400)
two('C2', bz, 440)
s.w((bz, 470), (bz, 500), (b3, 500))
column(b3, 0, 150, 170)
mos('MP12', b3, 200)
tie(b3, 200, True)
column(b3, 230, 500, 590)
s.w((b3, 500), (b3 + 120, 500))
s.lab('VDUMP1', b3 + 120, 500, 2)
mos('MN15', b3, 620)
gate('vbnc_m', b3, 620)
tie(b3, 620, False)
column(b3, 650, 670, VSS_Y)
rail('VSS', bt, b3, VSS_Y)

# start-up
u0 = b3 + 550
u1 = u0 + 200
u2 = u1 + 350
s.head('start-up', u0 - 100, -150)
rail('VDD', u1, u1, 0)
mos('MS4', u0, 300, flip=True)
s.w((u0, 270), (u0, 230), (u0 - 60, 230))
s.lab('vfold', u0 - 60, 230, 0)
tie(u0, 300, False, flip=True)
column(u0, 330, 350, VSS_Y)
column(u1, 0, 150, 170)
mos('MS1', u1, 200)
gate('VSS', u1, 200)
tie(u1, 200, True)
column(u1, 230, 300, 350)
mos('MS2', u1, 380)
gate('rref', u1, 380)
tie(u1, 380, False)
column(u1, 410, 430, VSS_Y)
s.w((u0 + 40, 300), (u1, 300), (u2 - 40, 300))
s.wlab('start', u1 - 20, 300)
mos('MS3', u2, 300)
s.w((u2, 270), (u2, 230), (u2 + 60, 230))
s.lab('SOURCE_GATE', u2 + 60, 230, 2)
tie(u2, 300, False)
column(u2, 330, 350, VSS_Y)
rail('VSS', u0, u2, VSS_Y)

s.save(sys.argv[2])
