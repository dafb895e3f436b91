# spec_test.tcl -- the block's timing constraints (SDC) and corner table
# against the spec of issue 13.
#
#   tclsh block/spec_test.tcl RESFILE sdc=block/ncl_add4.sdc corners=block/corners.txt \
#         [root=<repository root>] [pdk=<PDK_ROOT>]
#
# The spec is stated once, below. The test
#   - runs the SDC in an interpreter that knows only the spec's commands, so
#     any other command (set_load, set_false_path, set_units, Tcl) stops it
#     with the file and line; then every spec item must be there exactly once
#     with its value, and every command must be a spec item;
#   - reads the corner table (block/signoff/corners.tcl): the spec's corners,
#     no other, each with the spec's files and parasitics;
#   - reads the header of every Liberty file the table names and checks that
#     the file is of the line's corner: library name, nom_process,
#     nom_temperature, nom_voltage, default_operating_conditions and that
#     operating_conditions group, and the units the SDC's numbers are in
#     (ns, pF). A file whose name lies is caught by what it says inside.
# Writes RESFILE with one line "PASS|FAIL block-spec ncl_add4 <detail>"
# (as verify/check.tcl's verdict does); exit 0 PASS, 1 FAIL, 2 bad arguments.

set here [file dirname [file normalize [info script]]]
source [file join $here signoff corners.tcl]

# ---- the spec (issue 13) ------------------------------------------------------
# clock: virtual (no port); io_delay: input and output delay on every port;
# limits: the sky130hd limits OpenLane uses (ns, pF, count), on the design;
# derate: set_timing_derate of cell and net delays; units: of every Liberty
# file, so that the SDC's numbers mean ns and pF; corners: our Liberty (from
# the repository root), the kit's, the parasitics, and the corner each
# Liberty file must itself state (process 1.0 is the kit's nom_process at
# every corner: the process letters are in the names).
set spec {
    clock    {name vclk period 10}
    io_delay 0
    limits   {set_max_transition 0.75 set_max_capacitance 0.2 set_max_fanout 10}
    derate   {early 0.95 late 1.05}
    units    {time_unit 1ns capacitance {1 pf}}
    corners {
        tt {our lib/sky130_eh_sc_hd__tt_025C_1v80.lib kit sky130_fd_sc_hd__tt_025C_1v80.lib
            parasitics openrcx opcond tt_025C_1v80 process 1.0 temperature 25 voltage 1.80}
        ss {our lib/sky130_eh_sc_hd__ss_100C_1v60.lib kit sky130_fd_sc_hd__ss_100C_1v60.lib
            parasitics openrcx opcond ss_100C_1v60 process 1.0 temperature 100 voltage 1.60}
    }
}

# ---- arguments --------------------------------------------------------------------
proc usage {msg} {
    puts stderr "spec_test.tcl: $msg"
    puts stderr "usage: tclsh block/spec_test.tcl RESFILE sdc=FILE corners=FILE \[root=DIR\] \[pdk=DIR\]"
    exit 2
}
if {[llength $argv] < 1} {usage "no RESFILE"}
set resfile [lindex $argv 0]
set opt [dict create root [file dirname $here]]
if {[info exists env(PDK_ROOT)]} {dict set opt pdk $env(PDK_ROOT)}
foreach a [lrange $argv 1 end] {
    if {![regexp {^(sdc|corners|root|pdk)=(.+)$} $a -> k v]} {usage "bad argument '$a'"}
    dict set opt $k $v
}
foreach k {sdc corners pdk} {
    if {![dict exists $opt $k]} {usage "missing $k= (pdk= defaults to env PDK_ROOT)"}
}

source [file join [file dirname $here] tcl verdict.tcl]
proc verdict {ok detail} {
    verdict::write $::resfile $ok block-spec ncl_add4 $detail
    exit [expr {$ok ? 0 : 1}]
}

set problems {}
proc problem {msg} {
    global problems
    lappend problems $msg
    puts "  $msg"
}
# a recorded argument list as the SDC wrote it (the getters' tokens back)
proc shown {argl} {
    return [string map {@all_inputs {[all_inputs]} @all_outputs {[all_outputs]} @design {[current_design]}} \
                [regsub -all {@clock:(\S+)} $argl {[get_clocks \1]}]]
}
proc same {a b} {
    return [expr {[string is double -strict $a] && [string is double -strict $b] && $a == $b}]
}

