# check_gen.tcl -- the stress block's generator is deterministic and its
# netlist is what the issue asks for.
#   tclsh block/stress/check_gen.tcl <res> <gen.tcl> <our.lef> <kit.lef> <dir>
# Runs the generator twice (dir/run1.v, dir/run2.v): the two netlists must be
# byte-equal (no clock, no Tcl rand, no address in the output); then
# check_netlist.tcl on run1.v: every input driven, every output loaded or a
# port, 4 instances of every cell of ours. Writes one verdict line to <res>
# (PASS ... / FAIL ...); exit 0 on PASS, 1 on FAIL, 2 on a bad input.
if {[llength $argv] != 5} {
    puts stderr "usage: tclsh check_gen.tcl <res> <gen.tcl> <our.lef> <kit.lef> <dir>"; exit 2
}
lassign $argv res gen ourlef kitlef dir
foreach f [list $gen $ourlef $kitlef] {
    if {![file readable $f]} {puts stderr "check_gen: '$f' not found"; exit 2}
}
file delete -force $res
file mkdir $dir
source [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] tcl verdict.tcl]
proc verdict {ok detail} {
    verdict::write $::res $ok stress-netlist stress $detail
    exit [expr {!$ok}]
}
set runs {}
foreach k {1 2} {
    set v [file join $dir run$k.v]
    file delete -force $v
    if {[catch {exec tclsh $gen $ourlef $kitlef $v 2>@1} msg]} {
        verdict 0 "generator run $k failed: [lindex [split $msg \n] end]"
    }
    puts "run $k: $msg"
    set fh [open $v rb]; lappend runs [read $fh]; close $fh
}
lassign $runs a b
if {$a ne $b} {
    set la [split $a \n]; set lb [split $b \n]
    for {set i 0} {$i < max([llength $la], [llength $lb])} {incr i} {
        if {[lindex $la $i] ne [lindex $lb $i]} break
    }
    verdict 0 "generator not deterministic: two runs differ from line [expr {$i + 1}]\
 ('[string range [lindex $la $i] 0 60]' / '[string range [lindex $lb $i] 0 60]')"
}
set here [file dirname [file normalize [info script]]]
catch {exec tclsh [file join $here check_netlist.tcl] $res.netlist [file join $dir run1.v] $ourlef $kitlef 2>@1} out
puts $out
if {![file exists $res.netlist]} {verdict 0 "check_netlist.tcl gave no verdict: [lindex [split $out \n] end]"}
set fh [open $res.netlist]; set v [string trim [read $fh]]; close $fh
file delete $res.netlist
if {![regexp {^(PASS|FAIL) stress-netlist \S+ (.*)$} $v -> word detail]} {verdict 0 "check_netlist.tcl's verdict not understood: $v"}
if {$word eq "FAIL"} {verdict 0 $detail}
verdict 1 "generator run twice byte-equal ([string length $a] bytes), $detail"
