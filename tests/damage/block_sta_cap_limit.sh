# damage: max_capacitance 0.01 pF in a copy of the SDC: STA must report capacitance violations against that limit
source $ROOT/tests/damage/block.inc
source $ROOT/tests/damage/timing.inc
need_block
sdc_limit set_max_capacitance 0.01
run_sta EH_SDC=$D/ncl_add4.sdc
because "max_capacitance [1-9][0-9]* \(worst [^ ]+ [0-9.]+>0.01\)"
