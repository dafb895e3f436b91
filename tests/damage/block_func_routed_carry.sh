# damage: the routed adder's netlist with bit 2's carry gate reading the wrong rail of the incoming carry: the routed simulation must fail
source $ROOT/tests/damage/block.inc
awk '/ b2c1 \(/ {inst = 1} inst && /\.C\(c1\[1\]\)/ {sub(/c1\[1\]/, "c0[1]"); inst = 0} {print}' $F/6_final.v > $D/6_final.v
cmp -s $F/6_final.v $D/6_final.v && { echo "the edit changed nothing"; exit 0; }
check block-func $TMPD/res netlist=$D/6_final.v tb=$ROOT/block/tb_ncl_add4.v models=$ROOT/build/sky130_eh_sc_hd.v dir=$D/sim
