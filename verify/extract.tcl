# extract.tcl -- Magic extraction of one cell (env EH_MAG, EH_TOP, EH_OUT, EH_MODE):
#   EH_MODE lvs : device netlist for netgen (ext2spice lvs)
#   EH_MODE c   : with parasitic capacitance to ground and coupling
#   EH_MODE rc  : with extracted resistance too (extresist)
set f [file normalize $env(EH_MAG)]
set top $env(EH_TOP)
set out [file normalize $env(EH_OUT)]
set mode $env(EH_MODE)
# Magic's extresist numbers the sub-nodes (.t1, .n0 ...) in an order that
# follows its memory layout, and that moved with the length of the folder
# paths it was given (the same layout extracted under /tmp/ci/build and
# /work/main/build gave two numberings, and ngspice's results moved in the
# 6th digit). So Magic works in a scratch folder of fixed name length, on a
# copy of the layout, with relative names only; the netlist is copied out.
file mkdir [file dirname $out]
set scratch [exec mktemp -d /tmp/eh-extract.XXXXXXXXXX]
file copy $f [file join $scratch [file tail $f]]
cd $scratch
if {[file extension $f] eq ".gds"} {
    gds readonly true
    gds read [file tail $f]
}
load $top -silent
select top cell
extract path ext
file mkdir ext
if {$mode eq "rc"} {
    extract do resistance
}
extract all
switch $mode {
    lvs {
        ext2spice lvs
    }
    c {
        ext2spice lvs
        ext2spice cthresh 0
        ext2spice rthresh 0
    }
    rc {
        extresist all
        ext2spice lvs
        ext2spice cthresh 0
        ext2spice rthresh 0
        ext2spice extresist on
    }
}
ext2spice -p ext -o out.spice
file copy -force out.spice $out
cd /
file delete -force $scratch

# Canonical order of the parasitic netlists: Magic writes the same devices,
# resistors and capacitors in an order that changes from run to run (hash
# order: the coupling capacitors of two builds of one layout came out
# permuted), and ngspice's matrix follows the order, so the characterization
# moved in its last printed digit. Sort each kind by its text after the
# name (a two-terminal R or C with its nodes sorted), then renumber.
proc canonical {file} {
    set fh [open $file]
    set lines [split [read $fh] \n]
    close $fh
    set head {}
    set tail {}
    set body {}
    set in 0
    foreach l $lines {
        if {!$in} {
            lappend head $l
            if {[string match -nocase .subckt* $l]} {set in 1}
        } elseif {$in == 1 && [string match -nocase .ends* $l]} {
            set in 2
            lappend tail $l
        } elseif {$in == 2} {
            lappend tail $l
        } elseif {[string trim $l] ne ""} {
            lappend body $l
        }
    }
    set out $head
    foreach kind {X R C} {
        set keyed {}
        foreach l $body {
            if {[string toupper [string index $l 0]] ne $kind} continue
            set f [lrange $l 1 end]
            if {$kind ne "X"} {set f [concat [lsort [lrange $f 0 1]] [lrange $f 2 end]]}
            lappend keyed $f
        }
        set n 0
        foreach f [lsort -unique $keyed] {lappend out "$kind$n [join $f { }]"; incr n}
        if {$n != [llength $keyed]} {error "$file: $kind lines repeat"}
    }
    foreach l $body {
        if {[string toupper [string index $l 0]] ni {X R C}} {error "$file: unexpected line '$l'"}
    }
    set fh [open $file w]
    puts -nonewline $fh [join [concat $out $tail] \n]
    close $fh
}
if {$mode ne "lvs"} {canonical $out}
quit -noprompt
