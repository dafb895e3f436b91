# merge_gds.py -- one GDS of the library's cells (KLayout: Magic writes only the
# hierarchy under one top cell). usage: python3 verify/merge_gds.py OUT.gds IN.gds ...
import sys
import klayout.db as db
out, ins = sys.argv[1], sorted(sys.argv[2:])
ly = db.Layout()
for f in ins:
    ly.read(f)
ly.write(out + ".tmp.gds")
import os
os.replace(out + ".tmp.gds", out)
print("merged %d cells into %s" % (len(ins), out))
