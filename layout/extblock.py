import sys

import klayout.db as db

GATPOLY = (5, 0)
SALBLOCK = (28, 0)
EXTBLOCK = (111, 0)

# magic writes its rppd cells without EXTBlock, which the kit's own cell lays over the
# salicide block and the contact heads. Each rppd cell gets one box over its SalBlock and its
# poly grown by 0.18 um, which stays off the contacts of the guard ring.
gds = sys.argv[1]
layout = db.Layout()
layout.read(gds)
poly = layout.layer(*GATPOLY)
salblock = layout.layer(*SALBLOCK)
extblock = layout.layer(*EXTBLOCK)

cells = [cell for cell in layout.each_cell() if cell.name.startswith("rppd")]
if not cells:
    sys.exit(f"{gds}: no rppd cell")
for cell in cells:
    body = db.Region(cell.shapes(salblock))
    heads = db.Region(cell.shapes(poly))
    if body.is_empty() or heads.is_empty():
        sys.exit(f"{gds}: {cell.name} has no SalBlock or poly")
    region = body + heads.sized(int(round(0.18 / layout.dbu)))
    cell.shapes(extblock).insert(region.bbox())
layout.write(gds)
print(f"{gds}: EXTBlock on {len(cells)} rppd cell(s)")
