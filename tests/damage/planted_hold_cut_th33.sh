# damage: planted fault -- the hold path of th33 opened (the keeper column's poly contact removed, its gates left floating): the proof must fail
C=sky130_eh_sc_hd__th33_1
source $ROOT/tests/damage/common.inc
edit 'set k [lsearch [dict get $plan gates] Y]
      set x [lindex [dict get $plan gx] $k]
      box values [um [expr {$x - 0.085}]] [um [expr {$fp::PADY - 0.085}]] [um [expr {$x + 0.085}]] [um [expr {$fp::PADY + 0.085}]]
      erase pc'
extract rc $D/$C.rc.spice
tclsh $ROOT/char/proof.tcl $D/proof $ROOT/build/sky130_eh_sc_hd.v tt $ROOT/cells/$C/$C.tcl=$D/$C.rc.spice
cp $D/proof/proof-tt.res $TMPD/res
