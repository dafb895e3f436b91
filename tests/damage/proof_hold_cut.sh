# damage: TH22's hold path A.Y opened (the wiring joining its two m nodes cut): the proof (with its disturb pulses) must catch it
source $ROOT/tests/damage/common.inc
edit 'cutnet m'
extract rc $D/$C.rc.spice
tclsh $ROOT/char/proof.tcl $D/proof $ROOT/build/sky130_eh_sc_hd.v tt $ROOT/cells/$C/$C.tcl=$D/$C.rc.spice
cp $D/proof/proof-tt.res $TMPD/res
