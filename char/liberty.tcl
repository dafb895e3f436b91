# liberty.tcl -- the Liberty characterizer (issue 4), on the one bench harness.
#
#   tclsh char/liberty.tcl cell CELLFILE NETLIST CORNER OUT.lib "CELL ..." DIR
#       one job: every arc of one cell at one corner, ONE ngspice session
#       (bench::charrun); writes the cell's Liberty group to OUT.lib and the
#       raw measurements to DIR/char_CORNER.dat; prints progress (cell k/n,
#       corner, point, arcs) and a summary table
#   tclsh char/liberty.tcl merge CORNER OUT.lib CELL.lib ...
#       the library: the kit's header form + the cell groups, in name order
#
# Table indices: the kit's for hd cells of the same drive (or2_1 / or2_2 in
# sky130_fd_sc_hd__tt_025C_1v80.lib), 7 slews x 7 loads. Number format is
# fixed (%.6f in ns, pF, pJ, nW): the merged files are compared byte for
# byte with the committed ones.

# (a variable of its own: check.tcl and verilog.tcl source this file and keep
# their own $here)
set _liberty_here [file dirname [file normalize [info script]]]
source [file join $_liberty_here bench.tcl]

namespace eval lib {
    variable corners {
        tt {name tt_025C_1v80 process 1.0}
        ss {name ss_100C_1v60 process 1.0}
    }
}

proc lib::f {v} { return [format %.6f $v] }
proc lib::row {l} { return "\"[join [lmap v $l {lib::f $v}] {, }]\"" }

# a 2-D table group: values[slew][load]
proc lib::table2 {ind kind tmpl slews loads vals} {
    set s "$ind$kind (\"$tmpl\") \{\n"
    append s "$ind    index_1([lib::row [lmap v $slews {expr {$v * 1e9}}]]);\n"
    append s "$ind    index_2([lib::row [lmap v $loads {expr {$v * 1e12}}]]);\n"
    set rows [lmap r $vals {lib::row $r}]
    append s "$ind    values([join $rows ", \\\n$ind        "]);\n"
    append s "$ind\}\n"
    return $s
}
proc lib::table1 {ind kind tmpl slews vals} {
    set s "$ind$kind (\"$tmpl\") \{\n"
    append s "$ind    index_1([lib::row [lmap v $slews {expr {$v * 1e9}}]]);\n"
    append s "$ind    values([lib::row $vals]);\n"
    append s "$ind\}\n"
    return $s
}

# the 'when' of a state: every input, and Y when the gate holds state
proc lib::when {spec high y} {
    set t {}
    foreach p [ncl::inputs $spec] {lappend t [expr {$p in $high ? $p : "!$p"}]}
    if {[ncl::hysteretic $spec]} {lappend t [expr {$y ? "Y" : "!Y"}]}
    return [join $t &]
}

# statetable rows: every input combination -> H (set), L (NULL), N (hold)
proc lib::statetable {spec} {
    set rows {}
    foreach r [ncl::table $spec] {
        lassign $r bits nx
        set nx [dict get {1 H 0 L hold N} $nx]
        lappend rows "[join [lmap b $bits {expr {$b ? "H" : "L"}}] { }] : - : $nx"
    }
    return [join $rows ,]
}

