# check_netlist.tcl -- the stress block's netlist is what the issue asks for.
#   tclsh block/stress/check_netlist.tcl <res> <netlist.v> <our.lef> <kit.lef> [copies]
# Reads the structural Verilog (one module; named connections) and the cells'
# signal pins from the LEFs, and requires:
#   - every instance's cell is in a LEF, every connected pin is one of its pins;
#   - every cell of ours (each MACRO sky130_eh_sc_hd__* of our.lef) has
#     <copies> instances (default 4), and there are kit cells too;
#   - every INPUT pin of every instance is connected to a net with exactly one
#     driver (an instance OUTPUT or an input port); a CLOCK pin's driver is an
#     input port;
#   - every OUTPUT pin is connected, and its net loads an instance input or is
#     an output port; no net has two drivers; every port is used.
# Writes one verdict line to <res> (PASS ... / FAIL <reasons>), prints it,
# and the first 20 faults; exit 0 on PASS, 1 on FAIL, 2 on a bad input.
proc bad {msg} {puts stderr "check_netlist: $msg"; exit 2}
if {[llength $argv] < 4 || [llength $argv] > 5} {
    bad "usage: tclsh check_netlist.tcl <res> <netlist.v> <our.lef> <kit.lef> \[copies\]"
}
lassign $argv res vfile ourlef kitlef copies
if {$copies eq ""} {set copies 4}
file delete -force $res

# cell -> pin -> {dir use} for signal pins (power pins are not in the netlist)
proc read_lef {file} {
    if {![file readable $file]} {bad "LEF '$file' not found"}
    set fh [open $file]; set text [read $fh]; close $fh
    set cells {}
    set m ""; set p ""
    foreach l [split $text \n] {
        if {[regexp {^\s*MACRO\s+(\S+)} $l -> m]} {dict set cells $m {}; set p ""; continue}
        if {$m eq ""} continue
        if {[regexp {^\s*PIN\s+(\S+)} $l -> p]} {set d ""; set u SIGNAL; continue}
        if {$p ne ""} {
            if {[regexp {^\s*DIRECTION\s+(\S+)\s*;} $l -> d]} continue
            if {[regexp {^\s*USE\s+(\S+)\s*;} $l -> u]} continue
            if {[regexp {^\s*END\s+(\S+)\s*$} $l -> e] && $e eq $p} {
                if {$u in {SIGNAL CLOCK}} {dict set cells $m $p [list $d $u]}
                set p ""
            }
            continue
        }
        if {[regexp {^END\s+(\S+)\s*$} $l -> e] && $e eq $m} {set m ""}
    }
    return $cells
}
set lef [read_lef $ourlef]
set ours [lsearch -all -inline -glob [dict keys $lef] sky130_eh_sc_hd__*]
if {![llength $ours]} {bad "LEF '$ourlef' has no MACRO sky130_eh_sc_hd__*"}
set lef [dict merge [read_lef $kitlef] $lef]

