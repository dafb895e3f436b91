# gen.tcl -- the dense stress block's structural netlist (issue 13).
#   tclsh block/stress/gen.tcl <our.lef> <kit.lef> <out.v> [seed]
#     our.lef  the merged library LEF (build/sky130_eh_sc_hd.lef): every MACRO
#              sky130_eh_sc_hd__* is one of our cells
#     kit.lef  the platform's kit LEF (sky130_fd_sc_hd_merged.lef): pins and
#              directions of the kit cells below
#     out.v    the netlist (module 'stress'), written whole or not at all
#     seed     the generator's seed (default 13)
#
# COPIES instances of every cell of ours and of each kit cell in KITCELLS, in
# an order shuffled by a 32-bit LCG written here (the output does not depend
# on Tcl's rand). Pins and directions come from the LEFs: every INPUT signal
# pin is driven, in the shuffled order, by the output of an earlier instance
# (at most MAXFO loads per output, preferring outputs that load nothing yet)
# or by a primary input pi[k] (every port is used before one drives twice);
# a CLOCK pin is driven by the port clk. The netlist has no loop. An output
# that loads nothing is a primary output po[k]. Same inputs, same bytes.
set COPIES   4
set KITCELLS {inv_1 nand2_1 nor2_1 a21oi_1 buf_1 dfxtp_1}
set KITLIB   sky130_fd_sc_hd
set OURLIB   sky130_eh_sc_hd
set NPI      16
set MAXFO    4
# one input pin in PORTPCT % is driven by a primary input (while earlier
# outputs are available)
set PORTPCT  20

proc fail {msg} {puts stderr "gen.tcl: $msg"; exit 2}

# ---- LCG (Numerical Recipes constants, modulo 2^32) ----------------------------
set lcg 0
proc lcg_seed {s} {set ::lcg [expr {$s & 0xFFFFFFFF}]}
# a number in 0..n-1 from the state's upper 16 bits
proc rnd {n} {
    set ::lcg [expr {(1664525 * $::lcg + 1013904223) & 0xFFFFFFFF}]
    expr {($::lcg >> 16) % $n}
}
proc shuffle {l} {
    for {set i [expr {[llength $l] - 1}]} {$i > 0} {incr i -1} {
        set j [rnd [expr {$i + 1}]]
        set t [lindex $l $i]
        lset l $i [lindex $l $j]
        lset l $j $t
    }
    return $l
}

# ---- LEF: macro -> ordered list of {pin direction use} (signal pins) ---------
proc read_lef {file} {
    if {![file readable $file]} {fail "LEF '$file' not found"}
    set fh [open $file]; set text [read $fh]; close $fh
    set macros {}
    set order {}
    set m ""; set p ""
    foreach l [split $text \n] {
        if {[regexp {^\s*MACRO\s+(\S+)} $l -> m]} {
            lappend order $m
            dict set macros $m {}
            set p ""
            continue
        }
        if {$m eq ""} continue
        if {[regexp {^\s*PIN\s+(\S+)} $l -> p]} {
            set dir($m,$p) ""; set use($m,$p) SIGNAL
            continue
        }
        if {$p ne ""} {
            if {[regexp {^\s*DIRECTION\s+(\S+)\s*;} $l -> v]} {set dir($m,$p) $v; continue}
            if {[regexp {^\s*USE\s+(\S+)\s*;} $l -> v]} {set use($m,$p) $v; continue}
            if {[regexp "^\\s*END\\s+[string map {\[ \\\[ \] \\\]} $p]\\s*\$" $l]} {
                if {$use($m,$p) in {SIGNAL CLOCK}} {
                    if {$dir($m,$p) ni {INPUT OUTPUT}} {
                        fail "LEF '$file': $m pin $p has direction '$dir($m,$p)' (INPUT or OUTPUT expected)"
                    }
                    dict lappend macros $m [list $p $dir($m,$p) $use($m,$p)]
                }
                set p ""
                continue
            }
        }
        if {[regexp "^END\\s+$m\\s*\$" $l]} {set m ""}
    }
    return [list $order $macros]
}

if {[llength $argv] < 3 || [llength $argv] > 4} {
    puts stderr "usage: tclsh gen.tcl <our.lef> <kit.lef> <out.v> \[seed\]"; exit 2
}
lassign $argv ourlef kitlef out seed
if {$seed eq ""} {set seed 13}
if {![string is integer -strict $seed] || $seed < 0} {fail "seed '$seed' is not a non-negative integer"}

lassign [read_lef $ourlef] ourorder ourmacros
set ours [lsearch -all -inline -glob $ourorder ${OURLIB}__*]
if {![llength $ours]} {fail "LEF '$ourlef' has no MACRO ${OURLIB}__*"}
lassign [read_lef $kitlef] kitorder kitmacros
set cells $ours
set pins [dict filter $ourmacros script {k v} {expr {$k in $ours}}]
foreach k $KITCELLS {
    set c ${KITLIB}__$k
    if {![dict exists $kitmacros $c]} {fail "LEF '$kitlef' has no MACRO $c"}
    lappend cells $c
    dict set pins $c [dict get $kitmacros $c]
}
foreach c $cells {
    set no 0; set ni 0
    foreach p [dict get $pins $c] {
        if {[lindex $p 1] eq "OUTPUT"} {incr no} else {incr ni}
    }
    if {!$no || !$ni} {fail "$c has $ni input and $no output signal pins in its LEF"}
}