proc lib::cellgroup {spec corner grid data} {
    lassign $grid slews loads
    set name [dict get $spec name]
    set ins [ncl::inputs $spec]
    set ns [llength $slews]
    set nl [llength $loads]
    set tmpl del_1_${ns}_$nl
    set vdd [dict get [bench::corner $corner] vdd]
    set I "        "
    set s "    cell (\"$name\") \{\n"
    # leakage per state, in nW
    set sum 0
    set n 0
    foreach k [lsort -dictionary [lmap x [dict keys $data leak,*] {string range $x 5 end}]] {
        lassign [dict get $data leak,$k] high y w
        append s "$I" "leakage_power () \{\n$I    value : [lib::f [expr {$w * 1e9}]];\n$I    when : \"[lib::when $spec $high $y]\";\n$I\}\n"
        set sum [expr {$sum + $w * 1e9}]
        incr n
    }
    append s "${I}area : [format %.10f [expr {[dict get $spec sites] * 0.46 * 2.72}]];\n"
    append s "${I}cell_footprint : \"$name\";\n"
    append s "${I}cell_leakage_power : [lib::f [expr {$sum / $n}]];\n"
    foreach {pg t extra} {VGND primary_ground {related_bias_pin : "VNB";} VNB pwell {physical_connection : "device_layer";}
                          VPB nwell {physical_connection : "device_layer";} VPWR primary_power {related_bias_pin : "VPB";}} {
        append s "${I}pg_pin (\"$pg\") \{\n$I    pg_type : \"$t\";\n$I    $extra\n$I    voltage_name : \"$pg\";\n$I\}\n"
    }
    set mid [expr {$ns / 2}]
    foreach p $ins {
        lassign [dict get $data arc,$p,$mid,0] - - - - - - cr cf
        append s "${I}pin (\"$p\") \{\n"
        append s "$I    capacitance : [lib::f [expr {max($cr, $cf) * 1e12}]];\n"
        append s "$I    clock : \"false\";\n$I    direction : \"input\";\n"
        append s "$I    fall_capacitance : [lib::f [expr {$cf * 1e12}]];\n"
        if {[dict exists $data nonsw,$p,0]} {
            set er {}
            set ef {}
            for {set i 0} {$i < $ns} {incr i} {
                lassign [dict get $data nonsw,$p,$i] a b
                lappend er [expr {$a * 1e12}]
                lappend ef [expr {$b * 1e12}]
            }
            append s "$I    internal_power () \{\n"
            append s [lib::table1 "$I        " fall_power power_inputs_1 $slews $ef]
            append s [lib::table1 "$I        " rise_power power_inputs_1 $slews $er]
            append s "$I    \}\n"
        }
        append s "$I    max_transition : 1.500000;\n"
        append s "$I    related_ground_pin : \"VGND\";\n$I    related_power_pin : \"VPWR\";\n"
        append s "$I    rise_capacitance : [lib::f [expr {$cr * 1e12}]];\n"
        append s "$I\}\n"
    }
    # output
    append s "${I}pin (\"Y\") \{\n$I    direction : \"output\";\n"
    if {[ncl::hysteretic $spec]} {
        append s "$I    state_function : \"IQ\";\n"
    } else {
        set terms [lmap t [ncl::minterms $spec] {string cat "(" [join $t &] ")"}]
        append s "$I    function : \"[join $terms { | }]\";\n"
    }
    set maxtr 0
    foreach p $ins {
        append s "$I    internal_power () \{\n"
        foreach {kind col} {fall_power 5 rise_power 4} {
            set v {}
            for {set i 0} {$i < $ns} {incr i} {
                set r {}
                for {set j 0} {$j < $nl} {incr j} {lappend r [expr {[lindex [dict get $data arc,$p,$i,$j] $col] * 1e12}]}
                lappend v $r
            }
            append s [lib::table2 "$I        " $kind power_outputs_1 $slews $loads $v]
            if {$kind eq "fall_power"} {append s "$I        related_pin : \"$p\";\n"}
        }
        append s "$I    \}\n"
    }
    append s "$I    max_capacitance : [lib::f [expr {[lindex $loads end] * 1e12}]];\n"
    set tabs {}
    foreach p $ins {
        set g "$I    timing () \{\n"
        foreach {kind col} {cell_fall 2 cell_rise 0 fall_transition 3 rise_transition 1} {
            set v {}
            for {set i 0} {$i < $ns} {incr i} {
                set r {}
                for {set j 0} {$j < $nl} {incr j} {
                    set x [expr {[lindex [dict get $data arc,$p,$i,$j] $col] * 1e9}]
                    if {$col & 1} {set maxtr [expr {max($maxtr, $x)}]}
                    lappend r $x
                }
                lappend v $r
            }
            append g [lib::table2 "$I        " $kind $tmpl $slews $loads $v]
            if {$kind eq "fall_transition"} {append g "$I        related_pin : \"$p\";\n"}
        }
        append g "$I        timing_sense : \"positive_unate\";\n$I        timing_type : \"combinational\";\n$I    \}\n"
        append tabs $g
    }
    append s "$I    max_transition : [lib::f $maxtr];\n"
    append s "$I    power_down_function : \"(!VPWR + VGND)\";\n"
    append s "$I    related_ground_pin : \"VGND\";\n$I    related_power_pin : \"VPWR\";\n"
    append s $tabs
    append s "$I\}\n"
    if {[ncl::hysteretic $spec]} {
        append s "${I}pin (\"IQ\") \{\n$I    direction : \"internal\";\n$I    internal_node : \"IQ\";\n"
        append s "$I    related_ground_pin : \"VGND\";\n$I    related_power_pin : \"VPWR\";\n$I\}\n"
        append s "${I}statetable (\"[join $ins { }]\", \"IQ\") \{\n$I    table : \"[lib::statetable $spec]\";\n$I\}\n"
    }
    append s "    \}\n"
    return $s
}

