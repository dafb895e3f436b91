# proof.tcl -- the one-session proof: every NCL gate, extracted with parasitic
# R and C, walked in ONE ngspice session per corner (models loaded once) through
# ncl::walk, and the same stimulus run through the Verilog models in iverilog;
# the held state of every gate at every step must agree.
#
#   tclsh char/proof.tcl OUTDIR LIB.v CORNER[,CORNER] CELLFILE=NETLIST ...
#
# Writes OUTDIR/proof-<corner>.res per corner (PASS/FAIL lines as the other
# checks) and prints a table gate x corner x steps x result.

set here [file dirname [file normalize [info script]]]
source [file join $here bench.tcl]

lassign $argv outdir libv corners
set cells {}
foreach a [lrange $argv 3 end] {
    lassign [split $a =] cf nl
    set spec [cellspec::load $cf]
    lappend cells [list [dict get $spec name] [file normalize $nl] $spec]
}
file mkdir $outdir

# ---- Verilog: one iverilog run, every gate, the same walk -----------------
proc verilog_walk {cells libv dir} {
    set tb "`timescale 1ns/1ps\nmodule proof_tb;\n"
    set i 0
    foreach c $cells {
        lassign $c name nl spec
        incr i
        set conn {}
        foreach p [ncl::inputs $spec] {
            append tb "    reg ${p}_$i = 1'b0;\n"
            lappend conn ".$p\(${p}_$i\)"
        }
        append tb "    wire Y_$i;\n    $name u$i ([join $conn {, }], .Y(Y_$i));\n"
    }
    append tb "    initial begin\n"
    set i 0
    foreach c $cells {
        lassign $c name nl spec
        incr i
        set k 0
        foreach st [ncl::walk $spec] {
            set assigns {}
            dict for {p v} [lindex $st 0] {lappend assigns "${p}_$i = 1'b$v;"}
            append tb "        [join $assigns { }] #1 \$display(\"V $i $k %b\", Y_$i);\n"
            incr k
        }
    }
    append tb "        \$finish;\n    end\nendmodule\n"
    set f [file join $dir proof_tb.v]
    set fh [open $f w]; puts -nonewline $fh $tb; close $fh
    exec iverilog -g2012 -o [file join $dir proof_tb.vvp] $libv $f
    set out [exec vvp -n [file join $dir proof_tb.vvp]]
    set res {}
    foreach {- i k v} [regexp -all -inline -line {^V (\d+) (\d+) (\S+)$} $out] {
        dict set res $i $k $v
    }
    return $res
}

set t0 [clock milliseconds]
set vres [verilog_walk $cells $libv $outdir]
set tv [expr {([clock milliseconds] - $t0) / 1000.0}]
puts [format "iverilog: %d gates walked in %.1f s" [llength $cells] $tv]

set rows {}
foreach corner [split $corners ,] {
    set vdd [dict get [bench::corner $corner] vdd]
    set t0 [clock milliseconds]
    set deck [file join $outdir proof_$corner.sp]
    set plan [bench::walkdeck $corner $cells $deck]
    set sres [bench::run $deck]
    set ts [expr {([clock milliseconds] - $t0) / 1000.0}]
    set fails {}
    dict for {name l} [bench::samples $plan $sres $vdd] {
        set i [dict get $plan $name index]
        set bad 0
        foreach s $l {
            lassign $s k vals exp got
            set vv [expr {[dict exists $vres $i $k] ? [dict get $vres $i $k] : "none"}]
            if {$got ne $vv} {
                incr bad
                lappend fails "$name $corner step $k inputs [bench::fmtvals $vals]: spice $got, verilog $vv"
            }
        }
        lappend rows [list $name $corner [llength $l] [expr {$bad ? "FAIL ($bad)" : "agree"}]]
    }
    foreach f [lrange $fails 0 19] {puts "  DISAGREE $f"}
    set ok [expr {[llength $fails] == 0}]
    set fh [open [file join $outdir proof-$corner.res] w]
    puts $fh "[expr {$ok ? "PASS" : "FAIL"}] proof $corner [llength $cells] gates, [llength $fails] disagreements, ngspice [format %.1f $ts] s (one session)"
    close $fh
    puts [format "ngspice %s: one session, %d gates, %.1f s" $corner [llength $cells] $ts]
}
puts ""
puts [format "%-28s %-6s %6s  %s" gate corner steps result]
foreach r $rows {puts [format "%-28s %-6s %6d  %s" {*}$r]}
