# EXTBlock over the rppd bodies
import sys
import klayout.db as db

path = sys.argv[1]
layout = db.Layout()
layout.read(path)
extblock = layout.layer(111, 0)
poly = layout.layer(5, 0)
count = 0
for cell in layout.each_cell():
    if not cell.name.startswith("rppd_"):
        continue
    # Magic leaves EXTBlock out of its GDS; cover the whole poly body
    box = db.Region(cell.begin_shapes_rec(poly)).bbox()
    cell.shapes(extblock).insert(box)
    count += 1
if count == 0:
    sys.exit(f"{path}: no rppd cell found")
layout.write(path)
print(f"{path}: EXTBlock added to {count} rppd cells")
