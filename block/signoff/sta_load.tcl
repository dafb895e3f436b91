# sta_load.tcl -- a routed block in OpenSTA at every corner of the corner
# table, checked: the one loader of block/signoff/sta.tcl (sign-off) and
# block/signoff/loop.tcl (the handshake estimate). Sourced by them under
# OpenSTA; the caller defines `fail CODE MSG` (it exits).
#
# sta_load::design TOP NETLIST SPEF SDC -> the corners, in the table's order
#   env: EH_CORNERS  optional: the corner table (default block/corners.txt)
#        EH_ROOT     optional: repository root (default: two levels above this file)
#        PDK_ROOT    required (the kit's Liberty files)
#   SDC "" reads none.
# Checked, in this order (fail 2 on missing input or a bad table, 1 else):
#   - every instance has a Liberty cell at every corner (OpenSTA links a cell
#     it has no Liberty for as a black box, with a warning only, and a cell
#     missing from one corner's Liberty would be timed with another's);
#   - the SDC and the SPEF read;
#   - every driven net is annotated from the SPEF (an output left
#     unconnected has no net and nothing to annotate: listed, not failed).
source [file join [file dirname [file normalize [info script]]] corners.tcl]
namespace eval sta_load {
    variable here [file dirname [file normalize [info script]]]
}

proc sta_load::design {top netlist spef sdc} {
    global env
    variable here
    set root [expr {[info exists env(EH_ROOT)] && $env(EH_ROOT) ne "" ? $env(EH_ROOT) \
        : [file dirname [file dirname $here]]}]
    set table [expr {[info exists env(EH_CORNERS)] && $env(EH_CORNERS) ne "" ? $env(EH_CORNERS) \
        : [file join $root block corners.txt]}]
    if {![info exists env(PDK_ROOT)]} {fail 2 "env PDK_ROOT is not set"}
    if {[catch {corners::read $table} rows]} {fail 2 $rows}
    set corners {}
    set cornerlibs [dict create]
    foreach row $rows {
        set c [dict get $row corner]
        lappend corners $c
        dict set cornerlibs $c [lmap f [corners::libs $row $root $env(PDK_ROOT)] {file normalize $f}]
    }
    foreach f [concat {*}[dict values $cornerlibs] $netlist $spef [expr {$sdc eq "" ? {} : $sdc}]] {
        if {![file readable $f]} {fail 2 "input '$f' not found"}
    }
    puts "corners: $corners (from $table)"
    define_corners {*}$corners
    dict for {c libs} $cornerlibs {
        foreach f $libs {
            puts "corner $c: $f"
            if {[catch {read_liberty -corner $c $f} msg]} {fail 1 "Liberty '$f' (corner $c) failed: $msg"}
        }
    }
    read_verilog $netlist
    if {[catch {link_design $top} msg]} {fail 1 "link of '$top' failed: $msg"}

    # every instance's cell in a Liberty file of every corner
    set cells [dict create]
    foreach lib [get_libs *] {
        set f [file normalize [get_property $lib filename]]
        dict for {c libs} $cornerlibs {
            if {[lsearch -exact $libs $f] < 0} continue
            foreach lc [get_lib_cells -quiet [get_name $lib]/*] {dict set cells $c [get_name $lc] 1}
        }
    }
    set unlinked {}
    foreach inst [get_cells *] {
        set ref [get_property $inst ref_name]
        set lc [get_property $inst liberty_cell]
        if {$lc eq "NULL" || $lc eq ""} {
            lappend unlinked "[get_full_name $inst]($ref, no Liberty at all)"
            continue
        }
        foreach c $corners {
            if {![dict exists $cells $c $ref]} {lappend unlinked "[get_full_name $inst]($ref, none at $c)"}
        }
    }
    if {[llength $unlinked]} {
        fail 1 "[llength $unlinked] instance-corners have no Liberty cell: [lrange $unlinked 0 9]"
    }
    puts "linked: [llength [get_cells *]] instances, each with its Liberty cell at [join $corners {, }]"
    if {$sdc ne "" && [catch {read_sdc $sdc} msg]} {fail 1 "SDC '$sdc' failed: $msg"}
    if {[catch {read_spef $spef} msg]} {fail 1 "SPEF '$spef' failed: $msg"}

    sta::redirect_string_begin
    report_parasitic_annotation -report_unannotated
    set ann [sta::redirect_string_end]
    set bad {}
    set open {}
    foreach line [split $ann \n] {
        set p [string trim $line]
        if {$p eq "" || [string match Found* $p]} continue
        set pins [get_pins -quiet $p]
        # (get_nets of an unconnected pin gives "NULL", not an empty list; a
        # port always has its net)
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
        fail 1 "SPEF '$spef' leaves [llength $bad] driven nets unannotated: [lrange $bad 0 19]"
    }
    puts "annotated: every driven net of [llength [get_nets *]] from $spef"
    return $corners
}
