# corners.tcl -- the reader of the corner table (block/corners.txt), sourced
# by every script that times the block: block/spec_test.tcl (tclsh) and
# block/signoff/sta_load.tcl, the loader of sta.tcl and loop.tcl (OpenSTA).
#
# The table: one corner a line, four words
#   corner  our-Liberty  kit-Liberty  parasitics
# our Liberty a path from the repository root (or absolute), the kit's a file
# of $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib, parasitics 'openrcx'
# (the flow's OpenRCX SPEF of the routed block). '#' starts a comment.
#
# corners::read FILE -> list of dicts {corner our kit parasitics line}
# corners::libs ROW ROOT PDK_ROOT -> {kit-file our-file} (the kit first: our
#   cells use no kit cell, but the kit's units are then the session's)
# Errors name the file and the line.
namespace eval corners {
    variable kitdir sky130A/libs.ref/sky130_fd_sc_hd/lib
    variable known_parasitics {openrcx}
}

proc corners::read {file} {
    variable known_parasitics
    if {![file readable $file]} {error "corner table '$file' not found"}
    set fh [open $file]
    set text [::read $fh]
    close $fh
    set rows {}
    set seen {}
    set n 0
    foreach line [split $text \n] {
        incr n
        set body [string trim [lindex [split $line #] 0]]
        if {$body eq ""} continue
        if {[catch {llength $body} words] || $words != 4} {
            error "$file:$n: a corner line has four words (corner, our Liberty, kit Liberty, parasitics): '$body'"
        }
        lassign $body corner our kit par
        if {![regexp {^[a-z][a-z0-9_]*$} $corner]} {
            error "$file:$n: corner name '$corner' is not a lower-case word"
        }
        if {[lsearch -exact $seen $corner] >= 0} {
            error "$file:$n: corner '$corner' twice"
        }
        if {[file extension $our] ne ".lib" || [file extension $kit] ne ".lib"} {
            error "$file:$n: the Liberty files must end in .lib: '$our' '$kit'"
        }
        if {[file tail $kit] ne $kit} {
            error "$file:$n: the kit Liberty is a file name of the kit's folder, not a path: '$kit'"
        }
        if {[lsearch -exact $known_parasitics $par] < 0} {
            error "$file:$n: parasitics '$par' unknown (known: $known_parasitics)"
        }
        lappend seen $corner
        lappend rows [dict create corner $corner our $our kit $kit parasitics $par line $n]
    }
    if {[llength $rows] == 0} {error "$file: no corner line"}
    return $rows
}

proc corners::libs {row root pdkroot} {
    variable kitdir
    return [list [file join $pdkroot $kitdir [dict get $row kit]] \
                 [file join $root [dict get $row our]]]
}
