# gds_edit.py -- a damaged copy of a GDS for the block damage tests (KLayout;
# Tcl has no GDS writer).
#   klayout -b -r gds_edit.py -rd input=IN.gds -rd output=OUT.gds -rd cell=CELL -rd layer=L/D
#           -rd add="x0,y0,x1,y1;..."    boxes (um) drawn in CELL on L/D
#           -rd cut=largest              or: the largest shape of CELL on L/D removed
# prints what it did; exit 1 when there was nothing to do
import sys
import klayout.db as db
ly = db.Layout()
ly.read(input)
c = ly.cell(cell)
if c is None:
    print("gds_edit: no cell %s" % cell); sys.exit(1)
l, d = [int(v) for v in layer.split("/")]
li = ly.layer(l, d)
what = ""
if globals().get("add", ""):
    for b in add.split(";"):
        x0, y0, x1, y1 = [float(v) for v in b.split(",")]
        c.shapes(li).insert(db.DBox(x0, y0, x1, y1))
    what = "added %s on %d/%d in %s" % (add, l, d, cell)
elif globals().get("cut", "") == "largest":
    shapes = list(c.shapes(li).each())
    if not shapes:
        print("gds_edit: no shape on %d/%d in %s" % (l, d, cell)); sys.exit(1)
    s = max(shapes, key=lambda s: s.bbox().area())
    what = "removed %s on %d/%d in %s" % (s.dbbox(), l, d, cell)
    c.shapes(li).erase(s)
else:
    print("gds_edit: give add= or cut="); sys.exit(1)
ly.write(output)
print("gds_edit: " + what)
