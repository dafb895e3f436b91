# kitxor.py -- is this cell a copy of a kit cell? XOR of diff, poly, licon, li1
# and met1 (rails excluded) against every top cell of the kit GDS, in four
# orientations. Exits 1 if any kit cell is equal on all five layers.
# usage: python3 verify/kitxor.py CELL.gds CELL
# (Python/KLayout: boolean XOR of two GDS files has no Tcl tool.)
import os
import sys
import klayout.db as db

gds, cell = sys.argv[1:3]
KIT = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds")
LAYERS = [(65, 20), (66, 20), (66, 44), (67, 20), (68, 20)]


def shapes(ly, c):
    """layers of a cell, normalised to its lower-left, rails cut away"""
    out = []
    for l, d in LAYERS:
        li = ly.find_layer(l, d)
        r = db.Region() if li is None else db.Region(c.begin_shapes_rec(li)).merged()
        out.append(r)
    return out


def frame(ly, c):
    # the placement box: areaid.sc if present, else the bbox of diff/poly/li
    li = ly.find_layer(81, 4)
    if li is not None:
        r = db.Region(c.begin_shapes_rec(li))
        if not r.is_empty():
            return r.bbox()
    return c.bbox()


def norm(ly, c, t):
    f = frame(ly, c)
    rails = db.Region(db.Box(f.left, f.bottom - 1000, f.right, f.bottom + int(0.24 / ly.dbu))) + \
        db.Region(db.Box(f.left, f.top - int(0.24 / ly.dbu), f.right, f.top + 1000))
    rs = []
    for r in shapes(ly, c):
        r = r - rails
        r = r.transformed(db.Trans(-f.left, -f.bottom))
        # orientation within the frame
        w, h = f.width(), f.height()
        if t == "r0":
            pass
        elif t == "mx":
            r = r.transformed(db.Trans(db.Trans.M0, 0, h))
        elif t == "my":
            r = r.transformed(db.Trans(db.Trans.M90, w, 0))
        elif t == "r180":
            r = r.transformed(db.Trans(db.Trans.R180, w, h))
        rs.append(r)
    return (f.width(), f.height()), rs


mine = db.Layout()
mine.read(gds)
mc = mine.cell(cell)
if mc is None:
    print("no cell %s" % cell)
    sys.exit(2)
kit = db.Layout()
kit.read(KIT)
if abs(kit.dbu - mine.dbu) > 1e-12:
    print("dbu differs")
    sys.exit(2)
(msize, mrs) = norm(mine, mc, "r0")
equal = []
n = 0
for kc in kit.top_cells():
    for t in ("r0", "mx", "my", "r180"):
        ksize, krs = norm(kit, kc, t)
        n += 1
        if all((a ^ b).is_empty() for a, b in zip(mrs, krs)):
            equal.append("%s (%s)" % (kc.name, t))
for e in equal:
    print("  EQUAL to kit cell " + e)
print("%s: %d kit cell orientations compared, %d equal" % (cell, n, len(equal)))
sys.exit(1 if equal else 0)
