# damage: the output inverter's gate contact removed: the extracted walk (tt) must fail
source $ROOT/tests/damage/common.inc
edit 'set x [lindex [dict get $plan gx] [lsearch [dict get $plan gates] yb]]
      box values [um [expr {$x - 0.085}]] [um [expr {$fp::PADY - 0.085}]] [um [expr {$x + 0.085}]] [um [expr {$fp::PADY + 0.085}]]
      erase pc'
extract rc $D/$C.rc.spice
check func $TMPD/res cell=$C corner=tt spec=$ROOT/cells/$C/$C.tcl netlist=$D/$C.rc.spice dir=$D
