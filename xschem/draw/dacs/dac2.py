import sys
import lib
s = lib.Sch(sys.argv[1])
s.out[0] = open(sys.argv[1]).readline().rstrip('\n')

def supply(name, x, y, up, length=30):
    y2 = y - length if up else y + length
    s.w((x, y), (x, y2)); s.lab(name, x, y2, 1 if up else 3)

def gate(name, x, y):
    s.w((x - 20, y), (x - 60, y)); s.lab(name, x - 60, y, 0)

def bulk(name, x, y):
    s.w((x + 20, y), (x + 40, y)); s.lab(name, x + 40, y, 2)

X0 = 200
cols = [600, 1200, 1800]
s.head('P side, I_D2 steered to DLN, DLP or the dump', 140, -520)
s.head('N side, I_D2 steered to DHP, DHN or the dump', 140, 560)

# P side
s.bus([120, X0 + 20], -400); s.lab('VDD', 120, -400, 0)
s.w((X0 + 20, -400), (X0 + 20, -360))
s.dev('MP1', X0, -330, cx=X0 + 60, cy=-310)
gate('VBP', X0, -330); bulk('VDD', X0, -330)
s.w((X0 + 20, -300), (X0 + 20, -280))
s.bus([X0 + 20, 400] + [x + 20 for x in cols], -280)
s.wlab('SP', 400, -280)
for i, (x, p, out) in enumerate(zip(cols, ['P_ONE', 'P_ZERO', 'P_DUMP'], ['DLN', 'DLP', 'DLR']), 1):
    c, k = x + 20, x + 220
    s.w((c, -280), (c, -230))
    s.dev('MSP%d' % i, x, -200, cx=x + 50, cy=-190)
    gate(p, x, -200); bulk('VDD', x, -200)
    s.w((c, -170), (c, -155), (c, -140), (c, -125), (c, -110))
    s.wlab('XP%d' % i, c, -155)
    s.dev('MCP%d' % i, x, -80, cx=x + 60, cy=-70)
    gate('VCP', x, -80)
    s.w((c, -80), (x + 40, -80), (x + 40, -125), (c, -125))
    s.dev('MKP%d' % i, x + 200, -200, cx=x + 260, cy=-250)
    supply('VDD', k, -230, True, 20); gate('VBP', x + 200, -200); bulk('VDD', x + 200, -200)
    s.w((k, -170), (k, -140), (c, -140))
    s.w((c, -50), (c, -10))
    if out == 'DLR':
        s.wlab(out, c, -10)
    else:
        s.lab(out, c, -10, 3)

# N side
for i, (x, n, out) in enumerate(zip(cols, ['N_ONE', 'N_ZERO', 'N_DUMP'], ['DHP', 'DHN', 'DHR']), 1):
    c, k = x + 20, x + 220
    s.w((c, 50), (c, 90))
    if out == 'DHR':
        s.wlab(out, c, 50)
    else:
        s.lab(out, c, 50, 1)
    s.dev('MCN%d' % i, x, 120, cx=x + 60, cy=130)
    gate('VCN', x, 120); bulk('VSS', x, 120)
    s.w((c, 150), (c, 165), (c, 180), (c, 210))
    s.wlab('XN%d' % i, c, 165)
    s.dev('MSN%d' % i, x, 240, cx=x + 50, cy=250)
    gate(n, x, 240); bulk('VSS', x, 240)
    s.dev('MKN%d' % i, x + 200, 240, cx=x + 260, cy=290)
    gate('VK', x + 200, 240); bulk('VSS', x + 200, 240); supply('VSS', k, 270, False)
    s.w((k, 210), (k, 180), (c, 180))
    s.w((c, 270), (c, 320))
s.bus([X0 + 20, 400] + [x + 20 for x in cols], 320)
s.wlab('SN', 400, 320)
s.w((X0 + 20, 320), (X0 + 20, 350))
s.dev('MN1', X0, 380, cx=X0 + 60, cy=400)
gate('VBN', X0, 380); bulk('VSS', X0, 380)
s.w((X0 + 20, 410), (X0 + 20, 460))
s.bus([120, X0 + 20], 460); s.lab('VSS', 120, 460, 0)

