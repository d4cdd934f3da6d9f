import sys

import klayout.db as db

source, target = sys.argv[1:3]
layout = db.Layout()
layout.read(source)
psd = layout.layer(14, 0)
polyres = layout.layer(128, 0)
nsd = layout.layer(7, 0)
extblock = layout.layer(111, 0)

# magic writes rhigh without nSD and EXTBlock. the kit's own rhigh draws both equal to its pSD,
# which rule Rhi.b checks, so they are copied from the pSD over each resistor body
for cell in layout.each_cell():
    body = db.Region(cell.shapes(polyres))
    if body.is_empty():
        continue
    implant = db.Region(cell.shapes(psd)).interacting(body)
    cell.shapes(nsd).insert(implant)
    cell.shapes(extblock).insert(implant)

layout.write(target)
