# damage: our tt Liberty removed from the corner table's tt line: STA must stop with the table's file and line
source $ROOT/tests/damage/block.inc
source $ROOT/tests/damage/timing.inc
need_block
sed '/^tt /s#lib/sky130_eh_sc_hd__tt_025C_1v80.lib##' $ROOT/block/corners.txt > $D/corners.txt
changed $ROOT/block/corners.txt $D/corners.txt
run_sta EH_CORNERS=$D/corners.txt
because "corners.txt:[0-9]+: a corner line has four words"
