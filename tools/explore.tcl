# explore.tcl -- design aid: find the narrowest placement of a cell's devices.
#
#   tclsh tools/explore.tcl CELLFILE [MAXCHAINS]
#
# Reads the devices of a cell file (its rows are ignored), enumerates the
# diffusion chains of the n row (Euler paths: neighbours share a node), finds
# p-row chains with the same gate sequence, links the output (outboard at an
# end node, inner with both columns widened otherwise), adds inner links for
# nets on the same node of both rows when the router needs them, and reports
# the narrowest candidates as 'row / widen / link' lines for the cell file.
# It only proposes: the cell file stays the single source of the layout.

set here [file dirname [file normalize [info script]]]
source [file join $here .. tcl cellspec.tcl]
source [file join $here .. tcl floorplan.tcl]
source [file join $here .. tcl route.tcl]

lassign $argv cellfile maxchains
if {$maxchains eq ""} {set maxchains 4000}
set spec [cellspec::load $cellfile]

proc devs_of {spec type} {
    set l {}
    dict for {d dev} [dict get $spec devices] {if {[dict get $dev type] eq $type} {lappend l $d}}
    return $l
}

# all chains (device orders) of a row, optionally forced to a gate sequence
proc chains {spec devs {gates {}} {limit 4000}} {
    set out {}
    foreach d $devs {
        set dev [dict get $spec devices $d]
        if {[llength $gates] && [dict get $dev g] ne [lindex $gates 0]} continue
        foreach end [list [dict get $dev d] [dict get $dev s]] {
            extend $spec [list $d] $end [lsearch -all -inline -not -exact $devs $d] $gates out $limit
        }
    }
    return $out
}
proc extend {spec seq end rest gates outvar limit} {
    upvar 1 $outvar out
    if {[llength $out] >= $limit} return
    if {[llength $rest] == 0} {lappend out $seq; return}
    set pos [llength $seq]
    set tried {}
    foreach d $rest {
        set dev [dict get $spec devices $d]
        if {[llength $gates] && [dict get $dev g] ne [lindex $gates $pos]} continue
        foreach {a b} [list [dict get $dev s] [dict get $dev d] [dict get $dev d] [dict get $dev s]] {
            if {$a ne $end} continue
            # devices alike in gate and nodes give the same chain: try one
            set key [list [dict get $dev g] [lsort [list $a $b]]]
            if {$key in $tried} continue
            lappend tried $key
            extend $spec [concat $seq [list $d]] $b [lsearch -all -inline -not -exact $rest $d] $gates out $limit
        }
    }
}

proc gateseq {spec seq} {lmap d $seq {dict get $spec devices $d g}}

# try one placement; returns {sites lines} or ""
proc attempt {spec nseq pseq} {
    set s $spec
    dict set s rows n $nseq
    dict set s rows p $pseq
    dict set s links {}
    dict set s widen {}
    if {[catch {cellspec::rowchain $s n} nr] || [catch {cellspec::rowchain $s p} pr]} {return ""}
    set nn [lindex $nr 0]; set pn [lindex $pr 0]
    set last [expr {[llength $nn] - 1}]
    # the output must be one node of both rows
    set out ""
    dict for {p dir} [dict get $s pins] {if {$dir eq "output"} {set out $p}}
    set ks {}
    for {set k 0} {$k <= $last} {incr k} {
        if {[lindex $nn $k] eq $out && [lindex $pn $k] eq $out} {lappend ks $k}
    }
    if {[llength $ks] == 0} {return ""}
    set best ""
    foreach k $ks {
        set base $s
        dict set base links [list [list $out $k]]
        if {$k > 0 && $k < $last} {
            dict set base widen [expr {$k-1}] 0.34
            dict set base widen $k 0.34
        }
        # extra inner links: nets on the same inner node of both rows
        set cand {}
        for {set j 1} {$j < $last} {incr j} {
            set net [lindex $nn $j]
            if {$j != $k && $net eq [lindex $pn $j] && $net ni {VGND VPWR}} {lappend cand $j}
        }
        # no extra link, one, or two
        set extra {{}}
        foreach a $cand {lappend extra [list $a]}
        foreach a $cand {foreach b $cand {if {$a < $b} {lappend extra [list $a $b]}}}
        foreach ex $extra {
            set c $base
            foreach j $ex {
                dict lappend c links [list [lindex $nn $j] $j]
                dict set c widen [expr {$j-1}] 0.34
                dict set c widen $j 0.34
            }
            set r [fit $c]
            if {$r ne "" && ($best eq "" || [lindex $r 0] < [lindex $best 0])} {set best $r}
        }
    }
    return $best
}

# narrowest sites at which the plan and the router both succeed
proc fit {spec} {
    for {set sites 3} {$sites <= 40} {incr sites} {
        dict set spec sites $sites
        if {[catch {fp::plan $spec} plan]} {
            if {[string match "*too narrow*" $plan]} continue
            return ""
        }
        # the generator's own search (route::place: the offsets it tries)
        if {[catch {route::place $spec}]} {
            # more room rarely helps the router: one more site at most
            dict set spec sites [incr sites]
            if {[catch {route::place $spec}]} {return ""}
        }
        return [list $sites $spec]
    }
    return ""
}

set ndevs [devs_of $spec n]
set pdevs [devs_of $spec p]
set nchains [chains $spec $ndevs {} $maxchains]
puts "n chains: [llength $nchains]"
set seen {}
set results {}
set tried 0
foreach nseq $nchains {
    set gs [gateseq $spec $nseq]
    foreach pseq [chains $spec $pdevs $gs 50] {
        set key [list $gs [lmap d $pseq {dict get $spec devices $d s}] [lmap d $nseq {dict get $spec devices $d s}]]
        incr tried
        set r [attempt $spec $nseq $pseq]
        if {$r ne ""} {lappend results $r}
    }
}
puts "placements tried: $tried, routable: [llength $results]"
set results [lsort -integer -index 0 $results]
set shown {}
foreach r [lrange $results 0 40] {
    lassign $r sites c
    set text "sites $sites\nrow n {[dict get $c rows n]}\nrow p {[dict get $c rows p]}\n"
    dict for {k d} [dict get $c widen] {append text "widen $k $d\n"}
    foreach l [dict get $c links] {append text "link  [lindex $l 0] [lindex $l 1]\n"}
    if {$text in $shown} continue
    lappend shown $text
    if {[llength $shown] > 3} break
    puts "---\n$text"
}
