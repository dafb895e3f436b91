# damage: li1 drawn 0.10 um from the Y link (li.3 asks 0.17): Magic DRC must fail
source $ROOT/tests/damage/common.inc
edit 'set x [expr {[lindex [dict get $plan gx] end] + $fp::LINKX + 0.085 + 0.10}]
      box values [um $x] 1.0um [um [expr {$x + 0.17}]] 1.3um; paint li'
EH_TOP=$C EH_MAG=$D/$C.mag EH_OUTDIR=$D $MAGIC $ROOT/verify/array.tcl > $D/array.log 2>&1
check drc-magic $TMPD/res cell=$C dir=$D
