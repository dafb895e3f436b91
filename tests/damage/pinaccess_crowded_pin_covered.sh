# damage: th13_1's first input pin under a met1 obstruction 0.14 um past its li1 (no via can land): pin access crowded among kit cells must fail on that pin
C=sky130_eh_sc_hd__th13_1
SETTING=crowded DAMAGE=pin
source $ROOT/tests/damage/common.inc
source $ROOT/tests/damage/pinaccess.inc
