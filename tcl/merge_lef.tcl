# merge_lef.tcl -- merge per-cell LEF files into one library LEF.
#   tclsh tcl/merge_lef.tcl OUT.lef CELL.lef ...
# The header is written once; each file contributes its MACRO block. The
# output is written to a temporary name and renamed when complete.
lassign $argv out
set files [lrange $argv 1 end]
set body ""
foreach f [lsort $files] {
    set fh [open $f]
    set text [read $fh]
    close $fh
    if {![regexp {(?s)(MACRO (\S+).*?END \2\n)} $text -> macro name]} {
        error "$f: no MACRO block"
    }
    append body $macro \n
}
set fh [open $out.tmp w]
puts -nonewline $fh "VERSION 5.7 ;\n  NOWIREEXTENSIONATPIN ON ;\n  DIVIDERCHAR \"/\" ;\n  BUSBITCHARS \"\[\]\" ;\n\n"
puts -nonewline $fh $body
puts $fh "END LIBRARY"
close $fh
file rename -force $out.tmp $out
