# route.tcl -- met1 wiring of a cell, derived from its nets (pure Tcl).
#
# Terminals of a net: n-row nodes (li1 strip, reached on lane n), p-row nodes
# (lanes p and q), gate pads (lane b), and li1 links (n and p node joined:
# every lane). Lane w carries wires only. A net that touches more than one terminal gets one trunk on a
# lane, an mcon wherever a terminal meets the trunk on its own lane, and a
# vertical met1 (with an mcon on the terminal's own lane) where it does not.
# The search tries trunk lanes net by net and keeps the first assignment in
# which no two shapes of different nets come closer than the met1 space;
# it is deterministic, so a cell always gets the same wiring.

namespace eval route {
    variable SP   0.14    ;# met1 space
    variable HW   0.07    ;# half width of a wire (0.14)
    variable PADX 0.145   ;# mcon landing: 0.29 x 0.23
    variable PADY 0.115
    variable EDGE 0.14    ;# met1 kept this far from the cell's sides
}

# terminals of every net that needs met1: dict net -> list of {x lanes label}
proc route::terminals {spec plan} {
    set nets [dict create]
    set nn [dict get $plan nnodes]
    set pn [dict get $plan pnodes]
    set last [expr {[llength $nn] - 1}]
    set linked {}
    foreach {side v} [dict get $plan links] {lappend linked [expr {$side eq "l" ? 0 : $last}]}
    dict for {k net} [dict get $plan inner] {lappend linked $k}
    set rails {VGND VPWR}
    for {set k 0} {$k <= $last} {incr k} {
        set x [lindex [dict get $plan nx] $k]
        if {$k in $linked} {
            dict lappend nets [lindex $nn $k] [list [fp::termx $plan n$k] {n w b p q} n$k]
            continue
        }
        if {[lindex $nn $k] ni $rails} {dict lappend nets [lindex $nn $k] [list $x {n} n$k]}
        if {[lindex $pn $k] ni $rails} {dict lappend nets [lindex $pn $k] [list $x {p q} p$k]}
    }
    set gx [dict get $plan gx]
    set gates [dict get $plan gates]
    for {set k 0} {$k < [llength $gx]} {incr k} {
        # the right column of a poly bridge is already joined to the left one
        if {[expr {$k-1}] in [dict get $plan bridges]} continue
        dict lappend nets [lindex $gates $k] [list [lindex $gx $k] {b} g$k]
    }
    # a net on one terminal needs no wire
    set out [dict create]
    dict for {net ts} $nets {
        if {[llength $ts] > 1} {dict set out $net $ts}
    }
    return $out
}

# shapes of one net routed on trunk lane L: list of {x1 y1 x2 y2}, and mcons;
# xtra: more x the trunk must reach (where a dogleg leaves it)
proc route::shapes {plan ts L {xtra {}}} {
    variable HW; variable PADX; variable PADY
    set lanes [dict get $plan lanes]
    set yL [dict get $lanes $L]
    set xs [concat [lmap t $ts {lindex $t 0}] $xtra]
    set x1 [tcl::mathfunc::min {*}$xs]
    set x2 [tcl::mathfunc::max {*}$xs]
    set rects {}
    set mcons {}
    if {$x2 - $x1 > 1e-9} {
        lappend rects [list [expr {$x1 - $HW}] [expr {$yL - $HW}] [expr {$x2 + $HW}] [expr {$yL + $HW}]]
    }
    foreach t $ts {
        lassign $t x own label
        if {$L in $own} {
            set ly $yL
        } else {
            # the terminal's own lane nearest the trunk
            set best ""
            foreach o $own {
                set d [expr {abs([dict get $lanes $o] - $yL)}]
                if {$best eq "" || $d < [lindex $best 1]} {set best [list $o $d]}
            }
            set ly [dict get $lanes [lindex $best 0]]
            lappend rects [list [expr {$x - $HW}] [expr {min($ly, $yL) - $HW}] [expr {$x + $HW}] [expr {max($ly, $yL) + $HW}]]
        }
        lappend rects [list [expr {$x - $PADX}] [expr {$ly - $PADY}] [expr {$x + $PADX}] [expr {$ly + $PADY}]]
        lappend mcons [list $x $ly $label]
    }
    return [list $rects $mcons]
}

# do two rectangles keep the met1 space (either projection apart by SP)?
proc route::apart {a b} {
    variable SP
    lassign $a ax1 ay1 ax2 ay2
    lassign $b bx1 by1 bx2 by2
    set dx [expr {max($bx1 - $ax2, $ax1 - $bx2)}]
    set dy [expr {max($by1 - $ay2, $ay1 - $by2)}]
    return [expr {$dx >= $SP - 1e-9 || $dy >= $SP - 1e-9}]
}

proc route::fits {rects placed W} {
    variable EDGE
    foreach r $rects {
        if {[lindex $r 0] < $EDGE - 1e-9 || [lindex $r 2] > $W - $EDGE + 1e-9} {return 0}
        foreach p $placed {
            if {![route::apart $r $p]} {return 0}
        }
    }
    return 1
}

