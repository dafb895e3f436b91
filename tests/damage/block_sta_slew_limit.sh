# damage: max_transition 0.1 ns in a copy of the SDC: STA must report slew violations against that limit
source $ROOT/tests/damage/block.inc
source $ROOT/tests/damage/timing.inc
need_block
sdc_limit set_max_transition 0.1
run_sta EH_SDC=$D/ncl_add4.sdc
because "max_slew [1-9][0-9]* \(worst [^ ]+ [0-9.]+>0.10\)"
