# EXTBlock (111/0) over every rppd that Magic wrote: klayout -zz -rd gds=GDS -r layout/extblock.py
import pya

layout = pya.Layout()
layout.read(gds)
psd = layout.find_layer(14, 0)
extblock = layout.layer(111, 0)
for cell in layout.each_cell():
    if cell.name.startswith("rppd") and psd is not None:
        for shape in cell.shapes(psd).each():
            cell.shapes(extblock).insert(shape.box)
layout.write(gds)
