# verilog.tcl -- Verilog model of a cell from its cell file.
#   tclsh tcl/verilog.tcl OUT.v CELLFILE ...   (one file per call: the models
#   of all given cells, in cell-name order; the library file is the same call
#   with every cell)
#
# The model encodes set and hold: a latch-style state q that is set when the
# set function is true, cleared when every input is 0 (NULL), held otherwise.
# Ports follow the kit: `ifdef USE_POWER_PINS adds VPWR VGND VPB VNB.
# Specify delays come from the committed tt Liberty (placeholders 0 for a cell
# not in it, said in the file).

set here [file dirname [file normalize [info script]]]
source [file join $here cellspec.tcl]
source [file join $here ncl.tcl]

# the committed tt Liberty (if it holds the cell): per input "rise, fall" in
# ns at the 4th slew and 4th load of the tables
set ttlib sky130_eh_sc_hd__tt_025C_1v80.lib
set libtext ""
if {[file exists [file join $here .. lib $ttlib]]} {
    source [file join $here .. char liberty.tcl]
    set fh [open [file join $here .. lib $ttlib]]; set libtext [read $fh]; close $fh
}
proc libdelays {name ins} {
    global libtext
    if {$libtext eq "" || [string first "cell (\"$name\")" $libtext] < 0} {return ""}
    set d {}
    foreach p $ins {
        set t [lib::tables $libtext $name $p]
        set r [lindex [dict get $t cell_rise] 2 3 3]
        set f [lindex [dict get $t cell_fall] 2 3 3]
        dict set d $p [format "%.3f, %.3f" $r $f]
    }
    return $d
}

proc vmodel {spec} {
    set name [dict get $spec name]
    set ins [ncl::inputs $spec]
    set terms {}
    foreach t [ncl::minterms $spec] {lappend terms "([join $t { & }])"}
    set setx [join $terms " | "]
    set nullx "~([join $ins { | }])"
    set v ""
    append v "// $name -- [ncl::describe $spec]\n"
    append v "// Generated from cells/$name/$name.tcl by tcl/verilog.tcl.\n"
    append v "module $name (\n"
    append v "`ifdef USE_POWER_PINS\n    /* verilator lint_off UNUSEDSIGNAL */\n    input  VPWR,\n    input  VGND,\n    input  VPB,\n    input  VNB,\n    /* verilator lint_on UNUSEDSIGNAL */\n`endif\n"
    foreach p $ins {append v "    input  $p,\n"}
    append v "    output Y\n);\n"
    append v "    wire set_ = $setx;\n"
    append v "    wire null_ = $nullx;\n"
    append v "    reg  q;\n"
    append v "    // state: set by the set function, cleared by NULL, held otherwise\n"
    append v "    /* verilator lint_off LATCH */\n"
    append v "    always @(*) begin\n"
    append v "        if (set_) q = 1'b1;\n"
    append v "        else if (null_) q = 1'b0;\n"
    append v "    end\n"
    append v "    /* verilator lint_on LATCH */\n"
    append v "    assign Y = q;\n"
    set d [libdelays $name $ins]
    if {$d eq ""} {
        append v "    // PLACEHOLDER delays (0 ns): $name is not in the tt Liberty yet\n"
    } else {
        append v "    // delays (rise, fall) from lib/$::ttlib: cell_rise/cell_fall at the\n"
        append v "    // tables' 4th slew and 4th load\n"
    }
    append v "    /* verilator lint_off SPECIFYIGN */\n    specify\n"
    foreach p $ins {
        if {$d eq ""} {
            append v "        ($p => Y) = (0.0, 0.0);\n"
        } else {
            append v "        ($p => Y) = ([dict get $d $p]);\n"
        }
    }
    append v "    endspecify\n    /* verilator lint_on SPECIFYIGN */\n"
    append v "endmodule\n"
    return $v
}

lassign $argv out
set files [lrange $argv 1 end]
set specs {}
foreach f $files {
    set s [cellspec::load $f]
    dict set specs [dict get $s name] $s
}
set text "// sky130_eh_sc_hd -- Verilog models (NCL threshold gates with hysteresis)\n"
append text "`timescale 1ns / 1ps\n`default_nettype none\n\n"
foreach n [lsort [dict keys $specs]] {
    append text [vmodel [dict get $specs $n]] "\n"
}
append text "`default_nettype wire\n"
set fh [open $out.tmp w]
puts -nonewline $fh $text
close $fh
file rename -force $out.tmp $out
