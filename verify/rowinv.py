# rowinv.py -- row invariants of one cell, from its GDS and its LEF.
# usage: python3 verify/rowinv.py CELL.gds CELL.lef CELL
# (Python/KLayout: Tcl has no GDS reader outside Magic, and the check must read
# the GDS that leaves the project, not Magic's database.)
# Exits 1 and names every broken invariant; the last line is a summary.
import re
import sys
import klayout.db as db

gds, lef, cell = sys.argv[1:4]
H, SITE = 2.72, 0.46
errs = []


def err(msg):
    errs.append(msg)
    print("  FAIL " + msg)


ly = db.Layout()
ly.read(gds)
c = ly.cell(cell)
if c is None:
    print("no cell %s in %s" % (cell, gds))
    sys.exit(1)
dbu = ly.dbu


def region(l, d):
    li = ly.find_layer(l, d)
    if li is None:
        return db.Region()
    return db.Region(c.begin_shapes_rec(li)).merged()


def um(v):
    return int(round(v / dbu))


def box(x1, y1, x2, y2):
    return db.Region(db.Box(um(x1), um(y1), um(x2), um(y2)))


# ---- LEF -------------------------------------------------------------------
text = open(lef).read()
m = re.search(r"MACRO\s+(\S+)(.*?)END\s+%s" % re.escape(cell), text, re.S)
if not m or m.group(1) != cell:
    print("LEF has no MACRO %s" % cell)
    sys.exit(1)
mac = m.group(2)
size = re.search(r"SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", mac)
W = float(size.group(1))
if abs(float(size.group(2)) - H) > 1e-6:
    err("LEF height %s is not 2.72" % size.group(2))
if abs(W / SITE - round(W / SITE)) > 1e-6:
    err("LEF width %.3f is not a whole number of 0.46 um sites" % W)
for kw, want in (("CLASS", "CORE"), ("SITE", "unithd")):
    mm = re.search(r"\b%s\s+(\S+)\s*;" % kw, mac)
    if not mm or mm.group(1) != want:
        err("LEF %s is not %s" % (kw, want))
if not re.search(r"SYMMETRY\s+X\s+Y", mac):
    err("LEF SYMMETRY is not X Y")
if not re.search(r"ORIGIN\s+0(\.0+)?\s+0(\.0+)?\s*;", mac):
    err("LEF ORIGIN is not 0 0")

pins = {}
for pm in re.finditer(r"PIN\s+(\S+)(.*?)END\s+\1", mac, re.S):
    name, body = pm.group(1), pm.group(2)
    rects = []
    layer = None
    for line in body.splitlines():
        lm = re.search(r"LAYER\s+(\S+)\s*;", line)
        if lm:
            layer = lm.group(1)
        rm = re.search(r"RECT\s+([-\d.]+)\s+([-\d.]+)\s+([-\d.]+)\s+([-\d.]+)", line)
        if rm:
            rects.append((layer, [float(v) for v in rm.groups()]))
    pins[name] = (body, rects)

for rail, y1, y2 in (("VGND", -0.24, 0.24), ("VPWR", 2.48, 2.96)):
    if rail not in pins:
        err("LEF has no %s pin" % rail)
        continue
    body, rects = pins[rail]
    want = [0.0, y1, W, y2]
    if not any(l == "met1" and all(abs(a - b) < 1e-6 for a, b in zip(r, want)) for l, r in rects):
        err("%s is not a met1 rail 0..%.3f x %.2f..%.2f" % (rail, W, y1, y2))
    if "SHAPE ABUTMENT" not in body:
        err("%s lacks SHAPE ABUTMENT" % rail)
for p, lay in (("VPB", "nwell"), ("VNB", "pwell")):
    if p not in pins or not any(l == lay for l, _ in pins[p][1]):
        err("%s is not on %s" % (p, lay))

li1 = region(67, 20)
sig = [p for p in pins if p not in ("VGND", "VPWR", "VPB", "VNB")]
if not sig:
    err("no signal pins in the LEF")
for p in sig:
    body, rects = pins[p]
    if not rects:
        err("pin %s has no shape" % p)
    hit = False
    for lay, r in rects:
        if lay != "li1":
            err("pin %s has a shape on %s, not li1" % (p, lay))
            continue
        # every pin shape lies on li1 drawn in the GDS
        if not (box(*r) - li1).is_empty():
            err("pin %s shape %s is not covered by li1 in the GDS" % (p, r))
        # a via lands at a track crossing: the 0.17 square around it inside
        for i in range(0, int(W / SITE) + 1):
            x = 0.23 + SITE * i
            for j in range(0, 8):
                y = 0.17 + 0.34 * j
                if r[0] <= x - 0.085 + 1e-6 and x + 0.085 <= r[2] + 1e-6 and \
                   r[1] <= y - 0.085 + 1e-6 and y + 0.085 <= r[3] + 1e-6:
                    hit = True
    if not hit:
        err("pin %s covers no li1 track crossing where a via can land" % p)

# ---- GDS -------------------------------------------------------------------
cellr = box(0, 0, W, H)


def same(name, reg, want):
    if not (reg ^ want).is_empty():
        got = [str(p.bbox().to_dtype(dbu)) for p in reg.each()][:4]
        err("%s is %s, the kit's is %s" % (name, got, str(want.bbox().to_dtype(dbu))))


same("nwell", region(64, 20), box(-0.19, 1.305, W + 0.19, 2.91))
same("nsdm", region(93, 44), box(0, -0.19, W, 1.015))
same("psdm", region(94, 20), box(0, 1.355, W, 2.91))
same("hvtp", region(78, 44), box(0, 1.25, W, 2.72))
same("npc", region(95, 20), box(0, 0.975, W, 1.345))
same("areaid.standardc", region(81, 4), cellr)
m1 = region(68, 20)
for name, r in (("VGND met1 rail", box(0, -0.24, W, 0.24)), ("VPWR met1 rail", box(0, 2.48, W, 2.96))):
    if not (r - m1).is_empty():
        err("%s is not covered by met1" % name)
# rails exactly 0.48: no met1 touching them from inside the cell
rails = box(0, -0.24, W, 0.24) + box(0, 2.48, W, 2.96)
for p in m1.each():
    pr = db.Region(p)
    if not (pr & rails).is_empty() and not (pr - rails).is_empty():
        err("met1 rail is not 0.48 um: shape %s joins it" % p.bbox().to_dtype(dbu))
if not region(65, 44).is_empty():
    err("tap diffusion inside the cell")
# no substrate contacts: diffusion of the implant type of its well
diff = region(65, 20)
nw = region(64, 20)
if not ((diff & nw) & region(93, 44)).is_empty() or not ((diff - nw) & region(94, 20)).is_empty():
    err("substrate-contact diffusion inside the cell")
# nothing outside the cell's box but the wells and implants that overhang as the kit's do
for (l, d), name in (((65, 20), "diff"), ((66, 20), "poly"), ((67, 20), "li1"), ((66, 44), "licon")):
    out = region(l, d) - box(0, -0.085, W, H + 0.085)
    if not out.is_empty():
        err("%s outside the cell box" % name)

print("%s: %d sites, %s" % (cell, round(W / SITE), "row invariants hold" if not errs else "%d broken" % len(errs)))
sys.exit(1 if errs else 0)
