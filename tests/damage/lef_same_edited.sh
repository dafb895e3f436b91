# damage: a committed LEF with one coordinate changed: the byte-equality check must fail
source $ROOT/tests/damage/common.inc
sed '0,/RECT \([0-9.]*\) /s//RECT 9.999 /' $ROOT/cells/$C/$C.lef > $D/$C.lef
check same $TMPD/res committed=$D/$C.lef built=$B/$C.lef
