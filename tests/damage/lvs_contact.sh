# damage: the only contact of the output inverter's gate (its poly pad licon) removed: LVS must fail
source $ROOT/tests/damage/common.inc
edit 'set x [lindex [dict get $plan gx] [lsearch [dict get $plan gates] yb]]
      box values [um [expr {$x - 0.085}]] [um [expr {$fp::PADY - 0.085}]] [um [expr {$x + 0.085}]] [um [expr {$fp::PADY + 0.085}]]
      erase pc'
extract lvs $D/$C.lvs.spice
check lvs $TMPD/res cell=$C layout=$D/$C.lvs.spice cdl=$ROOT/cells/$C/$C.cdl dir=$D
