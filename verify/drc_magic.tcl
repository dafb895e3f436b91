# drc_magic.tcl -- full-style Magic DRC of one layout (env EH_MAG = .mag or
# .gds path, EH_TOP = top cell); prints "DRC <top> <count>" and each error.
set f [file normalize $env(EH_MAG)]
set top $env(EH_TOP)
if {[file extension $f] eq ".gds"} {
    gds readonly true
    gds read $f
} else {
    addpath [file dirname $f]
}
load $top -silent
drc style drc(full)
select top cell
drc check
drc catchup
set n 0
set lines {}
foreach {why boxes} [drc listall why] {
    foreach b $boxes {
        incr n
        lappend lines "  $why @ [lmap v $b {format %.3f [expr {$v * 0.005}]}]"
    }
}
puts "DRC $top $n"
foreach l [lrange $lines 0 40] {puts $l}
quit -noprompt
