import sys

import klayout.db as db

# Magic writes rppd without EXTBlock, which the kit's decks need to see the resistor
path = sys.argv[1] if len(sys.argv) > 1 else "build/layout/navbuf.gds"
layout = db.Layout()
layout.read(path)
psd = layout.layer(14, 0)
extblock = layout.layer(111, 0)
grow = int(round(0.4 / layout.dbu))

polyres = layout.find_layer(128, 0)

marked = 0
for cell in layout.each_cell():
    if cell.name.startswith("rppd"):
        body = cell.bbox_per_layer(psd)
        if body.empty():
            continue
        cell.shapes(extblock).insert(body.enlarged(grow, grow))
        marked += 1
    elif polyres is not None:
        # resistors painted in place, such as navbuf_lvl's cut segments: each pSD body over PolyRes
        bodies = db.Region(cell.shapes(psd))
        bodies.merge()
        for body in bodies.interacting(db.Region(cell.shapes(polyres))).each():
            cell.shapes(extblock).insert(body.bbox().enlarged(grow, grow))
            marked += 1

if marked == 0:
    sys.exit(f"extblock.py: no rppd cell with a pSD body in {path}, so no EXTBlock was added")

layout.write(path)
