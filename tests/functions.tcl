# functions.tcl -- the set function of every NCL gate, derived in code from
# its weights and threshold (tcl/ncl.tcl), must equal the published table
# (tests/cases/ncl_gates.txt); every cell's own 'function' must give the set
# function of its gate in the table.
#   tclsh tests/functions.tcl RESFILE TABLE CELLFILE ...
set root [file dirname [file dirname [file normalize [info script]]]]
source $root/tcl/cellspec.tcl
source $root/tcl/ncl.tcl
lassign $argv resfile table
set cells [lrange $argv 2 end]

# a SOP string "AB+AC" -> sorted list of sorted terms
proc sop {s} {
    set terms {}
    foreach t [split $s +] {lappend terms [lsort [split $t ""]]}
    return [lsort -command ncl::termcmp $terms]
}
proc fakespec {pins function} {
    set p {}
    foreach x $pins {dict set p $x input}
    dict set p Y output
    return [dict create pins $p function $function]
}

set fails {}
set n 0
set gates [dict create]
set fh [open $table]
foreach line [split [read $fh] \n] {
    if {[string match #* $line] || [string trim $line] eq ""} continue
    lassign $line gate weights T published
    incr n
    set want [sop $published]
    if {$T ne "-"} {
        set spec [fakespec [dict keys $weights] [list threshold $weights $T]]
        set got [ncl::minterms $spec]
        if {$got ne $want} {
            lappend fails "$gate: weights {$weights} T=$T give [join [lmap t $got {join $t ""}] +], the table says $published"
        }
    } else {
        set got $want
    }
    dict set gates $gate $got
}
close $fh
foreach cf $cells {
    set spec [cellspec::load $cf]
    set name [dict get $spec name]
    # a circuit-style suffix names the same gate (th22ndr: TH22 as an
    # MOS-NDR C-element)
    regexp {__([a-z0-9]+?)(ndr)?_[0-9]+$} $name -> gate
    if {![dict exists $gates $gate]} {lappend fails "$name: gate $gate is not in the table"; continue}
    set got [ncl::minterms $spec]
    if {$got ne [dict get $gates $gate]} {
        lappend fails "$name: its function gives [join [lmap t $got {join $t ""}] +], gate $gate is [join [lmap t [dict get $gates $gate] {join $t ""}] +]"
    }
}
foreach f $fails {puts "  $f"}
set ok [expr {$n == 12 && [llength $fails] == 0}]
file mkdir [file dirname $resfile]
set fh [open $resfile w]
puts $fh "[expr {$ok ? "PASS" : "FAIL"}] functions table $n gates derived, [llength $cells] cells checked, [llength $fails] mismatches"
close $fh
puts [exec cat $resfile]
exit [expr {!$ok}]
