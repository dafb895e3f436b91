# summary.tcl -- tally the verdict files of a test run.
#   tclsh tests/summary.tcl RESULTDIR EXPECTED.res ...
# A check that left no verdict (crashed, or never ran) counts as failed.
# Prints a table (subject x check) and ends with "N passed, N failed".
set dir [lindex $argv 0]
set pass 0
set fail 0
set rows {}
foreach f [lrange $argv 1 end] {
    if {[file exists $f]} {
        set fh [open $f]; set line [string trim [gets $fh]]; close $fh
    } else {
        set line "FAIL [file rootname [file tail $f]] - no verdict (the check did not finish)"
    }
    if {[string match PASS* $line]} {incr pass} else {incr fail}
    lappend rows $line
}
set w 0
foreach r $rows {set w [expr {max($w, [string length [lindex $r 1]])}]}
puts ""
puts [format "%-6s %-${w}s %-28s %s" result check subject detail]
foreach r $rows {
    lassign $r word check subject
    set detail [lrange $r 3 end]
    puts [format "%-6s %-${w}s %-28s %s" $word $check $subject $detail]
}
puts ""
puts "$pass passed, $fail failed"
exit [expr {$fail > 0}]