proc lib::header {corner grids} {
    variable corners
    set c [bench::corner $corner]
    set cn [dict get $corners $corner name]
    set vdd [format %.6f [dict get $c vdd]]
    set s "library (\"sky130_eh_sc_hd__$cn\") \{\n"
    append s "    /* ever-hold NCL threshold gates with hysteresis; generated by char/liberty.tcl\n"
    append s "       from ngspice runs of the R+C extracted cells (bench.tcl). */\n"
    append s "    technology(\"cmos\");\n    delay_model : \"table_lookup\";\n    bus_naming_style : \"%s\[%d\]\";\n"
    append s "    time_unit : \"1ns\";\n    voltage_unit : \"1V\";\n    leakage_power_unit : \"1nW\";\n"
    append s "    current_unit : \"1mA\";\n    pulling_resistance_unit : \"1kohm\";\n"
    append s "    capacitive_load_unit(1.0000000000, \"pf\");\n    revision : 1.0000000000;\n"
    append s "    default_cell_leakage_power : 0.0000000000;\n    default_fanout_load : 1.0000000000;\n"
    append s "    default_inout_pin_cap : 0.0000000000;\n    default_input_pin_cap : 0.0000000000;\n"
    append s "    default_max_transition : 1.5000000000;\n    default_output_pin_cap : 0.0000000000;\n"
    append s "    default_leakage_power_density : 0.0000000000;\n"
    append s "    default_operating_conditions : \"$cn\";\n"
    append s "    operating_conditions (\"$cn\") \{\n        voltage : $vdd;\n        process : 1.0000000000;\n"
    append s "        temperature : [format %.6f [dict get $c temp]];\n        tree_type : \"balanced_tree\";\n    \}\n"
    # templates, one per table size in use
    set sizes {}
    foreach g $grids {
        lassign $g sl ld
        dict set sizes "[llength $sl] [llength $ld]" 1
    }
    set ns 0
    foreach sz [lsort [dict keys $sizes]] {
        lassign $sz a b
        set ns [expr {max($ns, $a)}]
        append s "    lu_table_template (\"del_1_${a}_$b\") \{\n        variable_1 : \"input_net_transition\";\n"
        append s "        variable_2 : \"total_output_net_capacitance\";\n"
        append s "        index_1(\"[join [lmap i [lrange {1 2 3 4 5 6 7 8 9} 0 $a-1] {set i}] {, }]\");\n"
        append s "        index_2(\"[join [lmap i [lrange {1 2 3 4 5 6 7 8 9} 0 $b-1] {set i}] {, }]\");\n    \}\n"
    }
    append s "    power_lut_template (\"power_inputs_1\") \{\n        variable_1 : \"input_transition_time\";\n"
    append s "        index_1(\"[join [lrange {1 2 3 4 5 6 7 8 9} 0 $ns-1] {, }]\");\n    \}\n"
    append s "    power_lut_template (\"power_outputs_1\") \{\n        variable_1 : \"input_transition_time\";\n"
    append s "        variable_2 : \"total_output_net_capacitance\";\n"
    append s "        index_1(\"[join [lrange {1 2 3 4 5 6 7 8 9} 0 $ns-1] {, }]\");\n"
    append s "        index_2(\"[join [lrange {1 2 3 4 5 6 7 8 9} 0 $ns-1] {, }]\");\n    \}\n"
    foreach {v x} [list VGND 0 VNB 0 VPB $vdd VPWR $vdd] {
        append s "    voltage_map(\"$v\", [format %.6f $x]);\n"
    }
    append s "    in_place_swap_mode : \"match_footprint\";\n"
    append s "    input_threshold_pct_fall : 50.000000000;\n    input_threshold_pct_rise : 50.000000000;\n"
    append s "    nom_process : 1.0000000000;\n    nom_temperature : [format %.6f [dict get $c temp]];\n"
    append s "    nom_voltage : $vdd;\n"
    append s "    output_threshold_pct_fall : 50.000000000;\n    output_threshold_pct_rise : 50.000000000;\n"
    append s "    slew_derate_from_library : 1.0000000000;\n"
    append s "    slew_lower_threshold_pct_fall : 20.000000000;\n    slew_lower_threshold_pct_rise : 20.000000000;\n"
    append s "    slew_upper_threshold_pct_fall : 80.000000000;\n    slew_upper_threshold_pct_rise : 80.000000000;\n"
    return $s
}

