# render.py -- small PNG of a cell's GDS (KLayout; Tcl has no layout renderer).
# usage: klayout -b -r verify/render.py -rd gds=X.gds -rd cell=NAME -rd out=X.png [-rd px=600] [-rd metals=all]
# metals=all adds met2-met5 (a routed block); a cell shows li1 and met1 only
import klayout.db as db
import klayout.lay as lay
lv = lay.LayoutView()
lv.set_config("background-color", "#ffffff")
lv.set_config("grid-visible", "false")
lv.set_config("text-visible", "true")
lv.load_layout(gds, False)
lv.max_hier()
cv = lv.cellview(0)
cv.cell = cv.layout().cell(cell)
colors = {(64,20):0xa0a0ff, (65,20):0x40c040, (66,20):0xff4040, (66,44):0x000000,
          (67,20):0x8040ff, (67,44):0x404040, (68,20):0x4080ff, (95,20):0xffc0c0,
          (68,16):0x0000ff, (67,16):0x800080}
if globals().get("metals", "") == "all":
    colors.update({(68,44):0x202060, (69,20):0xff8000, (70,20):0x00a0a0, (71,20):0x808000, (72,20):0x804040})
lv.clear_layers()
for (l, d), c in colors.items():
    li = cv.layout().find_layer(l, d)
    if li is None:
        continue
    p = lay.LayerPropertiesNode()
    p.source = "%d/%d@1" % (l, d)
    p.fill_color = c; p.frame_color = c
    p.dither_pattern = 1 if (l, d) in [(64,20),(95,20)] else (0 if (l,d)[1]==44 else 5)
    p.transparent = True
    lv.insert_layer(lv.end_layers(), p)
lv.zoom_fit()
w = int(globals().get("px", "700"))
# the image's aspect follows the cell's (a margin of a tenth)
bb = cv.cell.dbbox()
lv.save_image(out, w, int(w * 1.1 * bb.height() / bb.width()))