# ---- instances in a shuffled order ----------------------------------------------
lcg_seed $seed
set insts {}
foreach c $cells {
    for {set k 0} {$k < $COPIES} {incr k} {lappend insts $c}
}
set insts [shuffle $insts]

# ---- connections ---------------------------------------------------------------
# outs: earlier outputs as {net} in order; fo(net): loads so far
set outs {}
set portuse [lrepeat $NPI 0]
set nextport 0
set conn {}
set i 0
foreach c $insts {
    set name [format "u%03d_%s" $i [regsub {^sky130_[a-z]+_sc_hd__} $c ""]]
    set here {}
    set pc {}
    foreach p [dict get $pins $c] {
        lassign $p pin dir use
        if {$dir eq "OUTPUT"} continue
        if {$use eq "CLOCK"} {lappend pc $pin clk; continue}
        # earlier outputs with room, not yet on this instance
        set free {}; set unloaded {}
        foreach n $outs {
            if {$fo($n) < $MAXFO && $n ni $here} {
                lappend free $n
                if {$fo($n) == 0} {lappend unloaded $n}
            }
        }
        if {![llength $free] || [rnd 100] < $PORTPCT} {
            if {$nextport < $NPI} {
                set k $nextport; incr nextport
            } else {
                set k [rnd $NPI]
            }
            set net "pi\[$k\]"
            lset portuse $k [expr {[lindex $portuse $k] + 1}]
        } else {
            set from [expr {[llength $unloaded] && [rnd 2] ? $unloaded : $free}]
            set net [lindex $from [rnd [llength $from]]]
            incr fo($net)
        }
        lappend here $net
        lappend pc $pin $net
    }
    foreach p [dict get $pins $c] {
        lassign $p pin dir
        if {$dir ne "OUTPUT"} continue
        set net [format "n%03d_%s" $i $pin]
        set fo($net) 0
        lappend outs $net
        lappend pc $pin $net
    }
    lappend conn $name $c $pc
    incr i
}
if {$nextport < $NPI} {fail "only $nextport of $NPI primary inputs are used: lower NPI"}
# outputs that load nothing are primary outputs
set po {}
foreach n $outs {
    if {$fo($n) == 0} {
        set pn "po\[[dict size $po]\]"
        dict set po $n $pn
    }
}
set npo [dict size $po]

# ---- write -----------------------------------------------------------------
set ninst [llength $insts]
set lines {}
lappend lines "// stress -- the dense stress block (issue 13), generated by block/stress/gen.tcl"
lappend lines "// (seed $seed; do not edit: regenerate). $COPIES instances of each of our [llength $ours] cells and of"
lappend lines "// the kit cells [join $KITCELLS {, }]: $ninst instances; every input driven by an"
lappend lines "// earlier instance's output (at most $MAXFO loads) or a primary input, every clock by"
lappend lines "// clk, every output that loads nothing is a primary output. No loop."
lappend lines "module stress ("
lappend lines "    input         clk,"
if {$npo} {
    lappend lines "    input  \[[expr {$NPI - 1}]:0\] pi,"
    lappend lines "    output \[[expr {$npo - 1}]:0\] po"
} else {
    lappend lines "    input  \[[expr {$NPI - 1}]:0\] pi"
}
lappend lines ");"
set wires {}
foreach n $outs {if {![dict exists $po $n]} {lappend wires $n}}
for {set k 0} {$k < [llength $wires]} {incr k 8} {
    lappend lines "    wire [join [lrange $wires $k [expr {$k + 7}]] {, }];"
}
foreach {name c pc} $conn {
    set args {}
    foreach {pin net} $pc {
        if {[dict exists $po $net]} {set net [dict get $po $net]}
        lappend args ".$pin\($net\)"
    }
    lappend lines "    $c $name ([join $args {, }]);"
}
lappend lines "endmodule"

set tmp $out.tmp[pid]
if {[catch {
    set fh [open $tmp w]
    fconfigure $fh -translation lf
    puts $fh [join $lines \n]
    close $fh
    file rename -force $tmp $out
} msg]} {
    file delete -force $tmp
    fail "cannot write '$out': $msg"
}
set hist {}
foreach n $outs {dict incr hist $fo($n)}
puts "stress: $ninst instances ([llength $ours] cells of ours x $COPIES, [llength $KITCELLS] kit cells x $COPIES),\
 [llength $outs] output nets, $NPI primary inputs (loads [join $portuse /]), $npo primary outputs,\
 loads per output: [join [lmap k [lsort -integer [dict keys $hist]] {format %d:%d $k [dict get $hist $k]}] { }] -> $out"
