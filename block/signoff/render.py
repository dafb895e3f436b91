# render.py -- small PNG of a routed block's GDS (KLayout batch; Tcl has no
# layout renderer). Same approach as verify/render.py, with the routing layers.
# usage: klayout -b -r block/signoff/render.py -rd gds=6_final.gds -rd out=X.png
#            [-rd cell=TOP] [-rd px=800]
# prints "RENDER <cell> <out> <w>x<h> <bytes>"; exits 1 when the PNG is over 150 KB.
import os, sys
import klayout.db as db
import klayout.lay as lay
g = globals()
for k in ("gds", "out"):
    if k not in g:
        sys.stderr.write("render.py: -rd %s=... is required\n" % k); sys.exit(2)
if not os.path.isfile(gds):
    sys.stderr.write("render.py: GDS '%s' not found\n" % gds); sys.exit(2)
lv = lay.LayoutView()
lv.set_config("background-color", "#ffffff")
lv.set_config("grid-visible", "false")
lv.set_config("text-visible", "false")      # thousands of pin labels are noise here
lv.load_layout(gds, False)
lv.max_hier()
cv = lv.cellview(0)
ly = cv.layout()
name = g.get("cell") or ly.top_cell().name
if not ly.has_cell(name):
    sys.stderr.write("render.py: no cell '%s' in '%s'\n" % (name, gds)); sys.exit(2)
cv.cell = ly.cell(name)
# lower layers faint (the cells), routing layers stronger, top metals as frames
# so the rows stay visible under the power straps
# solid fills: stipples make the PNG several times larger
colors = [((64,20),0xeeeeff,0), ((65,20),0xb0e0b0,0), ((66,20),0xffa0a0,0),
          ((67,20),0xc8b0ff,0), ((68,20),0x6090ff,0), ((69,20),0xff40c0,0),
          ((70,20),0x00b0b0,0), ((71,20),0xc08000,-1), ((72,20),0x808080,-1),
          ((68,44),0x000080,0), ((69,44),0x800040,0), ((70,44),0x004040,0)]
lv.clear_layers()
for (l, d), c, dither in colors:
    if ly.find_layer(l, d) is None:
        continue
    p = lay.LayerPropertiesNode()
    p.source = "%d/%d@1" % (l, d)
    p.fill_color = c
    p.frame_color = c
    if dither < 0:
        p.dither_pattern = 1          # hollow: outline only
    else:
        p.dither_pattern = dither
    p.transparent = False
    lv.insert_layer(lv.end_layers(), p)
lv.zoom_fit()
w = int(g.get("px", "800"))
bb = cv.cell.dbbox()
h = int(w * 1.05 * bb.height() / bb.width())
lv.save_image(out, w, h)
size = os.path.getsize(out)
print("RENDER %s %s %dx%d %d" % (name, out, w, h, size))
if size > 150000:
    sys.stderr.write("render.py: '%s' is %d bytes (> 150 KB): lower px\n" % (out, size)); sys.exit(1)
