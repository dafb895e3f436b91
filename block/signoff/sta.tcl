# sta.tcl -- static timing of a routed block at every corner of the corner
# table, in one OpenSTA session.
#   EH_TOP=ncl_add4 EH_NETLIST=6_final.v EH_SDC=block/ncl_add4.sdc EH_SPEF=6_final.spef \
#     sta -no_init -exit block/signoff/sta.tcl
# (OpenSTA itself: OpenROAD's link_design wants a technology LEF first)
# env: EH_CORNERS optional: the corner table (default block/corners.txt; format
#                 and reader in block/signoff/corners.tcl): each line gives a
#                 corner, our Liberty and the kit's
#      EH_ROOT    optional: repository root (default: two levels above this file)
#      EH_RES     optional: verdict file, one line "PASS|FAIL block-sta-<judged> <top> <detail>"
#                 (as verify/check.tcl writes them)
#      EH_JUDGE   optional: the corners whose limits decide the verdict (default
#                 all of the table); every corner is read, linked and reported
# The SPEF is the flow's one OpenRCX extraction: it is read once, for every
# corner. Each corner gets its own Liberty pair (define_corners, read_liberty
# -corner). The SDC is the block's (block/ncl_add4.sdc, compared with the
# spec by block/spec_test.tcl); the flow's 6_final.sdc is its rewrite.
#
# Checked, in this order:
#   - the block loaded by block/signoff/sta_load.tcl (shared with loop.tcl):
#     every instance with a Liberty cell at every corner, the SDC and SPEF
#     read, every driven net annotated;
#   - at every corner: the design rule limits (max slew, max capacitance,
#     max fanout: the SDC's, or the Liberty pin's where it is tighter), each
#     violation listed (a violation at a judged corner fails); the worst
#     setup path, printed with our cells' arcs on it (it must hold one of
#     our cells), and its slack. The slack is reported, not judged: the
#     issue's check is the limits; a negative slack is a row of UNMET.md.
# Hold is not a check here: the only clock is virtual and every port delay is
# 0, so a hold slack is the shortest input-to-output delay and cannot go
# below 0; the shortest path is printed for information.
# Prints per corner one line
#   STA <corner> worst_arrival=<ns> slack=<ns> eh_cells_on_path=<k> max_slew_viol=<n>
#       max_cap_viol=<n> max_fanout_viol=<n> shortest=<ns>
# exit 0 when every check holds; 1 on an unlinked instance (a cell with no
# Liberty at a corner), an unannotated net, an SDC or SPEF that does not read,
# no constrained path or none of our cells on the worst path; 2 on missing
# input or a bad corner table; 4 when a limit is violated at a judged corner.

set top "?"
set judge [expr {[info exists env(EH_JUDGE)] && $env(EH_JUDGE) ne "" ? $env(EH_JUDGE) : "all"}]
source [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] tcl verdict.tcl]
proc verdict {ok detail} {
    global env top
    if {![info exists env(EH_RES)] || $env(EH_RES) eq ""} return
    verdict::write $env(EH_RES) $ok block-sta-[join $::judge -] $top $detail
}
proc fail {code msg} {
    puts "STA-ERROR $msg"
    verdict 0 [string range $msg 0 400]
    exit $code
}
foreach v {EH_TOP EH_NETLIST EH_SDC EH_SPEF} {
    if {![info exists env($v)] || $env($v) eq ""} {fail 2 "env $v is not set"}
}
set top $env(EH_TOP)
source [file join [file dirname [file normalize [info script]]] sta_load.tcl]
set corners [sta_load::design $top $env(EH_NETLIST) $env(EH_SPEF) $env(EH_SDC)]
if {$judge eq "all"} {set judge $corners}
foreach c $judge {
    if {$c ni $corners} {fail 2 "EH_JUDGE: no corner '$c' in the corner table"}
}
puts "judged: $judge"

