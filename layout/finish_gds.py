import sys

import klayout.db as db

POLYRES = (128, 0)
PSD = (14, 0)
NSD = (7, 0)
EXTBLOCK = (111, 0)

source, target = sys.argv[1:3]
layout = db.Layout()
layout.read(source)

# Magic writes rhigh with pSD only: the kit wants nSD and EXTBlock on the same shape
for cell in layout.each_cell():
    body = db.Region(cell.shapes(layout.layer(*POLYRES)))
    if body.is_empty():
        continue
    implant = db.Region(cell.shapes(layout.layer(*PSD))).merged().interacting(body)
    cell.shapes(layout.layer(*NSD)).insert(implant)
    cell.shapes(layout.layer(*EXTBLOCK)).insert(implant)

layout.write(target)
