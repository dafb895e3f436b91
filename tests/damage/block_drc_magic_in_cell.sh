# damage: a met1 sliver 0.05 um wide inside th12_1's own layout in the routed adder (met1.1 asks 0.14): Magic's full DRC must fail
source $ROOT/tests/damage/block.inc
gdsedit $D/$BLK.gds sky130_eh_sc_hd__th12_1 68/20 add="0.500,1.200,0.550,1.250" || exit 0
check block-drc-magic $TMPD/res top=$BLK gds=$D/$BLK.gds def=$F/6_final.def
