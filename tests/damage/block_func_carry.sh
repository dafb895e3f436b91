# damage: the block's bit-2 carry gate reads the wrong rail of the incoming carry: the block simulation must fail
source $ROOT/tests/damage/common.inc
sed 's/\.C(c1\[1\]), \.Y(c1\[2\])/.C(c0[1]), .Y(c1[2])/' $ROOT/block/ncl_add4.v > $D/ncl_add4.v
cmp -s $ROOT/block/ncl_add4.v $D/ncl_add4.v && { echo "the edit changed nothing"; exit 0; }
check block-func $TMPD/res netlist=$D/ncl_add4.v tb=$ROOT/block/tb_ncl_add4.v models=$ROOT/build/sky130_eh_sc_hd.v dir=$D/sim
