# damage: the routed block's SPEF cut to its first half: STA must fail
source $ROOT/tests/damage/block.inc
source $ROOT/tests/damage/timing.inc
need_block
n=$(wc -l < $F/6_final.spef)
head -n $((n / 2)) $F/6_final.spef > $D/half.spef
run_sta EH_SPEF=$D/half.spef
because "SPEF '[^']*half.spef' (failed|leaves)"
