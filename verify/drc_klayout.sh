#!/bin/sh
# drc_klayout.sh <gds> <top> <outdir> -- the kit's KLayout DRC deck, the one
# way this project runs it: on a cell's benches (verify/check.tcl drc-klayout)
# and on a routed block (block-drc-klayout). FEOL, BEOL and off-grid checks
# on (they default to off, and without them almost nothing is checked).
# DRC_THREADS sets the deck's threads (default: every core). Prints the violated rules and
#   DRC-KLAYOUT <top> <n>       n = all items of the report
#   PINONLY <top> <n>           pin-purpose (xx/16) shapes not backed by drawing
# Exit 0 only when n = 0; 1 on violations, 2 on a usage/input/tool error.
#
# Why PINONLY: the deck reads metal from datatype 20 only. The flow writes the
# block's top-level I/O pins on datatype 16 only, so a pin stub that is not
# covered by a routed wire is neither checked by this deck nor drawn on a mask
# (Magic reads 16 as metal, this deck does not). It is reported, not counted.
set -u
if [ $# -ne 3 ]; then
    echo "usage: $0 <gds> <top> <outdir>" >&2; exit 2
fi
here=$(cd "$(dirname "$0")" && pwd)
root=$(cd "$here/.." && pwd)
gds=$1; top=$2; out=$3
: "${PDK_ROOT:?PDK_ROOT is not set}"
deck=$PDK_ROOT/sky130A/libs.tech/klayout/drc/sky130A_mr.drc
[ -f "$gds" ] || { echo "drc_klayout: GDS '$gds' not found" >&2; exit 2; }
[ -f "$deck" ] || { echo "drc_klayout: deck '$deck' not found" >&2; exit 2; }
mkdir -p "$out" || exit 2
gds=$(cd "$(dirname "$gds")" && pwd)/$(basename "$gds")
out=$(cd "$out" && pwd)
rpt=$out/$top.klayout.lyrdb
rm -f "$rpt"
thr=${DRC_THREADS:-$(nproc)}
# The deck is given an absolute report path: a relative one lands next to the
# deck or the layout, not in outdir.
if ! klayout -b -r "$deck" -rd input="$gds" -rd top_cell="$top" -rd report="$rpt" \
        -rd feol=1 -rd beol=1 -rd offgrid=1 -rd thr="$thr" > "$out/$top.klayout.log" 2>&1; then
    echo "drc_klayout: klayout failed on '$gds' (log $out/$top.klayout.log)" >&2
    tail -5 "$out/$top.klayout.log" >&2; exit 2
fi
# A missing report or an unknown top cell must not read as zero violations.
[ -s "$rpt" ] || { echo "drc_klayout: no report '$rpt' (log $out/$top.klayout.log)" >&2; exit 2; }
if grep -q "^ERROR" "$out/$top.klayout.log"; then
    echo "drc_klayout: klayout reported an error (log $out/$top.klayout.log)" >&2
    grep "^ERROR" "$out/$top.klayout.log" | head -5 >&2; exit 2
fi
res=$(python3 "$root/verify/lyrdb_count.py" "$rpt") || { echo "drc_klayout: cannot read '$rpt'" >&2; exit 2; }
echo "$res" | grep -v '^KLDRC '
n=$(echo "$res" | sed -n 's/^KLDRC //p')
[ -n "$n" ] || { echo "drc_klayout: no count from '$rpt'" >&2; exit 2; }
# pin-only area per metal (flat): xx/16 NOT xx/20
pin=$(python3 - "$gds" "$top" <<'PY'
import sys, klayout.db as db
ly = db.Layout(); ly.read(sys.argv[1])
c = ly.cell(sys.argv[2])
n = 0
for m, name in [(67,"li1"),(68,"met1"),(69,"met2"),(70,"met3"),(71,"met4"),(72,"met5")]:
    p = ly.find_layer(m, 16)
    if p is None: continue
    d = ly.find_layer(m, 20)
    r = db.Region(c.begin_shapes_rec(p))
    if d is not None: r -= db.Region(c.begin_shapes_rec(d))
    for b in r.each():
        n += 1
        bb = b.bbox()
        print("  pin-only %s (%.3f,%.3f)-(%.3f,%.3f)" % (name, bb.left*ly.dbu, bb.bottom*ly.dbu, bb.right*ly.dbu, bb.top*ly.dbu))
print("N %d" % n)
PY
) || { echo "drc_klayout: pin check failed on '$gds'" >&2; exit 2; }
echo "$pin" | grep -v '^N '
echo "DRC-KLAYOUT $top $n"
echo "PINONLY $top $(echo "$pin" | sed -n 's/^N //p')"
[ "$n" -eq 0 ]
