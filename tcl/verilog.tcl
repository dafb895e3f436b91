# verilog.tcl -- Verilog model of a cell from its cell file.
#   tclsh tcl/verilog.tcl OUT.v CELLFILE ...   (one file per call: the models
#   of all given cells, in cell-name order; the library file is the same call
#   with every cell)
#
# The model encodes set and hold: a latch-style state q that is set when the
# set function is true, cleared when every input is 0 (NULL), held otherwise.
# Ports follow the kit: `ifdef USE_POWER_PINS adds VPWR VGND VPB VNB.
# Specify delays are placeholders (0) until the Liberty exists: said in the file.

set here [file dirname [file normalize [info script]]]
source [file join $here cellspec.tcl]
source [file join $here ncl.tcl]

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
    append v "    // PLACEHOLDER delays (0 ns): replaced by the tt Liberty's once characterised\n"
    append v "    /* verilator lint_off SPECIFYIGN */\n    specify\n"
    foreach p $ins {append v "        ($p => Y) = (0.0, 0.0);\n"}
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