# the cost of a choice: wire length, verticals weigh double
proc route::cost {rects} {
    set c 0.0
    foreach r $rects {
        lassign $r x1 y1 x2 y2
        set c [expr {$c + ($x2 - $x1) + 2.0 * ($y2 - $y1)}]
    }
    return $c
}

# Route every net; returns dict net -> {lane rects mcons}; error if none fits.
proc route::route {spec plan} {
    set nets [route::terminals $spec $plan]
    # hardest first: most terminals, then widest span, then name
    set order [lsort -command [list route::harder $nets] [dict keys $nets]]
    set W [dict get $plan W]
    variable HW
    # x where a dogleg may change lanes: the columns and nodes of the row
    set grid [lsort -real -unique [concat [dict get $plan gx] [dict get $plan nx]]]
    set options [dict create]
    foreach net $order {
        set ts [dict get $nets $net]
        set opts {}
        set LANES [dict keys [dict get $plan lanes]]
        foreach L $LANES {
            lassign [route::shapes $plan $ts $L] rects mcons
            lappend opts [list [route::cost $rects] $L $rects $mcons]
        }
        # a dogleg: terminals left of xs on one lane, the rest on another,
        # a vertical at xs between them
        set xs_all [lmap t $ts {lindex $t 0}]
        set lo [tcl::mathfunc::min {*}$xs_all]
        set hi [tcl::mathfunc::max {*}$xs_all]
        foreach xs $grid {
            if {$xs <= $lo + 1e-9 || $xs >= $hi - 1e-9} continue
            set left {}; set right {}
            foreach t $ts {if {[lindex $t 0] < $xs} {lappend left $t} else {lappend right $t}}
            foreach L1 $LANES {
                foreach L2 $LANES {
                    if {$L1 eq $L2} continue
                    lassign [route::shapes $plan $left $L1 [list $xs]] r1 m1
                    lassign [route::shapes $plan $right $L2 [list $xs]] r2 m2
                    set y1 [dict get $plan lanes $L1]; set y2 [dict get $plan lanes $L2]
                    set v [list [expr {$xs - $HW}] [expr {min($y1, $y2) - $HW}] [expr {$xs + $HW}] [expr {max($y1, $y2) + $HW}]]
                    set rects [concat $r1 $r2 [list $v]]
                    lappend opts [list [expr {[route::cost $rects] + 1.0}] "$L1/$L2@$xs" $rects [concat $m1 $m2]]
                }
            }
        }
        dict set options $net [lsort -real -index 0 $opts]
    }
    variable tries 0
    dict for {net opts} $options {
        dict set options $net [lmap o $opts {expr {[route::fits [lindex $o 2] {} $W] ? $o : [continue]}}]
    }
    set res [route::search $order $options {} {} $W]
    if {$res eq ""} {
        cellspec::failat $spec rown "cell [dict get $spec name]: no met1 wiring found for nets [join $order {, }] on lanes [join [dict keys [dict get $plan lanes]] { }] (reorder the rows, widen a column or link a node)"
    }
    return $res
}

proc route::harder {nets a b} {
    set ta [dict get $nets $a]; set tb [dict get $nets $b]
    set c [expr {[llength $tb] - [llength $ta]}]
    if {$c} {return $c}
    set sa [route::span $ta]; set sb [route::span $tb]
    if {$sa != $sb} {return [expr {$sb > $sa ? 1 : -1}]}
    return [string compare $a $b]
}
proc route::span {ts} {
    set xs [lmap t $ts {lindex $t 0}]
    return [expr {[tcl::mathfunc::max {*}$xs] - [tcl::mathfunc::min {*}$xs]}]
}

# Depth-first search with forward checking: after each choice, every net
# still to route keeps only the options that fit; a net left with none ends
# the branch, and the net with the fewest options goes next.
proc route::search {order options placed chosen W} {
    variable tries
    if {[llength $order] == 0} {return $chosen}
    if {[incr tries] > 20000} {return ""}
    # fewest options first (ties: the order given)
    set net ""
    foreach n $order {
        if {$net eq "" || [llength [dict get $options $n]] < [llength [dict get $options $net]]} {set net $n}
    }
    set rest [lsearch -all -inline -not -exact $order $net]
    foreach opt [dict get $options $net] {
        lassign $opt cost L rects mcons
        set ok 1
        set next [dict create]
        foreach n $rest {
            set keep {}
            foreach o [dict get $options $n] {
                if {[route::fits [lindex $o 2] $rects $W]} {lappend keep $o}
            }
            if {[llength $keep] == 0} {set ok 0; break}
            dict set next $n $keep
        }
        if {!$ok} continue
        set r [route::search $rest $next [concat $placed $rects] \
                   [dict merge $chosen [dict create $net [list $L $rects $mcons]]] $W]
        if {$r ne ""} {return $r}
    }
    return ""
}