# ---- the SDC -----------------------------------------------------------------------
# Each command is run in an interpreter that holds only the spec's commands
# (recorders) and the object getters they take; the recorders keep
# {line command args}. The getters return tokens: [all_inputs] @all_inputs,
# [all_outputs] @all_outputs, [current_design] @design, [get_clocks N] @clock:N.
set sdccmds {create_clock set_input_delay set_output_delay set_max_transition
             set_max_capacitance set_max_fanout set_timing_derate}
set records {}
set curline 0
proc rec {cmd args} {
    global records curline
    lappend records [list $curline $cmd $args]
    return ""
}
proc getter {what args} {
    switch $what {
        all_inputs - all_outputs - current_design {
            if {[llength $args]} {error "$what takes no argument here"}
            return [expr {$what eq "current_design" ? "@design" : "@$what"}]
        }
        get_clocks {
            if {[llength $args] != 1 || [string match -* [lindex $args 0]]} {
                error "get_clocks takes one clock name here"
            }
            return "@clock:[lindex $args 0]"
        }
    }
}

# options of a recorded command: keys take a value, flags do not; a word
# starting with '-' and a letter is an option, anything else positional
proc options {where cmd argl keys flags} {
    set o [dict create]
    set pos {}
    for {set i 0} {$i < [llength $argl]} {incr i} {
        set w [lindex $argl $i]
        if {[regexp {^-[a-z_]+$} $w]} {
            if {[lsearch -exact $keys $w] >= 0} {
                if {$i + 1 >= [llength $argl]} {problem "$where: $cmd $w has no value"; continue}
                dict set o $w [lindex $argl [incr i]]
            } elseif {[lsearch -exact $flags $w] >= 0} {
                dict set o $w 1
            } else {
                problem "$where: $cmd option $w is not in the spec"
            }
        } else {
            lappend pos $w
        }
    }
    return [list $o $pos]
}

proc read_sdc {sdc} {
    global sdccmds records curline
    if {![file readable $sdc]} {problem "SDC '$sdc' not found"; return 0}
    set fh [open $sdc]
    set lines [split [read $fh] \n]
    close $fh
    set i [interp create -safe]
    foreach c [$i eval {info commands}] {$i hide $c}
    foreach c $sdccmds {interp alias $i $c {} rec $c}
    foreach c {all_inputs all_outputs current_design get_clocks} {interp alias $i $c {} getter $c}
    set chunk ""
    set n 0
    foreach line $lines {
        incr n
        if {$chunk eq ""} {set curline $n}
        append chunk $line \n
        if {![info complete $chunk]} continue
        if {[catch {$i eval $chunk} msg]} {
            regsub {^invalid command name} $msg {command not in the spec:} msg
            problem "$sdc:$curline: $msg"
        }
        set chunk ""
    }
    if {$chunk ne ""} {problem "$sdc:$curline: command not complete at the end of the file"}
    interp delete $i
    return 1
}

