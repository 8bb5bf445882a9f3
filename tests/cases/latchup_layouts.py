# Small layouts for the latch-up check's tests: klayout -b -rd out=DIR -r tests/cases/latchup_layouts.py
# Each case is one GDS in DIR named after the case. Units are um; a tie is P+Activ (Activ under
# pSD) and an N+ diffusion is Activ alone, as in the kit's layers.
import pya

ACTIV, PSD, NWELL = (1, 0), (14, 0), (31, 0)


def write(name, shapes, tops=1):
    layout = pya.Layout()
    layout.dbu = 0.001
    cells = [layout.create_cell(f"{name}{index}" if index else name) for index in range(tops)]
    for layer, x1, y1, x2, y2 in shapes:
        index = layout.layer(*layer)
        for cell in cells:
            cell.shapes(index).insert(pya.DBox(x1, y1, x2, y2))
    layout.write(f"{out}/{name}.gds")


def tie(x1, y1, x2, y2):
    return [(ACTIV, x1, y1, x2, y2), (PSD, x1 - 0.03, y1 - 0.03, x2 + 0.03, y2 + 0.03)]


rail = tie(0, -1.3, 8, -0.8)
# a 25 um diffusion that starts 0.8 um above its rail: its top 5.8 um is out of reach
write("long", rail + [(ACTIV, 0.2, 0, 0.8, 25)])
# the same with a tie column beside it, joined to the rail
write("column", rail + tie(-1.5, -1.3, -1.0, 25) + [(ACTIV, 0.2, 0, 0.8, 25)])
# a tie inside an n-well is no substrate tie, so the whole diffusion is out of reach
write("tie_in_well", rail + [(NWELL, -1, -2, 9, 0), (ACTIV, 0.2, 1, 0.8, 3)])
# an N+ diffusion inside an n-well is a well tap, not judged; the short one by the rail is met
write("well_tap", rail + [(ACTIV, 0.2, 0, 0.8, 3), (NWELL, 30, 0, 40, 10), (ACTIV, 34, 4, 36, 6)])
# the reach edge: top 19.99 um and 20.01 um straight above the rail's top edge
write("edge_in", rail + [(ACTIV, 0.2, 0, 0.8, 19.19)])
write("edge_out", rail + [(ACTIV, 0.2, 0, 0.8, 19.21)])
# the reach is round: the top-left corner of this diffusion, 14.2 um across and 14.2 um up from
# the tie's corner (20.08 um away), is out, though a square reach would hold it
write("corner", tie(0, -0.5, 0.5, 0) + [(ACTIV, 14.7, 10, 16, 14.2)])
# nothing to judge, and a file with two top cells
write("no_diffusion", rail)
write("two_tops", rail + [(ACTIV, 0.2, 0, 0.8, 3)], tops=2)
