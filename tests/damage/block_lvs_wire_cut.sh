# damage: the routed adder's longest met2 wire removed (an open): LVS must fail
source $ROOT/tests/damage/block.inc
gdsedit $D/$BLK.gds $BLK 69/20 cut=largest || exit 0
check block-lvs $TMPD/res top=$BLK gds=$D/$BLK.gds odb=$F/6_final.odb dir=$D/lvs
