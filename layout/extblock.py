import sys
import klayout.db as db

# Magic leaves EXTBlock (111/0) out of its resistors and nSD (7/0) out of rhigh, so both are drawn
# here over each resistor cell's poly and body, grown by the EXTBlock enclosure of 0.18 um.
path = sys.argv[1]
layout = db.Layout()
layout.read(path)
poly = layout.layer(5, 0)
polyres = layout.layer(128, 0)
extblock = layout.layer(111, 0)
nsd = layout.layer(7, 0)
grow = int(round(0.18 / layout.dbu))

for cell in layout.each_cell():
    kind = cell.name.split("_")[0]
    if kind not in ("rppd", "rhigh"):
        continue
    body = (db.Region(cell.begin_shapes_rec(poly)) + db.Region(cell.begin_shapes_rec(polyres))).merged().sized(grow)
    cell.shapes(extblock).insert(body)
    if kind == "rhigh":
        cell.shapes(nsd).insert(body)

layout.write(path)
