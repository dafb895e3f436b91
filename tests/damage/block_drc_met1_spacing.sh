# damage: two met1 boxes 0.135 um apart at the routed adder's top level (met1.2 asks 0.14): the KLayout deck must fail
source $ROOT/tests/damage/block.inc
gdsedit $D/$BLK.gds $BLK 68/20 add="0.300,0.600,0.600,0.900;0.735,0.600,1.035,0.900" || exit 0
check block-drc-klayout $TMPD/res top=$BLK gds=$D/$BLK.gds dir=$D/drc
