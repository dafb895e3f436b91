# damage: the corner table pairs our tt Liberty with the ss corner: the spec test must fail
source $ROOT/tests/damage/block.inc
source $ROOT/tests/damage/timing.inc
sed '/^ss /s#lib/sky130_eh_sc_hd__ss_100C_1v60.lib#lib/sky130_eh_sc_hd__tt_025C_1v80.lib#' $ROOT/block/corners.txt > $D/corners.txt
changed $ROOT/block/corners.txt $D/corners.txt
spec sdc=$ROOT/block/$BLK.sdc corners=$D/corners.txt
because "corners.txt:[0-9]+: .*corner ss our Liberty"