# where OpenSTA cut combinational loops (the handshake's acknowledge loops):
# paths are timed up to the cut
puts "edges disabled (OpenSTA's loop cuts and any set_disable_timing):"
report_disabled_edges

# the limit report of one corner: {kind count worst-line} per kind
proc limits {c} {
    sta::redirect_string_begin
    report_check_types -max_slew -max_capacitance -max_fanout -violators -corner $c
    set txt [sta::redirect_string_end]
    puts $txt
    set r [dict create max_slew {0 ""} max_capacitance {0 ""} max_fanout {0 ""}]
    set kind ""
    foreach line [split $txt \n] {
        if {[regexp {^max (slew|capacitance|fanout)\s*$} $line -> k]} {set kind max_$k; continue}
        if {[string match *VIOLATED* $line]} {
            if {$kind eq ""} {fail 1 "limit report of corner $c not understood: '$line'"}
            lassign [dict get $r $kind] n worst
            # rows: pin limit value slack, worst first
            if {$worst eq ""} {
                lassign $line pin limit value
                set worst "$pin $value>$limit"
            }
            dict set r $kind [list [incr n] $worst]
        }
    }
    return $r
}

# the cells on a path: each instance once, {name:ref ...} and how many are ours
proc pathcells {pe} {
    set insts {}
    foreach pt [get_property $pe points] {
        set pin [get_property $pt pin]
        if {[get_property $pin is_port]} continue
        set n [get_full_name [get_cells -of_objects $pin]]
        if {[lsearch -exact $insts $n] < 0} {lappend insts $n}
    }
    set cells {}
    set eh 0
    foreach n $insts {
        set ref [get_property [get_cells $n] ref_name]
        lappend cells "$n:$ref"
        if {[string match sky130_eh_sc_hd__* $ref]} {incr eh}
    }
    return [list $cells $eh]
}

set code 0
set details {}
foreach c $corners {
    puts "\n======== corner $c ========"
    set lim [limits $c]
    report_checks -path_delay max -corner $c -fields {input_pins slew cap} -digits 3
    set ends [find_timing_paths -path_delay max -corner $c -group_path_count 1]
    if {[llength $ends] == 0} {fail 1 "no constrained path at corner $c in '$env(EH_SDC)': nothing was timed"}
    set pe [lindex $ends 0]
    set slack [get_property $pe slack]
    set arr [get_property [lindex [get_property $pe points] end] arrival]
    lassign [pathcells $pe] cells eh
    puts "path cells: $cells"
    if {$eh == 0} {fail 1 "the worst path at corner $c holds none of our cells: $cells"}
    set short [find_timing_paths -path_delay min -corner $c -group_path_count 1]
    set shortest [expr {[llength $short] ? [format %.3f [get_property [lindex [get_property [lindex $short 0] points] end] arrival]] : "none"}]
    if {[llength $short]} {
        set sp [lindex $short 0]
        puts "shortest path (information; hold is not a check here): [get_full_name [get_property $sp startpoint]] -> [get_full_name [get_property $sp endpoint]] $shortest ns"
    }
    puts [format "STA %s worst_arrival=%.3f slack=%.3f eh_cells_on_path=%d max_slew_viol=%d max_cap_viol=%d max_fanout_viol=%d shortest=%s" \
        $c $arr $slack $eh [lindex [dict get $lim max_slew] 0] [lindex [dict get $lim max_capacitance] 0] \
        [lindex [dict get $lim max_fanout] 0] $shortest]
    set d [format "%s: %slimits " $c [expr {$c in $judge ? "" : "(not judged) "}]]
    set nv 0
    dict for {k v} $lim {
        lassign $v n worst
        if {$n} {
            append d "$k $n (worst $worst) "
            incr nv
            if {$c in $judge} {set code 4}
        }
    }
    if {!$nv} {append d "met "}
    append d [format "worst path %.3f ns slack %.3f (reported)" $arr $slack]
    lappend details $d
}
verdict [expr {$code == 0}] [join $details ", "]
exit $code
