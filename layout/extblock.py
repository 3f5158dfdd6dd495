# EXTBlock over rppd bodies
#
# Magic writes rppd without EXTBlock (111/0), which the KLayout deck needs
# over every PolyRes. Cover the whole pSD of each rppd cell, because a
# cover over the heads alone is refused.
#
# klayout -b -r layout/extblock.py -rd gds=build/layout/CELL/CELL.gds

import klayout.db as db

PSD = (14, 0)
EXTBLOCK = (111, 0)

layout = db.Layout()
layout.read(gds)
psd = layout.find_layer(*PSD)
extblock = layout.layer(*EXTBLOCK)

covered = 0
for cell in layout.each_cell():
    if not cell.name.startswith("rppd"):
        continue
    if psd is None or cell.bbox_per_layer(psd).empty():
        raise SystemExit(f"extblock: rppd cell {cell.name} has no pSD")
    cell.shapes(extblock).insert(cell.bbox_per_layer(psd))
    covered += 1

layout.write(gds)
print(f"extblock: covered {covered} rppd cell(s) in {gds}")
