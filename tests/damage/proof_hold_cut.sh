# damage: TH22's hold path A.Y opened (the met1 joining its two m nodes cut): the proof (with its disturb pulses) must catch it
source $ROOT/tests/damage/common.inc
edit 'lassign [dict get [route::route $spec $plan] m] lane rects mcons
      set xs [lsort -real [lmap m $mcons {lindex $m 0}]]
      set y [lindex [lindex $mcons 0] 1]
      set x [expr {([lindex $xs 0] + [lindex $xs end]) / 2.0}]
      box values [um [expr {$x - 0.1}]] [um [expr {$y - 0.2}]] [um [expr {$x + 0.1}]] [um [expr {$y + 0.2}]]
      erase m1'
extract rc $D/$C.rc.spice
tclsh $ROOT/char/proof.tcl $D/proof $ROOT/build/sky130_eh_sc_hd.v tt $ROOT/cells/$C/$C.tcl=$D/$C.rc.spice
cp $D/proof/proof-tt.res $TMPD/res
