# damage: th22_1's cell file given threshold 1 (an OR): the table check must fail
source $ROOT/tests/damage/common.inc
mkdir -p $D/cell
sed 's/^function threshold {A 1 B 1} 2$/function threshold {A 1 B 1} 1/' $ROOT/cells/$C/$C.tcl > $D/cell/$C.tcl
cmp -s $ROOT/cells/$C/$C.tcl $D/cell/$C.tcl && { echo "the edit changed nothing"; exit 0; }
tclsh $ROOT/tests/functions.tcl $TMPD/res $ROOT/tests/cases/ncl_gates.txt $D/cell/$C.tcl
