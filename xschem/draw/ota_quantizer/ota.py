import sys

from schlib import Sheet, originals

SRC = sys.argv[1]
text, P = originals(SRC)
header = text.split('C {', 1)[0]
sh = Sheet(header)

# ports unchanged, in their order
for i, n in enumerate(['p1', 'p2', 'p3', 'p4', 'p5', 'p6', 'p7', 'p8', 'p9']):
    sym, pr = P[n]
    sh.raw('C {%s} %d %d 0 0 {%s}' % (sym, -900, -280 + 40 * i, pr))

AX = 440  # mirror: x' = AX - x


def dev(name, kind, x, y, flip, note, rot=0):
    sym, pr = P[name]
    pins = sh.inst(sym, kind, x, y, rot, flip, pr)
    if note:
        if flip:
            sh.text(note, x - 50, y - 55, right=True)
        else:
            sh.text(note, x + 50, y - 55)
    return pins


def half(mirror):
    m = (lambda x: AX - x) if mirror else (lambda x: x)
    f = (lambda fl: 1 - fl) if mirror else (lambda fl: fl)
    r = (lambda rot: 2 - rot if rot in (0, 2) else rot) if mirror else (lambda rot: rot)
    def pt(x, y):
        return (m(x), y)
    def w(*pts):
        sh.wire(*[pt(*p) for p in pts])
    def lab(x, y, net, rot=0, wire=False):
        sh.label(m(x), y, net, r(rot), wire)
    n = dict(zip(['M1', 'M4', 'M6', 'M8', 'M10', 'C1', 'R1', 'S1P', 'VOP', 'ZP', 'VIP'],
                 ['M2', 'M5', 'M7', 'M9', 'M11', 'C2', 'R2', 'S1N', 'VON', 'ZN', 'VIN'])) if mirror else {}
    N = lambda k: n.get(k, k)
    notes = {
        'M1': 'weak inversion, flicker and offset, matched to M2', 'M2': 'matched to M1',
        'M4': '1 uA fixed load, VBP unit, matched to M5', 'M5': 'matched to M4',
        'M6': 'CMFB share of the load, short L for the CMFB pole', 'M7': 'matched to M6',
        'M8': 'short L for the output pole, Vgs keeps M4 and M5 saturated at ff_hot', 'M9': 'matched to M8',
        'M10': '5.5 uA sink, VBN unit x5.5, sets the supply current', 'M11': 'matched to M10',
        'C1': 'Miller capacitor, GBW for DAC1 settling in T/2', 'C2': 'matched to C1',
        'R1': 'nulling resistor, zero into the left half plane', 'R2': 'matched to R1',
    }
    dev(N('M1'), 'nmos', m(0), 0, f(0), None)
    sh.text(notes[N('M1')], m(0) + (-50 if mirror else 50), 60, right=mirror)
    dev(N('M4'), 'pmos', m(0), -220, f(0), None)
    sh.text(notes[N('M4')], m(0) + (-50 if mirror else 50), -170, right=mirror)
    dev(N('M6'), 'pmos', m(-160), -220, f(0), None)
    sh.text(notes[N('M6')], m(-160) + (-40 if mirror else 40), -330, right=mirror)
    dev(N('M8'), 'pmos', m(-400), -220, f(1), None)
    sh.text(notes[N('M8')], m(-400) + (50 if mirror else -50), -330, right=not mirror)
    dev(N('M10'), 'nmos', m(-400), 120, f(1), None)
    sh.text(notes[N('M10')], m(-400) + (50 if mirror else -50), 210, right=not mirror)
    sym, pr = P[N('C1')]
    sh.inst(sym, 'two', m(-250), -100, 2, 0, pr)
    sh.text(notes[N('C1')], m(-250) + (40 if mirror else -40), -120, right=not mirror)
    sym, pr = P[N('R1')]
    sh.inst(sym, 'two', m(-250), 0, 2, 0, pr)
    sh.text(notes[N('R1')], m(-250) + (40 if mirror else -40), -20, right=not mirror)

    # first stage node
    w((20, -190), (20, -30))
    w((-140, -190), (-140, -160), (20, -160))
    w((-140, -160), (-300, -160), (-300, -220), (-380, -220))
    w((-250, -160), (-250, -130))
    lab(-40, -160, N('S1P'), wire=True)
    lab(-20, 0, N('VIP'), 0)
    lab(20, 0, 'VSS', 2)
    lab(-20, -220, 'VBP', 0)
    w((-180, -220), (-210, -220))
    lab(-210, -220, 'CMC', wire=True)

    # output and compensation
    w((-420, -190), (-420, 90))
    w((-420, -40), (-540, -40))
    lab(-540, -40, N('VOP'), 0)
    w((-250, 30), (-250, 60), (-420, 60))
    w((-250, -70), (-250, -30))
    lab(-250, -50, N('ZP'), wire=True)
    lab(-380, 120, 'VBN', 2)

    # supplies and tail
    w((-460, -280), (220, -280))
    for x in (-420, -140, 20):
        w((x, -220), (x, -250), (x, -280))
    lab(-460, -280, 'VDD', 0)
    w((-460, 180), (220, 180))
    w((-420, 120), (-420, 150), (-420, 180))
    lab(-460, 180, 'VSS', 0)
    w((20, 30), (20, 60), (220, 60))