if {![file readable $vfile]} {bad "netlist '$vfile' not found"}
set fh [open $vfile]; set text [read $fh]; close $fh
# comments out, then one statement per ';'
regsub -all {//[^\n]*} $text "" text
regsub -all {/\*.*?\*/} $text "" text
set text [string map {\n " " \t " "} $text]

set faults {}
proc fault {msg} {lappend ::faults $msg}

# ports: name -> dir, expanded to bits
set portdir {}
set nmod [regexp -all {\mmodule\M} $text]
if {$nmod != 1} {bad "'$vfile' has $nmod modules (one expected)"}
if {![regexp {\mmodule\s+(\S+)\s*\((.*?)\)\s*;(.*)\mendmodule\M} $text -> top hdr body]} {
    bad "'$vfile': no 'module NAME ( ... ); ... endmodule'"
}
foreach decl [split $hdr ,] {
    set decl [string trim $decl]
    if {[regexp {^(input|output)\s+(?:wire\s+)?(?:\[\s*(\d+)\s*:\s*(\d+)\s*\]\s*)?(\S+)$} $decl -> d hi lo n]} {
        set lastdir $d; set lasthi $hi; set lastlo $lo
    } elseif {[regexp {^(\S+)$} $decl -> n] && [info exists lastdir]} {
        set d $lastdir; set hi $lasthi; set lo $lastlo
    } else {
        bad "'$vfile': port declaration '$decl' not understood"
    }
    if {$hi eq ""} {
        dict set portdir $n $d
    } else {
        for {set k [expr {min($hi,$lo)}]} {$k <= max($hi,$lo)} {incr k} {dict set portdir "$n\[$k\]" $d}
    }
}

# instances
set count {}
set drivers {}   ;# net -> list of drivers
set loads {}     ;# net -> list of loads
set clockdrv {}  ;# clock-pin nets
set ninst 0
foreach st [split $body ";"] {
    set st [string trim $st]
    if {$st eq "" || [regexp {^(wire|assign)\M} $st]} {
        if {[string match assign* $st]} {fault "assign statement not supported: '$st'"}
        continue
    }
    if {![regexp {^(\S+)\s+(\S+)\s*\((.*)\)$} $st -> cell inst args]} {
        bad "'$vfile': statement '[string range $st 0 80]' not understood"
    }
    incr ninst
    dict incr count $cell
    if {![dict exists $lef $cell]} {fault "$inst: cell $cell is in no LEF"; continue}
    set pins [dict get $lef $cell]
    set seen {}
    foreach a [split $args ,] {
        set a [string trim $a]
        if {![regexp {^\.(\w+)\s*\((.*)\)$} $a -> pin net]} {bad "'$vfile': $inst connection '$a' not understood"}
        set net [string map {" " ""} $net]
        if {![dict exists $pins $pin]} {fault "$inst ($cell): no pin $pin in the LEF"; continue}
        if {[dict exists $seen $pin]} {fault "$inst: pin $pin connected twice"; continue}
        dict set seen $pin $net
    }
    dict for {pin du} $pins {
        lassign $du dir use
        set net [expr {[dict exists $seen $pin] ? [dict get $seen $pin] : ""}]
        if {$net eq ""} {
            fault "$inst ($cell): [string tolower $dir] pin $pin unconnected"
            continue
        }
        switch $dir {
            INPUT  {dict lappend loads $net $inst/$pin; if {$use eq "CLOCK"} {dict lappend clockdrv $net $inst/$pin}}
            OUTPUT {dict lappend drivers $net $inst/$pin}
            default {fault "$inst ($cell): pin $pin direction '$dir'"}
        }
    }
}
dict for {p d} $portdir {
    if {$d eq "input"} {dict lappend drivers $p "port $p"} else {dict lappend loads $p "port $p"}
}
dict for {net ls} $loads {
    if {![dict exists $drivers $net]} {fault "net $net (loads [join $ls {, }]) has no driver"}
}
dict for {net ds} $drivers {
    if {[llength $ds] > 1} {fault "net $net has [llength $ds] drivers: [join $ds {, }]"}
    if {![dict exists $loads $net]} {
        if {[string match port* [lindex $ds 0]]} {
            fault "input port $net drives nothing"
        } else {
            fault "output [lindex $ds 0] (net $net) loads nothing and is no output port"
        }
    }
}
dict for {net ps} $clockdrv {
    if {![dict exists $portdir $net] || [dict get $portdir $net] ne "input"} {
        fault "clock pins [join $ps {, }] on net $net, not driven by an input port"
    }
}
foreach c $ours {
    set n [expr {[dict exists $count $c] ? [dict get $count $c] : 0}]
    if {$n != $copies} {fault "$c: $n instances ($copies required)"}
}
set nkit 0
dict for {c n} $count {if {$c ni $ours} {incr nkit $n}}
if {!$nkit} {fault "no kit cell instances"}

set nours [expr {$ninst - $nkit}]
source [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] tcl verdict.tcl]
if {[llength $faults]} {
    foreach f [lrange $faults 0 19] {puts "  $f"}
    verdict::write $res 0 stress-netlist $top "[llength $faults] faults: [lindex $faults 0]"
} else {
    verdict::write $res 1 stress-netlist $top "$ninst instances ($nours of ours: [llength $ours] cells x $copies, $nkit kit),\
 [dict size $drivers] nets, every input driven, every output loaded or a port"
}
exit [expr {[llength $faults] ? 1 : 0}]
