# damage: th22_1's hand-written CDL with its first device 0.10 um wider than drawn: the block's LVS must fail (property error)
source $ROOT/tests/damage/block.inc
mkdir -p $D/cdl
for f in $ROOT/cells/*/*.cdl; do cp $f $D/cdl/; done
c=$D/cdl/sky130_eh_sc_hd__th22_1.cdl
awk '!done && /^X.* w=/ {match($0, /w=[0-9.]+/); w = substr($0, RSTART + 2, RLENGTH - 2); sub(/w=[0-9.]+/, sprintf("w=%.2f", w + 0.10)); done = 1} {print}' \
    $ROOT/cells/sky130_eh_sc_hd__th22_1/sky130_eh_sc_hd__th22_1.cdl > $c
cmp -s $c $ROOT/cells/sky130_eh_sc_hd__th22_1/sky130_eh_sc_hd__th22_1.cdl && { echo "the edit changed nothing"; exit 0; }
EH_CDLS="$(ls $D/cdl/*.cdl)" check block-lvs $TMPD/res top=$BLK gds=$G odb=$F/6_final.odb dir=$D/lvs
