#!/bin/sh
# lvs.sh <gds> <top> <netlist> <outdir> -- LVS of a routed block.
#   <netlist>: the powered netlist (.v from OpenROAD write_verilog -include_pwr_gnd),
#              or the routed 6_final.odb, from which that netlist is written here.
# env (optional): EH_KIT_SPICE the kit cells' subckts (default: the kit's .spice)
#                 EH_CDLS  our cells' reference subckts (default: every
#                          cells/*/*.cdl of this repository)
#                 EH_FLAT  1 = extract the layout flat (default hierarchical)
# Prints "LVS <top> match" only when netgen says the top circuits match uniquely
# and no property errors were found; otherwise "LVS <top> mismatch" and the
# reason lines of the report. Exit 0 match, 1 mismatch, 2 usage/input/tool error.
set -u
if [ $# -ne 4 ]; then echo "usage: $0 <gds> <top> <netlist.v|6_final.odb> <outdir>" >&2; exit 2; fi
here=$(cd "$(dirname "$0")" && pwd)
root=$(cd "$here/../.." && pwd)
gds=$1; top=$2; net=$3; out=$4
: "${PDK_ROOT:?PDK_ROOT is not set}"
for f in "$gds" "$net"; do [ -f "$f" ] || { echo "lvs: input '$f' not found" >&2; exit 2; }; done
setup=$PDK_ROOT/sky130A/libs.tech/netgen/sky130A_setup.tcl
# the kit's .spice, not its .cdl: the CDL's short device names do not match
# the extracted sky130_fd_pr__* devices
kit=${EH_KIT_SPICE:-$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice}
for f in "$setup" "$kit"; do [ -f "$f" ] || { echo "lvs: '$f' not found" >&2; exit 2; }; done
cdls=${EH_CDLS:-$(ls "$root"/cells/*/*.cdl 2>/dev/null)}
mkdir -p "$out" || exit 2
out=$(cd "$out" && pwd)
mrc=$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc

case "$net" in
*.odb)
    # powered netlist: power pins included, so VPWR/VGND/VPB/VNB are compared too
    vlog=$out/$top.pwr.v
    cat > "$out/write_pwr.tcl" <<TCL
read_db {$net}
write_verilog -include_pwr_gnd {$vlog}
TCL
    openroad -no_init -no_splash -exit "$out/write_pwr.tcl" > "$out/write_pwr.log" 2>&1 && [ -s "$vlog" ] ||
        { echo "lvs: openroad could not write the powered netlist from '$net' (log $out/write_pwr.log)" >&2; exit 2; }
    ;;
*)  vlog=$net
    grep -q 'VPWR' "$vlog" || { echo "lvs: '$vlog' has no VPWR connections: not a powered netlist (write_verilog -include_pwr_gnd)" >&2; exit 2; }
    ;;
esac

# every cell the netlist uses needs a reference subckt: a cell without one
# would be compared as an empty box
refcells=$(cat "$kit" $cdls | sed -n 's/^\.[sS][uU][bB][cC][kK][tT] *\([^ ]*\).*/\1/p' | sort -u)
missing=""
for c in $(grep -o '^ *sky130_[a-z]*_sc_hd__[A-Za-z0-9_]*' "$vlog" | sort -u); do
    echo "$refcells" | grep -qx "$c" || missing="$missing $c"
done
if [ -n "$missing" ]; then echo "lvs: no reference subckt for:$missing" >&2; exit 2; fi

spice=$out/$top.ext.spice
rm -f "$spice"
EH_GDS=$gds EH_TOP=$top EH_OUT=$spice EH_FLAT=${EH_FLAT:-0} \
    magic -dnull -noconsole -rcfile "$mrc" "$here/lvs_extract.tcl" < /dev/null > "$out/$top.extract.log" 2>&1
rc=$?
if [ $rc -ne 0 ] || ! grep -q "^EXTRACT $top " "$out/$top.extract.log"; then
    echo "lvs: extraction failed (log $out/$top.extract.log)" >&2
    grep "EXTRACT-ERROR" "$out/$top.extract.log" >&2; exit 2
fi

grep -q -i "^\.subckt $top\( \|\$\)" "$spice" || { echo "lvs: no subckt '$top' in the extracted '$spice'" >&2; exit 2; }

rpt=$out/$top.lvs.rpt
rm -f "$rpt"
EH_LAYOUT=$spice EH_VERILOG=$vlog EH_TOP=$top EH_REFS="$kit $(echo $cdls)" EH_SETUP=$setup EH_REPORT=$rpt \
    netgen -batch source "$here/lvs.tcl" < /dev/null > "$out/$top.netgen.log" 2>&1
if grep -q "LVS-ERROR" "$out/$top.netgen.log" || [ ! -s "$rpt" ]; then
    echo "lvs: netgen failed (log $out/$top.netgen.log)" >&2
    grep "LVS-ERROR" "$out/$top.netgen.log" >&2; exit 2
fi

# Verdict. "Final result:" is netgen's verdict on the top. It is not enough: a
# wrong W still ends in "Circuits match uniquely", with "Property errors were
# found" after it (top), or, for a W wrong inside a cell, only "Netlists match
# uniquely with property errors" in that cell's section and "The following cells
# had property errors" after the final result. Any "property errors" fails.
# A cell that does not match its reference
# ("Netlists do not match" in its section) fails the block as well, even if
# netgen flattens it and the top then matches.
final=$(sed -n 's/^Final result: *//p' "$rpt")
if [ "$final" = "Circuits match uniquely." ] &&
   ! grep -q -i "property errors" "$rpt" &&
   ! grep -q "Netlists do not match" "$rpt"; then
    echo "LVS $top match"
    exit 0
fi
echo "LVS $top mismatch"
echo "  Final result: ${final:-(none)}"
# reason lines: the failed verdicts, property errors, and the head of each
# mismatch listing (the nets/devices netgen could not pair)
grep -n -i -A2 -E "property errors" "$rpt" | head -20
grep -n -E "do not match|Top level cell failed|[Pp]in.*mismatch|not matched|Mismatch|has no pins|disconnected" "$rpt" | head -20
awk '/mismatches: Class fragments follow/ {n=14} n>0 {print "  | " $0; n--}' "$rpt" | head -40
echo "  (report $rpt)"
exit 1
