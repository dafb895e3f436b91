# damage: just inside: max_fanout 9 in a copy of the SDC (the block's acknowledge nets have 10 loads): STA must report the fanout violations
source $ROOT/tests/damage/block.inc
source $ROOT/tests/damage/timing.inc
need_block
sed 's/^set_max_fanout  *10 /set_max_fanout 9 /' $ROOT/block/$BLK.sdc > $D/ncl_add4.sdc
changed $ROOT/block/$BLK.sdc $D/ncl_add4.sdc
run_sta EH_SDC=$D/ncl_add4.sdc
because "max_fanout [1-9][0-9]* \(worst [^ ]+ [0-9]+>9\)"
