# damage: the wiring of yb (from the inverter's gate to the set/reset nodes) cut: LVS must fail
source $ROOT/tests/damage/common.inc
edit 'cutnet yb'
extract lvs $D/$C.lvs.spice
check lvs $TMPD/res cell=$C layout=$D/$C.lvs.spice cdl=$ROOT/cells/$C/$C.cdl dir=$D
