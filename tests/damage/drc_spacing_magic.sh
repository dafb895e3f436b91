# damage: li1 drawn 0.10 um above the VGND li1 rail (li.3 asks 0.17): Magic DRC must fail
source $ROOT/tests/damage/common.inc
edit 'set x [lindex [dict get $plan gx] 0]
      box values [um [expr {$x - 0.085}]] 0.185um [um [expr {$x + 0.085}]] 0.355um; paint li'
EH_TOP=$C EH_MAG=$D/$C.mag EH_OUTDIR=$D $MAGIC $ROOT/verify/array.tcl > $D/array.log 2>&1
check drc-magic $TMPD/res cell=$C dir=$D
