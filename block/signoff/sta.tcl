# sta.tcl -- static timing of a routed block at one corner (OpenSTA).
#   EH_CORNER=tt EH_TOP=top EH_NETLIST=6_final.v EH_SDC=6_final.sdc EH_SPEF=6_final.spef \
#     sta -no_init -exit block/signoff/sta.tcl        (openroad -exit works too)
# env: EH_CORNER tt | ss                   chooses the Liberty pair below
#      EH_LIBS   optional: Liberty files (space separated) instead of the pair
#      EH_ROOT   optional: repository root (default: two levels above this file)
# The SPEF is the flow's one extraction; it is used for both corners.
# prints report_checks of the worst setup path and
#   STA <corner> worst_arrival=<ns> slack=<ns> eh_cells_on_path=<k>
# exit 0 when timing is met; 1 on an unlinked instance (a cell with no Liberty),
# an unannotated net or no constrained path; 2 on missing input; 3 when the
# worst path has negative slack (the numbers are still printed).
proc fail {code msg} {puts "STA-ERROR $msg"; exit $code}
foreach v {EH_CORNER EH_TOP EH_NETLIST EH_SDC EH_SPEF} {
    if {![info exists env($v)] || $env($v) eq ""} {fail 2 "env $v is not set"}
}
set corner $env(EH_CORNER)
set root [expr {[info exists env(EH_ROOT)] ? $env(EH_ROOT) \
    : [file dirname [file dirname [file dirname [file normalize [info script]]]]]}]
if {![info exists env(PDK_ROOT)]} {fail 2 "env PDK_ROOT is not set"}
set kit $env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
switch $corner {
    tt {set libs [list $kit/sky130_fd_sc_hd__tt_025C_1v80.lib $root/lib/sky130_eh_sc_hd__tt_025C_1v80.lib]}
    ss {set libs [list $kit/sky130_fd_sc_hd__ss_100C_1v60.lib $root/lib/sky130_eh_sc_hd__ss_100C_1v60.lib]}
    default {fail 2 "unknown corner '$corner' (tt or ss)"}
}
if {[info exists env(EH_LIBS)] && $env(EH_LIBS) ne ""} {set libs $env(EH_LIBS)}
foreach f [concat $libs $env(EH_NETLIST) $env(EH_SDC) $env(EH_SPEF)] {
    if {![file readable $f]} {fail 2 "input '$f' not found"}
}
foreach f $libs {read_liberty $f}
read_verilog $env(EH_NETLIST)
if {[catch {link_design $env(EH_TOP)} msg]} {fail 1 "link of '$env(EH_TOP)' failed: $msg"}

# OpenSTA links a cell it has no Liberty for as a black box, with a warning
# only: every instance must have its Liberty cell, ours above all
set unlinked {}
foreach c [get_cells *] {
    if {[get_property $c liberty_cell] eq "NULL" || [get_property $c liberty_cell] eq ""} {
        lappend unlinked "[get_full_name $c]([get_property $c ref_name])"
    }
}
if {[llength $unlinked]} {
    fail 1 "[llength $unlinked] instances have no Liberty cell: [lrange $unlinked 0 19]"
}
if {[catch {read_sdc $env(EH_SDC)} msg]} {fail 1 "SDC '$env(EH_SDC)' failed: $msg"}
if {[catch {read_spef $env(EH_SPEF)} msg]} {fail 1 "SPEF '$env(EH_SPEF)' failed: $msg"}

# every driver on a net must carry parasitics; an output left unconnected
# (e.g. the flow's clock-tree load cells) has no net and nothing to annotate
sta::redirect_string_begin
report_parasitic_annotation -report_unannotated
set ann [sta::redirect_string_end]
set bad {}
set open {}
foreach line [split $ann \n] {
    set p [string trim $line]
    if {$p eq "" || [string match Found* $p]} continue
    set pins [get_pins -quiet $p]
    # (get_nets of an unconnected pin gives "NULL", not an empty list; a port
    # always has its net)
    set nets {}
    if {[llength $pins]} {
        set nets [lsearch -all -inline -not -exact [get_nets -quiet -of_objects $pins] NULL]
    }
    if {[llength $pins] && [llength $nets] == 0} {
        lappend open $p
    } else {
        lappend bad $p
    }
}
if {[llength $open]} {puts "unconnected drivers (no net, nothing to annotate): $open"}
if {[llength $bad]} {
    puts $ann
    fail 1 "SPEF '$env(EH_SPEF)' leaves [llength $bad] driven nets unannotated: [lrange $bad 0 19]"
}

report_checks -path_delay max -fields {input_pins slew cap} -digits 3
set ends [find_timing_paths -path_delay max -group_path_count 1]
if {[llength $ends] == 0} {fail 1 "no constrained path in '$env(EH_SDC)': nothing was timed"}
set pe [lindex $ends 0]
set slack [get_property $pe slack]
set pts [get_property $pe points]
set arr [get_property [lindex $pts end] arrival]
# the cells on the path: each instance once
set insts {}
foreach pt $pts {
    set pin [get_property $pt pin]
    if {[get_property $pin is_port]} continue
    set c [get_cells -of_objects $pin]
    set n [get_full_name $c]
    if {[lsearch -exact $insts $n] < 0} {lappend insts $n}
}
set eh 0
set cells {}
foreach n $insts {
    set ref [get_property [get_cells $n] ref_name]
    lappend cells "$n:$ref"
    if {[string match sky130_eh_sc_hd__* $ref]} {incr eh}
}
puts "path cells: $cells"
puts [format "STA %s worst_arrival=%.3f slack=%.3f eh_cells_on_path=%d" $corner $arr $slack $eh]
exit [expr {$slack < 0 ? 3 : 0}]
