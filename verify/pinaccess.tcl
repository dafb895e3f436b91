# pinaccess.tcl -- can OpenROAD's detailed router reach every signal pin of a
# cell? (openroad script; env EH_LEF = the cell's LEF, EH_CELL, EH_DIR)
#
# The cell is placed four times, in every orientation a row gives it (N, FN
# in an N row; FS, S in a flipped row), each pin on a net of its own, on the
# sky130hd platform's tracks; `pin_access` then looks for access points as
# the router of a real block does. Prints
# "PINACCESS <cell> ok", or "... fail" after the router's DRT-0073 lines.
set tlef $::env(FLOW_HOME)/platforms/sky130hd/lef/sky130_fd_sc_hd.tlef
set cell $::env(EH_CELL)
set dir  $::env(EH_DIR)
read_lef $tlef
read_lef $::env(EH_LEF)
set master [[ord::get_db] findMaster $cell]
if {$master eq "NULL"} {error "pinaccess: $cell not in $::env(EH_LEF)"}
set dbu 1000
set w [expr {round([$master getWidth])}]
set h 2720
set site 460
set gap [expr {4 * $site}]
set ncol 2
set rowsites [expr {($ncol * ($w + $gap) + $gap) / $site}]
set dieW [expr {$rowsites * $site}]
set dieH [expr {2 * $h}]
set pins {}
foreach mt [$master getMTerms] {
    if {[$mt getSigType] eq "SIGNAL"} {lappend pins [$mt getName]}
}
set fh [open $dir/pinaccess.def w]
puts $fh "VERSION 5.8 ;\nDIVIDERCHAR \"/\" ;\nBUSBITCHARS \"\[\]\" ;\nDESIGN pa ;\nUNITS DISTANCE MICRONS $dbu ;"
puts $fh "DIEAREA ( 0 0 ) ( $dieW $dieH ) ;"
puts $fh "ROW r0 unithd 0 0 N DO $rowsites BY 1 STEP $site 0 ;"
puts $fh "ROW r1 unithd 0 $h FS DO $rowsites BY 1 STEP $site 0 ;"
# the platform's tracks (make_tracks.tcl of sky130hd)
foreach {layer xo xp yo yp} {li1 230 460 170 340 met1 170 340 170 340 met2 230 460 230 460 met3 340 680 340 680 met4 460 920 460 920 met5 1700 3400 1700 3400} {
    puts $fh "TRACKS X $xo DO [expr {($dieW - $xo) / $xp + 1}] STEP $xp LAYER $layer ;"
    puts $fh "TRACKS Y $yo DO [expr {($dieH - $yo) / $yp + 1}] STEP $yp LAYER $layer ;"
}
set insts {}
foreach {row orients y} [list 0 {N FN} 0 1 {FS S} $h] {
    set x $gap
    foreach o $orients {
        lappend insts [list u_$o $o $x $y]
        incr x [expr {$w + $gap}]
    }
}
puts $fh "COMPONENTS [llength $insts] ;"
foreach i $insts {
    lassign $i n o x y
    puts $fh "- $n $cell + PLACED ( $x $y ) $o ;"
}
puts $fh "END COMPONENTS"
puts $fh "NETS [expr {[llength $insts] * [llength $pins]}] ;"
foreach i $insts {
    foreach p $pins {puts $fh "- n_[lindex $i 0]_$p ( [lindex $i 0] $p ) ;"}
}
puts $fh "END NETS\nEND DESIGN"
close $fh
read_def $dir/pinaccess.def
set_routing_layers -signal met1-met5
# pin_access stops with DRT-0073 at the first pins it cannot reach (it lists
# them); it returns normally when every pin has an access point
if {[catch {pin_access} err]} {
    puts "PINACCESS $cell fail $err"
} else {
    puts "PINACCESS $cell ok"
}
