# damage: a Verilog model with a missing semicolon: the iverilog/Verilator check must fail
source $ROOT/tests/damage/common.inc
sed '0,/wire set_ = \(.*\);/s//wire set_ = \1/' $ROOT/build/sky130_eh_sc_hd.v > $D/lib.v
cmp -s $ROOT/build/sky130_eh_sc_hd.v $D/lib.v && { echo "the edit changed nothing"; exit 0; }
check vlint $TMPD/res verilog=$D/lib.v dir=$D
