# damage: the li1 that carries yb across the pad band (its inner link) cut: LVS must fail
source $ROOT/tests/damage/common.inc
edit 'set k [lindex [dict keys [dict get $plan inner]] 0]
      set x [lindex [dict get $plan nx] $k]
      box values [um [expr {$x - 0.2}]] 1.0um [um [expr {$x + 0.2}]] 1.3um
      erase li'
extract lvs $D/$C.lvs.spice
check lvs $TMPD/res cell=$C layout=$D/$C.lvs.spice cdl=$ROOT/cells/$C/$C.cdl dir=$D
