# damage: the detailed router's log of the adder with its last count of violations 3: the route check must fail
source $ROOT/tests/damage/block.inc
L=$ROOT/build/flow/$BLK/logs/sky130hd/$BLK/base/5_2_route.log
tac $L | awk '!done && /Number of violations = / {sub(/= [0-9]+/, "= 3"); done = 1} {print}' | tac > $D/5_2_route.log
cmp -s $L $D/5_2_route.log && { echo "the edit changed nothing"; exit 0; }
check block-route $TMPD/res top=$BLK gds=$F/6_final.gds log=$D/5_2_route.log flowlog=-
