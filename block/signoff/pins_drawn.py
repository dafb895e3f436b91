# pins_drawn.py -- the sign-off GDS of a routed block: the flow's GDS with the
# top cell's pin shapes (met1-met5, datatype 16) also drawn (datatype 20).
#   klayout -b -r block/signoff/pins_drawn.py -rd input=6_final.gds -rd top=TOP -rd output=OUT.gds
# Why: the flow writes the block's I/O pins on the pin purpose only, so the
# part of a pin the router's wire does not cover is on no mask (the kit's
# KLayout deck reads drawing only; Magic reads both). A user of the block
# connects to the whole pin, so it is drawn here and both DRC decks and LVS
# see the metal that will be made. Prints "PINS <top> <n shapes drawn>".
import sys
import klayout.db as db

def fail(msg):
    print("PINS-ERROR " + msg)
    sys.exit(2)

for v in ("input", "top", "output"):
    if v not in globals():
        fail("-rd %s=... is missing" % v)
ly = db.Layout()
try:
    ly.read(input)
except Exception as e:
    fail("cannot read '%s': %s" % (input, e))
top_cell = ly.cell(top)
if top_cell is None:
    fail("no cell '%s' in '%s'" % (top, input))
n = 0
for m in (68, 69, 70, 71, 72):          # met1 .. met5
    pin = ly.find_layer(m, 16)
    if pin is None:
        continue
    drw = ly.layer(m, 20)
    for s in top_cell.shapes(pin).each():
        top_cell.shapes(drw).insert(s)
        n += 1
tmp = output + ".tmp.gds"
ly.write(tmp)
import os
os.replace(tmp, output)
print("PINS %s %d" % (top, n))
