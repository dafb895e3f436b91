# damage: a command that is not in the spec (set_load on the outputs) added to the SDC: the spec test must fail
source $ROOT/tests/damage/block.inc
source $ROOT/tests/damage/timing.inc
{ cat $ROOT/block/$BLK.sdc; echo 'set_load 0.005 [all_outputs]'; } > $D/ncl_add4.sdc
spec sdc=$D/ncl_add4.sdc corners=$ROOT/block/corners.txt
because "ncl_add4.sdc:[0-9]+: command not in the spec: \"set_load\""