sh.text('Input pair and loads', -520, -440, 0.4)
sh.text('class-A output stages with Miller compensation', -520, -400, 0.3)
half(False)
half(True)

# tail source
t = dev('M3', 'nmos', 200, 120, 0, None)
sh.text('4 uA tail, VBN unit x4', 250, 200)
sh.wire((220, 60), (220, 90))
sh.wire((220, 120), (220, 150), (220, 180))
sh.label(180, 120, 'VBN', 0)
sh.label(120, 60, 'TAIL', wire=True)

# common-mode feedback
sh.text('Output common-mode feedback', -620, 260, 0.4)
sym, pr = P['R3']; sh.inst(sym, 'two', -560, 400, 0, 0, pr)
sym, pr = P['C3']; sh.inst(sym, 'two', -400, 400, 0, 0, pr)
sym, pr = P['R4']; sh.inst(sym, 'two', -240, 400, 0, 0, pr)
sym, pr = P['C4']; sh.inst(sym, 'two', -80, 400, 0, 0, pr)
sh.text('R3, R4: output common-mode sense, matched', -620, 520)
sh.text('C3, C4: lead across the sense resistor, matched', -620, 550)
sh.wire((-600, 340), (-560, 340), (-400, 340))
sh.wire((-560, 340), (-560, 370))
sh.wire((-400, 340), (-400, 370))
sh.label(-600, 340, 'VOP', 0)
sh.wire((-240, 340), (-80, 340), (-40, 340))
sh.wire((-240, 340), (-240, 370))
sh.wire((-80, 340), (-80, 370))
sh.label(-40, 340, 'VON', 2)
for x in (-560, -400, -240, -80):
    sh.wire((x, 430), (x, 460))
sh.wire((-560, 460), (40, 460), (40, 560), (80, 560))
sh.label(-480, 460, 'VCM', wire=True)

dev('M15', 'pmos', 100, 360, 0, None)
sh.text('diode, mirrors 1:2.7 into M6 and M7', 160, 250)
sh.text('to centre the output common mode', 160, 270)
dev('M16', 'pmos', 380, 360, 1, None)
sh.text('M16: balances M15', 440, 330)
dev('M12', 'nmos', 100, 560, 0, None)
sh.text('error pair, low Vgs keeps M14 saturated,', -300, 600)
sh.text('matched to M13', -300, 620)
dev('M13', 'nmos', 380, 560, 1, None)
sh.text('M13: error pair, matched to M12', 440, 600)
dev('M14', 'nmos', 220, 680, 0, None)
sh.text('1 uA error tail, VBN unit', 290, 700)
for x in (120, 360):
    sh.wire((x, 360), (x, 330))
    sh.label(x, 330, 'VDD', 2 if x == 120 else 0)
sh.wire((120, 390), (120, 420), (120, 530))
sh.wire((80, 360), (60, 360), (60, 420), (120, 420))
sh.label(120, 480, 'CMC', 2, wire=True)
sh.wire((360, 390), (360, 420), (360, 530))
sh.wire((400, 360), (420, 360), (420, 420), (360, 420))
sh.label(360, 480, 'CMD', 0, wire=True)
sh.label(120, 560, 'VSS', 2)
sh.label(360, 560, 'VSS', 0)
sh.label(400, 560, 'VREF', 2)
sh.wire((120, 590), (120, 620), (360, 620), (360, 590))
sh.wire((240, 620), (240, 650))
sh.label(180, 620, 'CTAIL', wire=True)
sh.wire((240, 680), (240, 710))
sh.label(240, 710, 'VSS', 2)
sh.label(200, 680, 'VBN', 0)

sh.write(sys.argv[2])