proc check_sdc {sdc} {
    global spec records
    set clock [dict get $spec clock]
    set cname [dict get $clock name]
    set seen [dict create]
    # derate items (early|late, cell|net) -> value
    set derate [dict create]
    foreach r $records {
        lassign $r n cmd argl
        set where "$sdc:$n"
        dict incr seen $cmd
        if {[dict get $seen $cmd] > 1 && $cmd ne "set_timing_derate"} {
            problem "$where: $cmd a second time (the spec sets it once)"
            continue
        }
        switch $cmd {
            create_clock {
                lassign [options $where $cmd $argl {-name -period} {}] o pos
                if {[llength $pos]} {problem "$where: create_clock on '[shown $pos]': the spec's clock is virtual (no port)"}
                if {![dict exists $o -name] || [dict get $o -name] ne $cname} {
                    problem "$where: clock name '[expr {[dict exists $o -name] ? [dict get $o -name] : ""}]', spec '$cname'"
                }
                if {![dict exists $o -period] || ![same [dict get $o -period] [dict get $clock period]]} {
                    problem "$where: clock period '[expr {[dict exists $o -period] ? [dict get $o -period] : ""}]', spec [dict get $clock period]"
                }
            }
            set_input_delay - set_output_delay {
                lassign [options $where $cmd $argl {-clock} {}] o pos
                set ports [expr {$cmd eq "set_input_delay" ? "@all_inputs" : "@all_outputs"}]
                set clk [expr {[dict exists $o -clock] ? [dict get $o -clock] : ""}]
                if {$clk ne $cname && $clk ne "@clock:$cname"} {
                    problem "$where: $cmd -clock '[shown $clk]', spec $cname"
                }
                if {[llength $pos] != 2 || ![same [lindex $pos 0] [dict get $spec io_delay]] \
                        || [lindex $pos 1] ne $ports} {
                    problem "$where: $cmd '[shown $pos]', spec [dict get $spec io_delay] [shown $ports]"
                }
            }
            set_max_transition - set_max_capacitance - set_max_fanout {
                lassign [options $where $cmd $argl {} {}] o pos
                set want [dict get $spec limits $cmd]
                if {[llength $pos] != 2 || ![same [lindex $pos 0] $want] || [lindex $pos 1] ne "@design"} {
                    problem "$where: $cmd '[shown $pos]', spec $want [shown @design]"
                }
            }
            set_timing_derate {
                lassign [options $where $cmd $argl {} {-early -late -cell_delay -net_delay}] o pos
                if {[llength $pos] != 1 || ![string is double -strict [lindex $pos 0]]} {
                    problem "$where: set_timing_derate '[shown $pos]': the spec derates the whole design by one factor"
                    continue
                }
                # as OpenSTA: neither -early nor -late is both; neither
                # -cell_delay nor -net_delay is both
                set els [lmap k {early late} {if {[dict exists $o -$k]} {set k} else continue}]
                if {$els eq ""} {set els {early late}}
                set kinds [lmap k {cell net} {if {[dict exists $o -${k}_delay]} {set k} else continue}]
                if {$kinds eq ""} {set kinds {cell net}}
                foreach el $els {
                    foreach k $kinds {
                        if {[dict exists $derate "$el $k"]} {
                            problem "$where: the $el $k derate a second time"
                        }
                        dict set derate "$el $k" [list [lindex $pos 0] $where]
                    }
                }
            }
        }
    }
    foreach cmd {create_clock set_input_delay set_output_delay set_max_transition set_max_capacitance set_max_fanout} {
        if {![dict exists $seen $cmd]} {problem "$sdc: no $cmd (the spec has one)"}
    }
    foreach el {early late} {
        foreach k {cell net} {
            set want [dict get $spec derate $el]
            if {![dict exists $derate "$el $k"]} {
                problem "$sdc: no $el $k derate (spec $want)"
            } else {
                lassign [dict get $derate "$el $k"] v where
                if {![same $v $want]} {problem "$where: $el $k derate $v, spec $want"}
            }
        }
    }
}

# ---- the corner table and its Liberty files ----------------------------------------
# the header of a Liberty file (everything before the first cell group)
proc libhead {file} {
    set fh [open $file]
    set h [dict create opconds {}]
    set in ""
    set n 0
    while {[gets $fh line] >= 0} {
        incr n
        if {[regexp {^\s*cell\s*\(} $line]} break
        if {$in ne ""} {
            if {[regexp {^\s*(voltage|process|temperature)\s*:\s*([-0-9.eE+]+)\s*;} $line -> k v]} {
                dict set h opconds $in $k $v
            }
            if {[regexp {\}} $line]} {set in ""}
            continue
        }
        if {[regexp {^\s*library\s*\(\s*"?([^")]+?)"?\s*\)} $line -> v]} {
            set key library
        } elseif {[regexp {^\s*(nom_process|nom_temperature|nom_voltage|time_unit|default_operating_conditions)\s*:\s*"?([^";]+?)"?\s*;} $line -> key v]} {
        } elseif {[regexp {^\s*capacitive_load_unit\s*\(\s*([-0-9.eE+]+)\s*,\s*"?([a-zA-Z]+)"?\s*\)} $line -> m u]} {
            set key capacitive_load_unit
            set v [list $m [string tolower $u]]
        } elseif {[regexp {^\s*operating_conditions\s*\(\s*"?([^")]+?)"?\s*\)} $line -> in]} {
            if {[dict exists $h opconds $in]} {dict set h twice "operating_conditions $in"}
            dict set h opconds $in {}
            continue
        } else {
            continue
        }
        if {[dict exists $h $key]} {dict set h twice $key}
        dict set h $key $v
    }
    close $fh
    return $h
}

