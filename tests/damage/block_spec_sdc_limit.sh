# damage: the SDC's max_transition changed from 0.75 to 0.8 ns: the spec test must fail
source $ROOT/tests/damage/block.inc
source $ROOT/tests/damage/timing.inc
sdc_limit set_max_transition 0.8
spec sdc=$D/ncl_add4.sdc corners=$ROOT/block/corners.txt
because "ncl_add4.sdc:[0-9]+: set_max_transition '0.8 "
