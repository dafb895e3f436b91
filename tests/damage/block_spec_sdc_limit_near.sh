# damage: just inside: the SDC's max_capacitance 0.2 pF written as 0.201: the spec test must fail
source $ROOT/tests/damage/block.inc
source $ROOT/tests/damage/timing.inc
sdc_limit set_max_capacitance 0.201
spec sdc=$D/ncl_add4.sdc corners=$ROOT/block/corners.txt
because "ncl_add4.sdc:[0-9]+: set_max_capacitance '0.201 "
