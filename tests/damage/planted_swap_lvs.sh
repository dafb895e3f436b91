# damage: planted fault -- A and B swapped on th23w2 (A+BC becomes B+AC): LVS must fail
C=sky130_eh_sc_hd__th23w2_1
source $ROOT/tests/damage/common.inc
source $ROOT/tests/damage/swap.inc
check lvs $TMPD/res cell=$C layout=$D/sw/$C.lvs.spice cdl=$ROOT/cells/$C/$C.cdl dir=$D
