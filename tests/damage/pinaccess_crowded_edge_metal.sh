# damage: a met1 strip on th13_1's left edge, clear of its own shapes (it still passes alone): pin access crowded must fail, a neighbour's access via blocked
C=sky130_eh_sc_hd__th13_1
SETTING=crowded DAMAGE=edge
source $ROOT/tests/damage/common.inc
source $ROOT/tests/damage/pinaccess.inc
