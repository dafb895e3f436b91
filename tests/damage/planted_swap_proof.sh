# damage: planted fault -- A and B swapped on th23w2 (A+BC becomes B+AC): the proof must fail
C=sky130_eh_sc_hd__th23w2_1
source $ROOT/tests/damage/common.inc
source $ROOT/tests/damage/swap.inc
tclsh $ROOT/char/proof.tcl $D/proof $ROOT/build/sky130_eh_sc_hd.v tt $ROOT/cells/$C/$C.tcl=$D/sw/$C.rc.spice
cp $D/proof/proof-tt.res $TMPD/res
