import sys
from route import build
place, groups = {}, {}
def gate(x, y, pmos, nmos, pseries=False, nseries=False, group=''):
    # pmos on top, nmos below; series devices stacked, parallel ones side by side
    for i, n in enumerate(pmos):
        place[n] = (x, y + 100 * i) if pseries else (x + 140 * i, y)
        groups[n] = group
    ptop = y + (100 * (len(pmos) - 1) if pseries else 0)
    ny = ptop + 160
    for i, n in enumerate(nmos):
        place[n] = (x, ny + 100 * i) if nseries else (x + 140 * i, ny)
        groups[n] = group
row1, row2, row3 = 0, 600, 1200
gate(0, row1, ['MP1'], ['MN1'], group='r1')
gate(200, row1, ['MP2'], ['MN2'], group='r1')
gate(400, row1, ['MP3'], ['MN3'], group='r1')
gate(600, row1, ['MPD1'], ['MND1'], group='r1')
gate(800, row1, ['MPD2'], ['MND2'], group='r1')
gate(1000, row1, ['MPD3'], ['MND3'], group='r1')
gate(1200, row1, ['MPD4'], ['MND4'], group='r1')
gate(0, row2, ['MP4a', 'MP4b'], ['MN4a', 'MN4b'], pseries=True, group='r2')
gate(400, row2, ['MP5'], ['MN5'], group='r2')
gate(600, row2, ['MP8a', 'MP8b', 'MP8c'], ['MN8a', 'MN8b', 'MN8c'], pseries=True, group='r2')
gate(1200, row2, ['MP6a', 'MP6b'], ['MN6a', 'MN6b'], nseries=True, group='r2')
gate(1600, row2, ['MP7'], ['MN7'], group='r2')
gate(0, row3, ['MP9a', 'MP9b'], ['MN9a', 'MN9b'], nseries=True, group='r3')
gate(0, row3 + 600, ['MP10a', 'MP10b'], ['MN10a', 'MN10b'], nseries=True, group='r3b')
gate(500, row3, ['MP11a', 'MP11b'], ['MN11a', 'MN11b'], nseries=True, group='r3')
gate(500, row3 + 600, ['MP12a', 'MP12b'], ['MN12a', 'MN12b'], nseries=True, group='r3b')
gate(1000, row3, ['MP13a', 'MP13b'], ['MN13a', 'MN13b'], nseries=True, group='r3')
gate(1000, row3 + 600, ['MP14a', 'MP14b'], ['MN14a', 'MN14b'], nseries=True, group='r3b')
gate(1400, row3, ['MP15'], ['MN15'], group='r3')
gate(1400, row3 + 600, ['MP16'], ['MN16'], group='r3b')
label_nets = {'VDD', 'VSS'}
headings = [('Clock buffers and delay line', -60, row1 - 120), ('Non-overlap and dump decode', -60, row2 - 120),
            ('Bit latch and switch drivers', -60, row3 - 120)]
build(sys.argv[1], sys.argv[2], place, groups, label_nets, headings)
