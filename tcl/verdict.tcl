# verdict.tcl -- the one writer of a check's verdict file, sourced by every
# check (verify/check.tcl, block/spec_test.tcl, block/signoff/sta.tcl,
# block/spice/bench.tcl). The file holds one line
#   PASS|FAIL <check> <subject> <detail>
# written whole (a temporary name, renamed) and printed; tests/summary.tcl
# tallies them. The caller decides its exit code.
namespace eval verdict {}
proc verdict::write {resfile ok check subject detail} {
    set line "[expr {$ok ? "PASS" : "FAIL"}] $check $subject $detail"
    file mkdir [file dirname $resfile]
    set fh [open $resfile.tmp w]
    puts $fh $line
    close $fh
    file rename -force $resfile.tmp $resfile
    puts $line
    return $line
}
