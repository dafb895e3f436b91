# damage: TH22's Verilog model given set A|B instead of AB: the proof must find spice and Verilog disagree
source $ROOT/tests/damage/common.inc
awk '/^module sky130_eh_sc_hd__th22_1/{m=1} m && /wire set_ =/{sub(/\(A & B\)/,"(A | B)"); m=0} {print}' \
    $ROOT/build/sky130_eh_sc_hd.v > $D/lib.v
cmp -s $ROOT/build/sky130_eh_sc_hd.v $D/lib.v && { echo "the edit changed nothing"; exit 0; }
tclsh $ROOT/char/proof.tcl $D/proof $D/lib.v tt $ROOT/cells/$C/$C.tcl=$B/$C.rc.spice
cp $D/proof/proof-tt.res $TMPD/res
