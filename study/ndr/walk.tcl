# walk.tcl -- the project's walk (char/bench.tcl) on a schematic netlist.
# usage: tclsh walk.tcl CELL NETLIST CORNER...
source [file join [file dirname [info script]] .. .. char bench.tcl]
lassign $argv cell net
foreach corner [lrange $argv 2 end] {
  if {$corner ni [dict keys $bench::corners]} {
    # extra corners for the study only (not used by the checks)
    dict set bench::corners sf {lib sf temp 25 vdd 1.80}
    dict set bench::corners fs {lib fs temp 25 vdd 1.80}
  }
  set spec [cellspec::load [file join [file dirname [info script]] .. .. cells $cell $cell.tcl]]
  set r [bench::walkcheck $corner [list [list $cell [file normalize $net] $spec]] walk_${cell}_sch]
  lassign [dict get $r $cell] ok n fails
  puts "$cell $corner: [expr {$ok?"PASS":"FAIL"}] steps=$n fails=[llength $fails]"
  foreach f [lrange $fails 0 5] {puts "  $f"}
}
