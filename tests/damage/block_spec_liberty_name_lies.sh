# damage: the file named as our ss Liberty holds the tt library (the table unchanged): the spec test must fail on what the file says inside
source $ROOT/tests/damage/block.inc
source $ROOT/tests/damage/timing.inc
mkdir -p $D/root/lib
cp $ROOT/lib/sky130_eh_sc_hd__tt_025C_1v80.lib $D/root/lib/
cp $ROOT/lib/sky130_eh_sc_hd__tt_025C_1v80.lib $D/root/lib/sky130_eh_sc_hd__ss_100C_1v60.lib
spec sdc=$ROOT/block/$BLK.sdc corners=$ROOT/block/corners.txt root=$D/root
because "our Liberty '[^']*sky130_eh_sc_hd__ss_100C_1v60.lib': library 'sky130_eh_sc_hd__tt_025C_1v80'"
