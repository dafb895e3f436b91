# damage: just inside: max_fanout 9 in a copy of the SDC (the block's acknowledge nets have 10 loads): STA must report the fanout violations
source $ROOT/tests/damage/block.inc
source $ROOT/tests/damage/timing.inc
need_block
sdc_limit set_max_fanout 9
run_sta EH_SDC=$D/ncl_add4.sdc
because "max_fanout [1-9][0-9]* \(worst [^ ]+ [0-9]+>9\)"
