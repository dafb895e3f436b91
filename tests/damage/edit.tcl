# edit.tcl -- Magic helper of the damage tests: load a cell copy, apply the
# edit in env EH_EDIT (Tcl, with the cell's floor plan in $plan), save it.
set root $env(ROOT)
source $root/tcl/cellspec.tcl
source $root/tcl/floorplan.tcl
source $root/tcl/route.tcl
set spec [cellspec::load $env(EH_SPEC)]
# the wiring the generator chose (gen::wires): its column offset and wires
set fh [open [file join $env(ROOT) build $env(EH_CELL) $env(EH_CELL).wires]]
set wires [read $fh]
close $fh
set plan [fp::plan $spec [dict get $wires g0]]
addpath $env(EH_DIR)
load $env(EH_CELL) -silent
proc um {v} {return [format %.3fum $v]}
# cut net NET: a 0.1 um slice across the middle of its longest routed piece
proc cutnet {net} {
    global wires
    set best ""
    foreach w [dict get $wires wires $net] {
        lassign $w layer r
        if {$layer eq "mcon"} continue
        lassign $r x1 y1 x2 y2
        set len [expr {max($x2 - $x1, $y2 - $y1)}]
        if {$best eq "" || $len > [lindex $best 0]} {set best [list $len $layer $r]}
    }
    lassign $best len layer r
    lassign $r x1 y1 x2 y2
    set cx [expr {($x1 + $x2) / 2.0}]; set cy [expr {($y1 + $y2) / 2.0}]
    if {$x2 - $x1 >= $y2 - $y1} {
        box values [um [expr {$cx - 0.05}]] [um [expr {$y1 - 0.01}]] [um [expr {$cx + 0.05}]] [um [expr {$y2 + 0.01}]]
    } else {
        box values [um [expr {$x1 - 0.01}]] [um [expr {$cy - 0.05}]] [um [expr {$x2 + 0.01}]] [um [expr {$cy + 0.05}]]
    }
    erase [dict get {li li m1 m1} $layer]
    puts "cut $net on $layer at [box values]"
}
eval $env(EH_EDIT)
select top cell
save $env(EH_DIR)/$env(EH_CELL).mag
gds write $env(EH_DIR)/$env(EH_CELL).gds
quit -noprompt