# the drive of a cell from its name (_1, _2)
proc lib::drive {name} {
    if {![regexp {_(\d+)$} $name -> d]} {error "$name: no drive suffix"}
    return $d
}

proc lib::write {f text} {
    set fh [open $f.tmp w]
    fconfigure $fh -translation lf
    puts -nonewline $fh $text
    close $fh
    file rename -force $f.tmp $f
}

# ---- reading (the checks, the Verilog writer) -------------------------------
# Liberty tables of one cell: dict kind -> {index_1 index_2 values} of the
# timing group of output Y related to input pin (the layout char/liberty.tcl
# writes: one group per line-broken block, braces balanced)
proc lib::group {text start} {
    # the text of the brace group that opens at or after start
    set o [string first "\{" $text $start]
    set depth 0
    for {set i $o} {$i < [string length $text]} {incr i} {
        set ch [string index $text $i]
        if {$ch eq "\{"} {incr depth} elseif {$ch eq "\}"} {incr depth -1; if {$depth == 0} break}
    }
    return [string range $text $o $i]
}
proc lib::tables {text cell pin} {
    set at [string first "cell (\"$cell\")" $text]
    if {$at < 0} {error "$cell not in the library"}
    set c [lib::group $text $at]
    set at [string first "pin (\"Y\")" $c]
    set y [lib::group $c $at]
    set from 0
    while {[set at [string first "timing ()" $y $from]] >= 0} {
        set g [lib::group $y $at]
        set from [expr {$at + 1}]
        if {![regexp "related_pin : \"$pin\";" $g]} continue
        set out {}
        foreach kind {cell_rise cell_fall rise_transition fall_transition} {
            if {![regexp "$kind \\(\"\[^\"\]*\"\\) \[\{\]\\s*index_1\\(\"(\[^\"\]*)\"\\);\\s*index_2\\(\"(\[^\"\]*)\"\\);\\s*values\\((\[^;\]*)\\);" $g -> a b v]} {
                error "$cell $pin: no $kind table"
            }
            set rows {}
            foreach {- r} [regexp -all -inline {"([^"]*)"} $v] {lappend rows [lmap x [split $r ,] {string trim $x}]}
            dict set out $kind [list [lmap x [split $a ,] {string trim $x}] [lmap x [split $b ,] {string trim $x}] $rows]
        }
        return $out
    }
    error "$cell: no timing group related to $pin"
}
# bilinear interpolation of a table {i1 i2 values} at (x, y) inside the grid
proc lib::bilinear {tab x y} {
    lassign $tab i1 i2 v
    for {set a 0} {$a < [llength $i1] - 2 && $x > [lindex $i1 [expr {$a + 1}]]} {incr a} {}
    for {set b 0} {$b < [llength $i2] - 2 && $y > [lindex $i2 [expr {$b + 1}]]} {incr b} {}
    set x0 [lindex $i1 $a]; set x1 [lindex $i1 [expr {$a + 1}]]
    set y0 [lindex $i2 $b]; set y1 [lindex $i2 [expr {$b + 1}]]
    set u [expr {($x - $x0) / ($x1 - $x0)}]
    set w [expr {($y - $y0) / ($y1 - $y0)}]
    set f00 [lindex $v $a $b]; set f01 [lindex $v $a [expr {$b + 1}]]
    set f10 [lindex $v [expr {$a + 1}] $b]; set f11 [lindex $v [expr {$a + 1}] [expr {$b + 1}]]
    return [expr {(1 - $u) * (1 - $w) * $f00 + (1 - $u) * $w * $f01 + $u * (1 - $w) * $f10 + $u * $w * $f11}]
}

