# plot.py -- a small PNG line plot (KLayout renders it: Tcl has no image
# writer without a display).
# usage: klayout -b -r verify/plot.py -rd out=X.png -rd title="..." \
#          -rd xlabel="V" -rd ylabel="uA" -rd yscale=1e6 \
#          -rd curves="tt=path1.txt ss=path2.txt" [-rd px=600]
# Each curve file: whitespace columns x y (ngspice wrdata; more columns are
# ignored). The curves share the axes; each gets its own colour and a legend.
import klayout.db as db
import klayout.lay as lay

S = 1000.0                     # plot units per axis span (um in the layout)
W, H = 1.6 * S, S
colours = [0x1f4fd0, 0xd03020, 0x20a040, 0x9030c0]

def nice(v):
    # a round step giving some 5 ticks over v
    import math
    e = 10 ** math.floor(math.log10(v / 5.0))
    for m in (1, 2, 5, 10):
        if v / (m * e) <= 6:
            return m * e
    return 10 * e

# (-rd curves=... is a global of this script: the parsed list has its own name)
spec = globals().get("curves", "")
series = []
for item in spec.replace(",", " ").split():
    label, path = item.split("=", 1)
    pts = []
    for line in open(path):
        f = line.split()
        if len(f) >= 2:
            pts.append((float(f[0]), float(f[1]) * float(globals().get("yscale", "1"))))
    series.append((label, pts))
if not series:
    raise SystemExit("plot.py: no curves")
curves = series

xs = [p[0] for _, c in curves for p in c]
ys = [p[1] for _, c in curves for p in c]
x0, x1 = min(xs), max(xs)
y0, y1 = min(0.0, min(ys)), max(ys) * 1.05
sx = W / (x1 - x0)
sy = H / (y1 - y0)

ly = db.Layout()
ly.dbu = 0.001
top = ly.create_cell("plot")
axis = ly.layer(1, 0)
grid = ly.layer(2, 0)
text = ly.layer(3, 0)
clayers = [ly.layer(10 + k, 0) for k in range(len(curves))]

def P(x, y):
    return db.DPoint((x - x0) * sx, (y - y0) * sy)

top.shapes(axis).insert(db.DPath([P(x0, y0), P(x1, y0)], 4))
top.shapes(axis).insert(db.DPath([P(x0, y0), P(x0, y1)], 4))
dx = nice(x1 - x0)
t = x0
while t <= x1 + 1e-9:
    top.shapes(grid).insert(db.DPath([P(t, y0), P(t, y1)], 1))
    top.shapes(text).insert(db.DText("%g" % round(t, 6), db.DTrans(P(t, y0) + db.DVector(-20, -70))))
    t += dx
dy = nice(y1 - y0)
t = 0.0
while t <= y1 + 1e-9:
    top.shapes(grid).insert(db.DPath([P(x0, t), P(x1, t)], 1))
    top.shapes(text).insert(db.DText("%g" % round(t, 6), db.DTrans(P(x0, t) + db.DVector(-150, -15))))
    t += dy
top.shapes(text).insert(db.DText(globals().get("xlabel", "x"), db.DTrans(P(x1, y0) + db.DVector(-80, -140))))
top.shapes(text).insert(db.DText(globals().get("ylabel", "y"), db.DTrans(P(x0, y1) + db.DVector(-150, 40))))
top.shapes(text).insert(db.DText(globals().get("title", ""), db.DTrans(db.DPoint(W * 0.25, H + 90))))
for k, (label, pts) in enumerate(curves):
    top.shapes(clayers[k]).insert(db.DPath([P(x, y) for x, y in pts], 6))
    top.shapes(clayers[k]).insert(db.DText(label, db.DTrans(db.DPoint(W * 0.8, H * (0.92 - 0.07 * k)))))

lv = lay.LayoutView()
lv.set_config("background-color", "#ffffff")
lv.set_config("grid-visible", "false")
lv.set_config("text-visible", "true")
lv.set_config("default-text-size", "0.06")
lv.show_layout(ly, False)
lv.max_hier()
for li, c, width in [(axis, 0x000000, 2), (grid, 0xd0d0d0, 1), (text, 0x000000, 1)] + \
        [(clayers[k], colours[k % len(colours)], 2) for k in range(len(curves))]:
    p = lay.LayerPropertiesNode()
    p.source = "%d/0@1" % ly.get_info(li).layer
    p.fill_color = c
    p.frame_color = c
    p.dither_pattern = 0
    p.width = width
    lv.insert_layer(lv.end_layers(), p)
lv.zoom_box(db.DBox(-260, -220, W + 60, H + 160))
w = int(globals().get("px", "600"))
lv.save_image(out, w, int(w * (H + 380) / (W + 320)))
