# lef_obs.tcl MODE IN OUT -- copy the LEF IN to OUT with one met1
# obstruction added (tests/damage/pinaccess.inc); prints what it covered.
#   pin   over every li1 rect of the first INPUT pin, grown 0.14 um (met1
#         spacing) on every side: no via can land on the pin or next to it
#   edge  a strip at the left cell edge, 0.14 um wide (met1 width), between
#         the rails 0.14 um (met1 spacing) clear of them: nothing of the cell
#         is hit, an abutting cell's access via within 0.14 um of the edge is
# Coordinates come from the LEF (its pins, rails and SIZE), so the cases
# follow the layout when it changes.
if {[llength $argv] != 3} {error "usage: lef_obs.tcl pin|edge IN OUT"}
lassign $argv mode in out
if {[file normalize $in] eq [file normalize $out]} {error "lef_obs.tcl: OUT is IN"}
set fh [open $in]; set lines [split [read $fh] \n]; close $fh
set m1w 0.14
set m1s 0.14

# every pin's direction, use and rects per layer
set pins {}
set cur ""
foreach l $lines {
    if {[regexp {^\s*PIN\s+(\S+)} $l -> cur]} {
        dict set pins $cur {dir "" use "" layers {}}
        set layer ""
        continue
    }
    if {$cur eq ""} continue
    if {[regexp {^\s*DIRECTION\s+(\S+)} $l -> v]} {dict set pins $cur dir $v; continue}
    if {[regexp {^\s*USE\s+(\S+)} $l -> v]} {dict set pins $cur use $v; continue}
    if {[regexp {^\s*LAYER\s+(\S+)} $l -> layer]} continue
    if {[regexp {^\s*RECT\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)} $l -> x0 y0 x1 y1]} {
        dict set pins $cur layers $layer [concat [expr {[dict exists $pins $cur layers $layer] ?
            [dict get $pins $cur layers $layer] : {}}] [list [list $x0 $y0 $x1 $y1]]]
    }
    if {[regexp "^\\s*END\\s+$cur\\s*\$" $l]} {set cur ""}
}
set rects {}
switch $mode {
    pin {
        foreach {p d} $pins {
            if {[dict get $d dir] eq "INPUT" && [dict exists $d layers li1]} {
                foreach r [dict get $d layers li1] {
                    lassign $r x0 y0 x1 y1
                    lappend rects [list [expr {$x0 - $m1s}] [expr {$y0 - $m1s}] [expr {$x1 + $m1s}] [expr {$y1 + $m1s}]]
                }
                set what $p
                break
            }
        }
    }
    edge {
        # the rails: met1 of the power and ground pins
        set lo {}; set hi {}
        foreach {p d} $pins {
            if {[dict get $d use] ni {POWER GROUND} || ![dict exists $d layers met1]} continue
            foreach r [dict get $d layers met1] {
                lassign $r x0 y0 x1 y1
                if {$y0 <= 0} {lappend lo $y1} else {lappend hi $y0}
            }
        }
        if {[llength $lo] && [llength $hi]} {
            set rects [list [list 0 [expr {max(0, [join $lo ,]) + $m1s}] $m1w [expr {min([join $hi ,]) - $m1s}]]]
            set what "left edge"
        }
    }
    default {error "lef_obs.tcl: mode '$mode' is neither pin nor edge"}
}
if {![llength $rects]} {error "lef_obs.tcl: nothing to cover ($mode) in $in"}
set obs [list "      LAYER met1 ;"]
foreach r $rects {
    lassign $r x0 y0 x1 y1
    lappend obs [format "        RECT %.3f %.3f %.3f %.3f ;" $x0 $y0 $x1 $y1]
}
# into the OBS section (made before the macro's END when there is none)
set res {}
set done 0
foreach l $lines {
    if {!$done && [regexp {^\s*OBS\s*$} $l]} {
        lappend res $l {*}$obs
        set done 1
        continue
    }
    if {!$done && [regexp {^END\s+(\S+)\s*$} $l -> m] && $m ne "LIBRARY"} {
        lappend res "  OBS" {*}$obs "  END"
        set done 1
    }
    lappend res $l
}
set fh [open $out w]; puts -nonewline $fh [join $res \n]; close $fh
puts $what