# ---- main ------------------------------------------------------------------
if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    set mode [lindex $argv 0]
    switch $mode {
        cell {
            lassign $argv - cellfile netlist corner out all dir
            set spec [cellspec::load $cellfile]
            set name [dict get $spec name]
            set k [expr {[lsearch -exact $all $name] + 1}]
            set n [llength $all]
            set grid [bench::kitgrid [lib::drive $name]]
            set tag "\[cell $k/$n $name $corner\]"
            puts "$tag [llength [lindex $grid 0]]x[llength [lindex $grid 1]] grid (kit or2_[lib::drive $name] indices)"
            foreach a [bench::arcplan $spec] {
                set p [dict get $a pin]
                set pre [expr {[llength [dict get $a rise]] ? [join [dict get $a rise] ,] : "none"}]
                puts "$tag arc $p^ from {$pre}=1 Y=0 held; $p v as the last input high (Y=1 held)"
            }
            set t0 [clock milliseconds]
            set data [bench::charrun $corner $name [file normalize $netlist] $spec $grid $dir $tag]
            set secs [expr {([clock milliseconds] - $t0) / 1000.0}]
            lib::write [file join $dir char_$corner.dat] "$data\n"
            lib::write $out [lib::cellgroup $spec $corner $grid $data]
            # summary: per arc the delay range and the value at the kit's
            # middle point
            lassign $grid slews loads
            set ns [llength $slews]; set nl [llength $loads]
            puts [format "%-28s %-3s %-5s %10s %10s %10s %10s %9s %9s" cell crn arc "dly min" "dly mid" "dly max" "trn mid" "E mid" "Cin"]
            foreach p [ncl::inputs $spec] {
                foreach {e dc tc ec cc} {^ 0 1 4 6 v 2 3 5 7} {
                    set all {}
                    for {set i 0} {$i < $ns} {incr i} {for {set j 0} {$j < $nl} {incr j} {lappend all [lindex [dict get $data arc,$p,$i,$j] $dc]}}
                    set m [dict get $data arc,$p,[expr {$ns/2}],[expr {$nl/2}]]
                    puts [format "%-28s %-3s %-5s %8.1fps %8.1fps %8.1fps %8.1fps %7.2ffJ %7.2ffF" $name $corner $p$e \
                        [expr {[tcl::mathfunc::min {*}$all]*1e12}] [expr {[lindex $m $dc]*1e12}] [expr {[tcl::mathfunc::max {*}$all]*1e12}] \
                        [expr {[lindex $m $tc]*1e12}] [expr {[lindex $m $ec]*1e15}] [expr {[lindex [dict get $data arc,$p,[expr {$ns/2}],0] $cc]*1e15}]]
                }
            }
            puts "$tag done in [format %.1f $secs] s"
        }
        merge {
            lassign $argv - corner out
            set frags [lrange $argv 3 end]
            set grids {}
            set body ""
            foreach f [lsort $frags] {
                set fh [open $f]; append body [read $fh]; close $fh
                set nm [file rootname [file rootname [file tail $f]]]
                lappend grids [bench::kitgrid [lib::drive $nm]]
            }
            # the library nests one space a level (the cell groups are
            # written with four) and its number lists have no blank after
            # the commas: the committed files stay under 300 KB
            set text {}
            foreach l [split "[lib::header $corner $grids]\n$body\}" \n] {
                regexp {^( *)(.*)$} $l -> sp rest
                regsub -all {([0-9]), (?=[-0-9])} $rest {\1,} rest
                lappend text "[string repeat { } [expr {[string length $sp] / 4}]]$rest"
            }
            lib::write $out "[join $text \n]\n"
            # summary: per cell the job time and the delay span of its arcs
            puts [format "%-28s %-3s %5s %9s %9s %9s %10s" cell crn arcs "job s" "dly min" "dly max" "leak nW"]
            set tot 0
            foreach f [lsort $frags] {
                set nm [file rootname [file rootname [file tail $f]]]
                set log [file join [file dirname $f] liberty_$corner.log]
                set secs -
                if {[file exists $log]} {
                    set fh [open $log]; regexp {done in ([0-9.]+) s} [read $fh] -> secs; close $fh
                    if {$secs ne "-"} {set tot [expr {$tot + $secs}]}
                }
                set fh [open $f]; set g [read $fh]; close $fh
                set ds {}
                foreach {- v} [regexp -all -inline {cell_(?:rise|fall) \("[^"]*"\) \{\s*index_1\("[^"]*"\);\s*index_2\("[^"]*"\);\s*values\(([^;]*)\);} $g] {
                    lappend ds {*}[regexp -all -inline {[0-9]+\.[0-9]+} $v]
                }
                regexp {cell_leakage_power : ([0-9.]+);} $g -> lk
                puts [format "%-28s %-3s %5d %9s %7.1fps %7.1fps %10s" $nm $corner \
                    [regexp -all {timing \(\)} $g] $secs [expr {[tcl::mathfunc::min {*}$ds] * 1e3}] [expr {[tcl::mathfunc::max {*}$ds] * 1e3}] $lk]
            }
            puts "merged [llength $frags] cells into $out (sum of job times [format %.0f $tot] s)"
        }
        default {error "usage: liberty.tcl cell|merge ..."}
    }
}
