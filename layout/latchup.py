# Latch-up rule LU.b of the kit, judged on each part of a diffusion:
#     klayout -b -rd gds=GDS -r layout/latchup.py
# LU.b: no part of an N+Activ outside NWell may lie more than 20 um from a substrate tie
# (P+Activ outside NWell). The kit's deck flags an N+Activ shape only when the whole shape is
# out of reach, so a long turned device that starts beside its tie rail passes there. This
# script marks every part beyond reach. Layers and derivations follow the kit's deck: Activ
# 1/0, pSD 14/0, nSD:block 7/21 and NWell 31/0; N+Activ is Activ without pSD or nSD:block.
# Reach is the straight-line distance, grown from each tie by a 256-sided polygon inscribed in
# the 20 um circle, so the check errs strict by at most 2 nm. PWell:block and the DigiSub ring
# are not in any cell here; a layout that holds either stops the check.
# Prints one line a part out of reach and a last line 'LU.b: N parts out of reach'. Exit 1
# when N > 0, exit 2 when the layout can't be judged (no file, no single top cell, no N+Activ).
import math
import sys

import pya

REACH_UM = 20.0
SIDES = 256


def fail(message):
    print(f"LU.b: cannot judge: {message}")
    sys.exit(2)


def merged(layout, cell, layer, datatype=0):
    index = layout.find_layer(layer, datatype)
    if index is None:
        return pya.Region()
    region = pya.Region(cell.begin_shapes_rec(index))
    region.merge()
    return region


try:
    path = gds
except NameError:
    fail("no layout given (-rd gds=GDS)")
layout = pya.Layout()
try:
    layout.read(path)
except RuntimeError as error:
    fail(f"{path}: {error}")
tops = list(layout.top_cells())
if len(tops) != 1:
    fail(f"{path} has {len(tops)} top cells, not one")
top = tops[0]
for layer, datatype, name in ((46, 21, "PWell:block"), (60, 0, "DigiSub")):
    if not merged(layout, top, layer, datatype).is_empty():
        fail(f"{path} holds {name}, which this check does not derive")

activ = merged(layout, top, 1)
psd = merged(layout, top, 14)
nsd_block = merged(layout, top, 7, 21)
nwell = merged(layout, top, 31)
n_activ = activ - psd - nsd_block - nwell
ties = (activ & psd) - nwell
if n_activ.is_empty():
    fail(f"{path}: cell {top.name} has no N+Activ outside NWell")

radius = REACH_UM / layout.dbu
circle = pya.Polygon([
    pya.Point(round(radius * math.cos(2 * math.pi * k / SIDES)), round(radius * math.sin(2 * math.pi * k / SIDES)))
    for k in range(SIDES)])
out = n_activ - ties.minkowski_sum(circle)

print(f"{top.name}: {n_activ.count()} N+Activ shapes outside NWell, {ties.count()} substrate ties")
for part in out.each():
    box = part.bbox()
    centre = box.center()
    print(f"  out of reach: {box.width() * layout.dbu:.2f} by {box.height() * layout.dbu:.2f} um "
          f"at ({centre.x * layout.dbu:.2f}, {centre.y * layout.dbu:.2f})")
print(f"LU.b: {out.count()} parts out of reach")
sys.exit(1 if out.count() else 0)
