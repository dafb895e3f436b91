# extract.tcl -- Magic extraction of one cell (env EH_MAG, EH_TOP, EH_OUT, EH_MODE):
#   EH_MODE lvs : device netlist for netgen (ext2spice lvs)
#   EH_MODE c   : with parasitic capacitance to ground and coupling
#   EH_MODE rc  : with extracted resistance too (extresist)
set f [file normalize $env(EH_MAG)]
set top $env(EH_TOP)
set out [file normalize $env(EH_OUT)]
set mode $env(EH_MODE)
set wd [file dirname $out]
file mkdir $wd
cd $wd
if {[file extension $f] eq ".gds"} {
    gds readonly true
    gds read $f
} else {
    addpath [file dirname [file normalize $f]]
}
load $top -silent
select top cell
set tag [file rootname [file tail $out]]
extract path $wd/$tag.ext.d
file mkdir $wd/$tag.ext.d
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
ext2spice -p $wd/$tag.ext.d -o $out
quit -noprompt
