# damage: the routed adder's netlist with one th22_1 swapped for th22_2 (what a resizer would do): the instance count must fail
source $ROOT/tests/damage/block.inc
awk '!done && /^ *sky130_eh_sc_hd__th22_1 / {sub(/th22_1/, "th22_2"); done = 1} {print}' $F/6_final.v > $D/6_final.v
cmp -s $F/6_final.v $D/6_final.v && { echo "the edit changed nothing"; exit 0; }
check block-count $TMPD/res top=$BLK source=$ROOT/block/$BLK.v final=$D/6_final.v \
    phys="$BLOCKPHYS"
