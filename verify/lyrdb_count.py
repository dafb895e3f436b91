# lyrdb_count.py -- count the items of a KLayout DRC report; prints one line
# per violated rule and "KLDRC <total>". (Python: reading .lyrdb needs klayout.rdb.)
import sys
import klayout.rdb as rdb
r = rdb.ReportDatabase()
r.load(sys.argv[1])
total = 0
for cat in r.each_category():
    n = cat.num_items()
    if n:
        print("  %s: %d  %s" % (cat.name(), n, cat.description))
        total += n
print("KLDRC %d" % total)