# cascode bias VCN
s.head('cascode bias', 2440, -320)
x = 2500; c = x + 20
s.dev('MBP2', x, -200, cx=x + 60, cy=-190)
supply('VDD', c, -230, True); gate('VBP', x, -200); bulk('VDD', x, -200)
s.w((c, -170), (c, -140), (c, -110))
s.w((c, -140), (c + 80, -140)); s.lab('VCN', c + 80, -140, 2)
s.dev('MBR2', x, -80, cx=x + 60, cy=-70)
s.w((x - 20, -80), (x - 40, -80), (x - 40, -140), (c, -140)); bulk('VSS', x, -80)
s.w((c, -50), (c, -20), (c, 10))
s.wlab('MN_REF', c, -20)
s.dev('MBD3', x, 40, cx=x + 60, cy=50)
gate('VCN', x, 40); bulk('VSS', x, 40); supply('VSS', c, 70, False)

# cascode bias VCP
x = 3100; c = x + 20
s.dev('MBP3', x, -200, cx=x + 60, cy=-190)
supply('VDD', c, -230, True); gate('VCP', x, -200); bulk('VDD', x, -200)
s.w((c, -170), (c, -155), (c, -140), (c, -110))
s.wlab('MP_REF', c, -155)
s.dev('MBP1', x, -80, cx=x + 60, cy=-70)
s.w((c, -80), (x + 40, -80), (x + 40, -140), (c, -140))
s.w((x - 20, -80), (x - 40, -80), (x - 40, -20), (c, -20))
s.w((c, -50), (c, -20), (c, 10))
s.w((c, -20), (c + 80, -20)); s.lab('VCP', c + 80, -20, 2)
s.dev('MBN1', x, 40, cx=x + 60, cy=50)
gate('VBN', x, 40); bulk('VSS', x, 40); supply('VSS', c, 70, False)

# dump replicas
s.head('dump replicas', 3640, -320)
x = 3700; c = x + 20
s.dev('MRL2', x, -80, cx=x + 60, cy=-70)
supply('VDD', c, -110, True); gate('VCN', x, -80); bulk('VSS', x, -80)
s.w((c, -50), (c, -20), (c, 10))
s.w((c, -20), (c + 80, -20)); s.wlab('DLR', c + 80, -20)
s.dev('MRL1', x, 40, cx=x + 60, cy=50)
gate('VBN', x, 40); bulk('VSS', x, 40); supply('VSS', c, 70, False)
x = 4300; c = x + 20
s.dev('MRH1', x, -80, cx=x + 60, cy=-70)
supply('VDD', c, -110, True); gate('VBP', x, -80); bulk('VDD', x, -80)
s.w((c, -50), (c, -20), (c, -5), (c, 10))
s.w((c, -20), (c + 100, -20)); s.wlab('DHR', c + 100, -20)
s.dev('MRH2', x, 40, cx=x + 60, cy=50)
s.w((c, 40), (x + 40, 40), (x + 40, -5), (c, -5))
gate('VCP', x, 40); supply('VSS', c, 70, False)

# keeper bias VK
s.head('keeper bias', 4840, -320)
x = 4900; c = x + 20
s.dev('MKB', x, -80, cx=x + 60, cy=-70)
supply('VDD', c, -110, True); gate('VBP', x, -80); bulk('VDD', x, -80)
s.w((c, -50), (c, -20), (c, 10))
s.w((c, -20), (c + 80, -20)); s.lab('VK', c + 80, -20, 2)
s.dev('MKD', x, 40, cx=x + 60, cy=50)
s.w((x - 20, 40), (x - 40, 40), (x - 40, -20), (c, -20))
bulk('VSS', x, 40); supply('VSS', c, 70, False)
s.save(sys.argv[2])
