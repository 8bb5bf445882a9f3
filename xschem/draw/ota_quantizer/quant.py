import sys

from schlib import Sheet, originals

SRC = sys.argv[1]
text, P = originals(SRC)
header = text.split('C {', 1)[0]
sh = Sheet(header)

for i, n in enumerate(['p_x2p', 'p_x2n', 'p_ckq', 'p_q', 'p_qb', 'p_vdd', 'p_vss']):
    sym, pr = P[n]
    sh.raw('C {%s} %d %d 0 0 {%s}' % (sym, -500, -260 + 40 * i, pr))

AX = 440


def dev(name, kind, x, y, flip, note=None, tx=None, ty=None, right=False, size=0.2):
    sym, pr = P[name]
    pins = sh.inst(sym, kind, x, y, 0, flip, pr)
    if note:
        sh.text(note, tx, ty, size=size, right=right)
    return pins


def half(mirror):
    m = (lambda x: AX - x) if mirror else (lambda x: x)
    f = (lambda fl: 1 - fl) if mirror else (lambda fl: fl)
    r = (lambda rot: 2 - rot) if mirror else (lambda rot: rot)
    def w(*pts):
        sh.wire(*[(m(x), y) for x, y in pts])
    def lab(x, y, net, rot=0, wire=False):
        sh.label(m(x), y, net, r(rot) if not wire else rot, wire)
    names = dict(zip(['MP1', 'MN3', 'MN1', 'MP3', 'MP5', 'int_p', 'X2P'],
                     ['MP2', 'MN4', 'MN2', 'MP4', 'MP6', 'int_n', 'X2N'])) if mirror else {}
    N = lambda k: names.get(k, k)
    notes = {
        'MP1': 'latch, matched to MP2', 'MP2': 'latch, matched to MP1',
        'MN3': 'latch, matched to MN4', 'MN4': 'latch, matched to MN3',
        'MN1': 'pair, area for offset under 5 mV', 'MN2': 'pair, matched to MN1',
        'MP3': 'reset', 'MP4': 'reset',
        'MP5': 'reset, clears the pair drains', 'MP6': 'reset, clears the pair drains',
    }
    side = -1 if mirror else 1
    dev(N('MP1'), 'pmos', m(0), -200, f(0), notes[N('MP1')], m(-60), -300, right=not mirror)
    dev(N('MN3'), 'nmos', m(0), -60, f(0), notes[N('MN3')], m(-60), -30, right=not mirror)
    dev(N('MN1'), 'nmos', m(0), 60, f(0), notes[N('MN1')], m(-60), 100, right=not mirror)
    dev(N('MP3'), 'pmos', m(140), -200, f(1), notes[N('MP3')], m(100), -330, right=mirror)
    dev(N('MP5'), 'pmos', m(-120), -30, f(0), notes[N('MP5')], m(-160), 20, right=not mirror)

    # latch column
    w((20, -170), (20, -90))
    w((20, -30), (20, 30))
    w((-20, -200), (-40, -200), (-40, -60), (-20, -60))
    w((120, -170), (120, -150), (20, -150))
    w((-100, 0), (20, 0))
    lab(-60, 0, N('int_p'), wire=True)
    lab(-20, 60, N('X2P'), 0)
    lab(20, 60, 'VSS', 2)
    lab(20, -60, 'VSS', 2)
    lab(160, -200, 'CKQ', 2)
    lab(-140, -30, 'CKQ', 0)

    # supplies and tail
    w((-140, -260), (220, -260))
    lab(-140, -260, 'VDD', 0)
    w((20, -200), (20, -230), (20, -260))
    w((120, -200), (120, -230), (120, -260))
    w((-100, -30), (-100, -60), (-100, -260))
    w((20, 90), (20, 120), (220, 120))


sh.text('StrongARM input pair, clocked tail and cross-coupled latch', -260, -440, 0.4)
sh.text('reset while CKQ is low', -260, -400, 0.3)
half(False)
half(True)

dev('MN0', 'nmos', 200, 180, 0, 'clocked tail', 250, 220)
sh.wire((220, 120), (220, 150))
sh.wire((220, 180), (220, 210))
sh.label(220, 210, 'VSS', 2)
sh.label(180, 180, 'CKQ', 0)
sh.label(120, 120, 'tail', wire=True)

# latch outputs to the buffers
sh.wire((20, -130), (480, -130), (720, -130))
sh.wire((420, -110), (-40, -110))
sh.wire((420, -110), (640, -110), (640, 110), (720, 110))
sh.label(70, -150, 'out_p', wire=True)
sh.label(370, -150, 'out_n', wire=True)


