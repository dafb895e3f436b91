# damage: the table's th54w22 set function given as ABC+ABD+ACD (as a misprinted table might): the derivation check must fail
source $ROOT/tests/damage/common.inc
sed 's/ABC+ABD$/ABC+ABD+ACD/' $ROOT/tests/cases/ncl_gates.txt > $D/table.txt
cmp -s $ROOT/tests/cases/ncl_gates.txt $D/table.txt && { echo "the edit changed nothing"; exit 0; }
tclsh $ROOT/tests/functions.tcl $TMPD/res $D/table.txt $ROOT/cells/*/*.tcl
