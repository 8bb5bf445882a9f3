import sys
import lib
s = lib.Sch(sys.argv[1])
cols = [200, 760, 1320]
sw = [1880, 2320, 2760]
s.head('source units', 140, -420)
s.head('switches', 1840, -20)
s.head('sink units', 140, 400)

# source columns
s.bus([120] + [x + 20 for x in cols], -300)
s.lab('VDD', 120, -300, 0)
for i, x in enumerate(cols, 1):
    c = x + 20
    s.w((c, -300), (c, -230))
    s.dev('RP%d' % i, c, -200, cx=c + 40, cy=-210)
    s.w((c, -170), (c, -150), (c, -130))
    s.wlab('ps%d' % i, c, -150)
    s.dev('MP%d' % i, x, -100, cx=x + 100, cy=-110)
    s.w((c, -100), (x + 40, -100)); s.lab('VDD', x + 40, -100, 2)
    s.w((x - 20, -100), (x - 60, -100)); s.lab('SOURCE_GATE', x - 60, -100, 0)
    s.w((c, -70), (c, -50), (c, -30))
    s.wlab('pc%d' % i, c, -50)
    s.dev('MCP%d' % i, x, 0, cx=x + 100, cy=-10)
    s.w((c, 0), (x + 40, 0), (x + 40, -50), (c, -50))
    s.w((x - 20, 0), (x - 60, 0)); s.lab('SOURCE_CASCODE', x - 60, 0, 0)
    s.w((c, 30), (c, 80))

# switch columns, one output each
s.bus([x + 20 for x in cols] + [1600] + [x + 20 for x in sw], 80)
s.wlab('SP', 1600, 80)
s.bus([x + 20 for x in cols] + [1600] + [x + 20 for x in sw], 480)
s.wlab('SN', 1600, 480)
for x, up, down, out, gup, gdown in zip(sw, ['MSP1', 'MSP2', 'MSP3'], ['MSN2', 'MSN1', 'MSN3'],
                                       ['VGN', 'VGP', 'VDUMP1'], ['P_ONE', 'P_ZERO', 'P_DUMP'], ['P_ZERO', 'P_ONE', 'P_DUMP']):
    c = x + 20
    s.w((c, 80), (c, 120), (c, 150))
    s.dev(up, x, 180, cx=x + 60, cy=195)
    s.w((c, 180), (x + 40, 180), (x + 40, 120), (c, 120))
    s.w((x - 20, 180), (x - 60, 180)); s.lab(gup, x - 60, 180, 0)
    s.w((c, 210), (c, 280), (c, 350))
    s.w((c, 280), (x + 100, 280)); s.lab(out, x + 100, 280, 2)
    s.dev(down, x, 380, cx=x + 60, cy=395)
    s.w((x - 20, 380), (x - 60, 380)); s.lab(gdown, x - 60, 380, 0)
    s.w((c, 410), (c, 440), (c, 480))
    s.w((c, 380), (x + 40, 380), (x + 40, 440), (c, 440))

# sink columns
for i, x in enumerate(cols, 1):
    c = x + 20
    s.w((c, 480), (c, 530))
    s.dev('MCN%d' % i, x, 560, cx=x + 100, cy=550)
    s.w((c, 560), (x + 40, 560)); s.lab('VSS', x + 40, 560, 2)
    s.w((x - 20, 560), (x - 60, 560)); s.lab('SINK_CASCODE', x - 60, 560, 0)
    s.w((c, 590), (c, 610), (c, 630))
    s.wlab('nc%d' % i, c, 610)
    s.dev('MN%d' % i, x, 660, cx=x + 100, cy=650)
    s.w((c, 660), (x + 40, 660)); s.lab('VSS', x + 40, 660, 2)
    s.w((x - 20, 660), (x - 60, 660)); s.lab('SINK_GATE', x - 60, 660, 0)
    s.w((c, 690), (c, 710), (c, 730))
    s.wlab('ns%d' % i, c, 710)
    s.dev('RN%d' % i, c, 760, cx=c + 40, cy=750)
    s.w((c, 790), (c, 840))
s.bus([120] + [x + 20 for x in cols], 840)
s.lab('VSS', 120, 840, 0)
s.save(sys.argv[2])