def inverter(pname, nname, x, yc, note):
    dev(pname, 'pmos', x, yc - 60, 0, note, x + 80, yc - 80, size=0.15)
    dev(nname, 'nmos', x, yc + 60, 0, note, x + 80, yc + 100, size=0.15)
    sh.wire((x - 20, yc - 60), (x - 40, yc - 60), (x - 40, yc), (x - 40, yc + 60), (x - 20, yc + 60))
    sh.wire((x + 20, yc - 30), (x + 20, yc), (x + 20, yc + 30))
    sh.wire((x + 20, yc - 60), (x + 20, yc - 90))
    sh.wire((x + 20, yc + 60), (x + 20, yc + 90))
    sh.label(x + 20, yc - 90, 'VDD', 2)
    sh.label(x + 20, yc + 90, 'VSS', 2)


sh.text('buffers, so that the latch nodes see the same load whatever Q holds', 700, -500, 0.4)
inverter('MP11', 'MN9', 760, -130, 'buffer, small load on the latch')
inverter('MP13', 'MN11', 760, 110, 'buffer, small load on the latch')
sh.dx = 140
inverter('MP12', 'MN10', 900, -130, 'buffer')
inverter('MP14', 'MN12', 900, 110, 'buffer')
sh.dx = 0
sh.wire((780, -130), (1000, -130))
sh.label(880, -130, 'a_p', wire=True)
sh.wire((780, 110), (1000, 110))
sh.label(880, 110, 'a_n', wire=True)
sh.dx = 140

# NAND SR latch
sh.text('NAND SR latch, Q = NAND(b_p, QB)', 1080, -440, 0.4)
dev('MP7', 'pmos', 1100, -230, 0, 'NAND', 1180, -250, size=0.15)
dev('MP8', 'pmos', 1300, -230, 0, 'NAND', 1380, -250, size=0.15)
dev('MN5', 'nmos', 1100, -100, 0, 'NAND', 1180, -120, size=0.15)
dev('MN6', 'nmos', 1100, 0, 0, 'NAND', 1180, -20, size=0.15)
dev('MP9', 'pmos', 1100, 130, 0, 'NAND', 1180, 110, size=0.15)
dev('MP10', 'pmos', 1300, 130, 0, 'NAND', 1380, 110, size=0.15)
dev('MN7', 'nmos', 1100, 230, 0, 'NAND', 1180, 210, size=0.15)
dev('MN8', 'nmos', 1100, 330, 0, 'NAND', 1180, 310, size=0.15)

sh.wire((920, -130), (1040, -130))
sh.wire((1040, -230), (1040, -100))
sh.wire((1040, -230), (1080, -230))
sh.wire((1040, -100), (1080, -100))
sh.label(980, -130, 'b_p', wire=True)
sh.wire((920, 110), (1040, 110), (1040, 230))
sh.wire((1040, 130), (1080, 130))
sh.wire((1040, 230), (1080, 230))
sh.label(980, 110, 'b_n', wire=True)

sh.wire((1120, -200), (1120, -170), (1120, -130))
sh.wire((1120, -170), (1320, -170), (1320, -200))
sh.wire((1320, -170), (1440, -170))
sh.label(1440, -170, 'Q', 2)
sh.wire((1120, -70), (1120, -30))
sh.label(1120, -50, 'sr_p', 2, wire=True)
sh.wire((1120, 160), (1120, 180), (1120, 200))
sh.wire((1120, 180), (1320, 180), (1320, 160))
sh.wire((1320, 180), (1440, 180))
sh.label(1440, 180, 'QB', 2)
sh.wire((1120, 260), (1120, 300))
sh.label(1120, 280, 'sr_n', 2, wire=True)

sh.label(1280, -230, 'QB', 0)
sh.label(1080, 0, 'QB', 0)
sh.label(1280, 130, 'Q', 0)
sh.label(1080, 330, 'Q', 0)
for x in (1120, 1320):
    sh.wire((x, -230), (x, -260))
    sh.label(x, -260, 'VDD', 2)
    sh.wire((x, 130), (x, 100))
    sh.label(x, 100, 'VDD', 2)
sh.label(1120, -100, 'VSS', 2)
sh.label(1120, 230, 'VSS', 2)
sh.wire((1120, 0), (1120, 30))
sh.label(1120, 30, 'VSS', 2)
sh.wire((1120, 330), (1120, 360))
sh.label(1120, 360, 'VSS', 2)

sh.write(sys.argv[2])