proc check_lib {where file role want wantname} {
    global spec
    if {![file readable $file]} {problem "$where: $role Liberty '$file' not found"; return 0}
    set h [libhead $file]
    set bad {}
    if {[dict exists $h twice]} {lappend bad "[dict get $h twice] twice in the header"}
    set name [expr {[dict exists $h library] ? [dict get $h library] : "(none)"}]
    if {$name ne $wantname} {lappend bad "library '$name', the corner's is '$wantname'"}
    foreach {k s} {nom_process process nom_temperature temperature nom_voltage voltage} {
        if {![dict exists $h $k] || ![same [dict get $h $k] [dict get $want $s]]} {
            lappend bad "$k [expr {[dict exists $h $k] ? [dict get $h $k] : "missing"}], the corner's [dict get $want $s]"
        }
    }
    set oc [dict get $want opcond]
    if {![dict exists $h default_operating_conditions] || [dict get $h default_operating_conditions] ne $oc} {
        lappend bad "default_operating_conditions '[expr {[dict exists $h default_operating_conditions] ? [dict get $h default_operating_conditions] : ""}]', the corner's '$oc'"
    }
    if {![dict exists $h opconds $oc]} {
        lappend bad "no operating_conditions ($oc)"
    } else {
        foreach s {process temperature voltage} {
            set c [dict get $h opconds $oc]
            if {![dict exists $c $s] || ![same [dict get $c $s] [dict get $want $s]]} {
                lappend bad "operating_conditions ($oc) $s [expr {[dict exists $c $s] ? [dict get $c $s] : "missing"}], the corner's [dict get $want $s]"
            }
        }
    }
    set u [dict get $spec units]
    if {![dict exists $h time_unit] || [dict get $h time_unit] ne [dict get $u time_unit]} {
        lappend bad "time_unit not [dict get $u time_unit]"
    }
    lassign [dict get $u capacitance] um uu
    if {![dict exists $h capacitive_load_unit] || ![same [lindex [dict get $h capacitive_load_unit] 0] $um] \
            || [lindex [dict get $h capacitive_load_unit] 1] ne $uu} {
        lappend bad "capacitive_load_unit not ($um, $uu)"
    }
    foreach b $bad {problem "$where: $role Liberty '$file': $b"}
    return [expr {[llength $bad] == 0}]
}

proc check_corners {table root pdk} {
    global spec
    if {[catch {corners::read $table} rows]} {problem $rows; return 0}
    set want [dict get $spec corners]
    set nlibs 0
    set names {}
    foreach row $rows {
        set c [dict get $row corner]
        set where "$table:[dict get $row line]"
        lappend names $c
        if {![dict exists $want $c]} {problem "$where: corner '$c' is not in the spec ([dict keys $want])"; continue}
        set w [dict get $want $c]
        # our Liberty: the spec's file (the same file, however the path is written)
        set ours [file normalize [file join $root [dict get $row our]]]
        if {$ours ne [file normalize [file join $root [dict get $w our]]]} {
            problem "$where: corner $c our Liberty '[dict get $row our]', spec '[dict get $w our]'"
        }
        if {[dict get $row kit] ne [dict get $w kit]} {
            problem "$where: corner $c kit Liberty '[dict get $row kit]', spec '[dict get $w kit]'"
        }
        if {[dict get $row parasitics] ne [dict get $w parasitics]} {
            problem "$where: corner $c parasitics '[dict get $row parasitics]', spec '[dict get $w parasitics]'"
        }
        # what each file says it is, against the line's corner
        lassign [corners::libs $row $root $pdk] kitfile ourfile
        incr nlibs [check_lib $where $ourfile "our" $w [file rootname [file tail [dict get $w our]]]]
        incr nlibs [check_lib $where $kitfile "kit" $w [file rootname [dict get $w kit]]]
    }
    foreach c [dict keys $want] {
        if {[lsearch -exact $names $c] < 0} {problem "$table: no corner $c (the spec has it)"}
    }
    return $nlibs
}

# ---- run -----------------------------------------------------------------------------
set sdc [dict get $opt sdc]
set table [dict get $opt corners]
puts "block-spec: SDC $sdc"
if {[read_sdc $sdc]} {check_sdc $sdc}
puts "block-spec: corner table $table"
set nlibs [check_corners $table [dict get $opt root] [dict get $opt pdk]]
if {[llength $problems]} {
    set detail "[llength $problems] differences from the spec: [join [lrange $problems 0 2] {, }]"
    verdict 0 [string range $detail 0 600]
}
set c [dict get $spec clock]
set l [dict get $spec limits]
verdict 1 "SDC: [llength $records] commands, each a spec item (virtual [dict get $c name] [dict get $c period] ns,\
io delay [dict get $spec io_delay], limits [join [dict values $l] /], derate [join [dict values [dict get $spec derate]] /]),\
corners [join [dict keys [dict get $spec corners]]]: $nlibs Liberty files of their corner"
