# damage: the flow's own GDS, whose I/O pins are on the pin purpose only (no mask): the KLayout sign-off must fail on PINONLY
source $ROOT/tests/damage/block.inc
check block-drc-klayout $TMPD/res top=$BLK gds=$F/6_final.gds dir=$D/drc
