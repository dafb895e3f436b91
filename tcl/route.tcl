# route.tcl -- the wiring of a cell, derived from its nets (pure Tcl).
#
# A grid maze router on two layers, li1 and met1, with negotiated congestion:
#   grid    x: every gate, node, link bar and li1 track (0.23 + 0.46 i) of
#           the cell; y: li1 at the n contacts (0.59), the pad band (1.19),
#           one track over the lower p row (1.66; the p contacts sit high,
#           fp::PLICY) and the p contacts (2.20); met1 at the same levels
#           plus 0.915. mcon vias where an li1 and a met1 level meet.
#   legal   every wire, via and landing box is a rectangle; an edge may not
#           come nearer another net's fixed shape than the space (li1 0.17,
#           met1 0.14, mcon 0.19), nor leave the frame (li1 0.085, met1
#           0.14 inside the sides); edges of two nets that come too near
#           each other conflict (route::conflicts). Pieces of one net closer
#           than the space are filled (no notch), or the edge is refused.
#   cost    li1 1 per um, met1 2.5 per um (3x more along the contact
#           levels, whose landings it would take), a via 0.4: li1 wherever
#           it can carry a net, met1 only where it cannot.
#   pins    every signal pin (inputs and Y) is first wired in li1 to a via
#           landing at an li1 track crossing in the band (y 1.19); a box of
#           +-0.30 um around it (the largest L1M1 + M1M2 landing, 0.32 x 0.32,
#           with the 0.14 met1 space), open to 0.65 um on one side, then
#           holds no met1 of the cell, its own net's neither: a router
#           outside reaches the pin there in every row orientation.
#   order   PathFinder: each iteration rips up and reroutes every net
#           (hardest first, pins before the rest) at the cost of its edges
#           plus the present use of conflicting edges by other nets; edges
#           left in conflict grow dearer. At most MAXIT iterations: limits
#           are counts, not time.
# The result is deterministic: same cell file, same wiring.

namespace eval route {
    variable SP    [dict create li 0.17 m1 0.14 mcon 0.19]
    variable HW    [dict create li 0.085 m1 0.07]
    variable EDGE  [dict create li 0.085 m1 0.14]
    variable YLI   {0.59 1.19 1.66 2.20}
    variable YM1   {0.59 0.915 1.19 1.66 2.20}
    variable ACCY  {1.19}
    variable WIN   0.30      ;# half side of the met1-free box at a landing
    variable OPEN  0.65      ;# the box's open side
    variable VIA   0.16      ;# half side of the landing itself
    variable COST  [dict create li 1.0 m1 2.5 via 0.4]
    variable LANDY {0.59 2.20}  ;# met1 levels of the strips' landings
    variable LANDCOST 3.0
    variable MAXIT 40       ;# negotiation iterations at most
    variable PFAC0 0.5      ;# weight of present use, first iteration
    variable PGROW 1.6      ;# its growth per iteration
    variable HSTEP 0.3      ;# history added to an edge left in conflict
    variable BUCKET 0.5
}

# ---------------------------------------------------------------- geometry
proc route::dist {a b} {
    lassign $a ax1 ay1 ax2 ay2
    lassign $b bx1 by1 bx2 by2
    set dx [expr {max($bx1 - $ax2, $ax1 - $bx2, 0.0)}]
    set dy [expr {max($by1 - $ay2, $ay1 - $by2, 0.0)}]
    return [expr {sqrt($dx * $dx + $dy * $dy)}]
}
# do two rects share area or an edge of positive length?
proc route::touch {a b} {
    lassign $a ax1 ay1 ax2 ay2
    lassign $b bx1 by1 bx2 by2
    set ox [expr {min($ax2, $bx2) - max($ax1, $bx1)}]
    set oy [expr {min($ay2, $by2) - max($ay1, $by1)}]
    return [expr {($ox > 1e-9 && $oy > -1e-9) || ($ox > -1e-9 && $oy > 1e-9)}]
}
# the rect that fills the gap between two same-net rects (no notch)
proc route::bridge {a b w} {
    lassign $a ax1 ay1 ax2 ay2
    lassign $b bx1 by1 bx2 by2
    set r {}
    foreach {l1 h1 l2 h2} [list $ax1 $ax2 $bx1 $bx2 $ay1 $ay2 $by1 $by2] {
        set lo [expr {max($l1, $l2)}]
        set hi [expr {min($h1, $h2)}]
        if {$hi < $lo} {lassign [list $hi $lo] lo hi}
        if {$hi - $lo < $w} {
            set c [expr {($lo + $hi) / 2.0}]
            set lo [expr {$c - $w / 2.0}]
            set hi [expr {$c + $w / 2.0}]
        }
        lappend r $lo $hi
    }
    lassign $r x1 x2 y1 y2
    return [list [fp::r5 $x1] [fp::r5 $y1] [fp::r5 $x2] [fp::r5 $y2]]
}

# ---------------------------------------------------------------- shape store
# shapes: array S(layer) = list of {rect net}; a bucket index by x
proc route::reset {W} {
    variable S
    variable IDX
    variable keepout {}
    array unset S
    array unset IDX
    variable cellW $W
    foreach l {li m1 mcon} {set S($l) {}}
}
# the store holding the fixed shapes alone (nfixed: how many per layer), no
# keep-outs: where every iteration's notch checks start
proc route::restore {fixed} {
    variable S; variable cellW; variable nfixed
    route::reset $cellW
    foreach s $fixed {route::add {*}$s}
    foreach l {li m1 mcon} {set nfixed($l) [llength $S($l)]}
}
proc route::add {layer rect net {term ""}} {
    variable S; variable IDX; variable BUCKET
    set i [llength $S($layer)]
    lappend S($layer) [list $rect $net]
    lassign $rect x1 - x2
    for {set b [expr {int(floor(($x1 - 0.3) / $BUCKET))}]} {$b <= int(floor(($x2 + 0.3) / $BUCKET))} {incr b} {
        lappend IDX($layer,$b) $i
    }
}
proc route::near {layer rect} {
    variable IDX; variable BUCKET
    lassign $rect x1 - x2
    set out {}
    for {set b [expr {int(floor($x1 / $BUCKET))}]} {$b <= int(floor($x2 / $BUCKET))} {incr b} {
        if {[info exists IDX($layer,$b)]} {lappend out {*}$IDX($layer,$b)}
    }
    return [lsort -integer -unique $out]
}
# is rect on layer legal for net? (other nets' shapes, the sides, keep-outs)
proc route::legal {layer rect net} {
    variable S; variable SP; variable EDGE; variable cellW; variable keepout
    lassign $rect x1 y1 x2 y2
    if {$layer ne "mcon"} {
        set e [dict get $EDGE $layer]
        if {$x1 < $e - 1e-9 || $x2 > $cellW - $e + 1e-9} {return 0}
    }
    if {$layer eq "m1"} {
        foreach k $keepout {
            lassign $k kr knet
            if {[route::dist $rect $kr] < 1e-9 && [route::overlaps $rect $kr]} {return 0}
        }
    }
    set sp [dict get $SP $layer]
    foreach i [route::near $layer $rect] {
        lassign [lindex $S($layer) $i] r n
        if {$n eq $net && $layer ne "mcon"} continue
        if {$layer eq "mcon" && $r eq $rect} continue
        if {[route::dist $rect $r] < $sp - 1e-9} {return 0}
    }
    return 1
}
proc route::overlaps {a b} {
    lassign $a ax1 ay1 ax2 ay2
    lassign $b bx1 by1 bx2 by2
    return [expr {min($ax2, $bx2) - max($ax1, $bx1) > 1e-9 && min($ay2, $by2) - max($ay1, $by1) > 1e-9}]
}

# a piece near its own net's shapes without touching them leaves a notch:
# allowed only when the fill between them is legal
proc route::notchok {layer rect net} {
    variable S; variable SP; variable HW; variable own
    set sp [dict get $SP $layer]
    set mine [lmap i [route::near $layer $rect] {
        lassign [lindex $S($layer) $i] r n
        if {$n ne $net} continue
        set r
    }]
    if {[info exists own($layer)]} {lappend mine {*}$own($layer)}
    foreach r $mine {
        if {[route::touch $r $rect] || [route::overlaps $r $rect]} continue
        if {[route::dist $rect $r] >= $sp - 1e-9} continue
        if {![route::legal $layer [route::bridge $rect $r [expr {2 * [dict get $HW $layer]}]] $net]} {return 0}
    }
    return 1
}

# ---------------------------------------------------------------- the grid
# vertices L,i,j (L li|m1, i index of X, j index of the layer's levels)
proc route::grid {plan} {
    variable YLI; variable YM1; variable HW
    variable X; variable E; variable ADJ; variable VIAE
    array unset VIAE
    set W [dict get $plan W]
    set xs [dict get $plan gx]
    foreach r {n p} {foreach n [dict get $plan rows $r nodes] {lappend xs [lindex $n 0]}}
    foreach {side v} [dict get $plan links] {lappend xs [lindex $v 1]}
    # li1 tracks: the landings stand on them
    for {set t 0.23} {$t < $W} {set t [expr {$t + 0.46}]} {lappend xs [fp::r5 $t]}
    set X [lsort -real -unique [lmap x $xs {fp::fmt $x}]]
    set E {}
    array unset ADJ
    set nx [llength $X]
    foreach L {li m1} Y [list $YLI $YM1] {
        set hw [dict get $HW $L]
        set ny [llength $Y]
        for {set i 0} {$i < $nx} {incr i} {
            set x [lindex $X $i]
            for {set j 0} {$j < $ny} {incr j} {
                set y [lindex $Y $j]
                if {$i + 1 < $nx} {
                    set x2 [lindex $X [expr {$i+1}]]
                    # met1 along a strip landing level takes the landings of
                    # the strips it passes: dearer
                    set c [expr {($x2 - $x) * [dict get $route::COST $L]}]
                    if {$L eq "m1" && $y in $route::LANDY} {set c [expr {$c * $route::LANDCOST}]}
                    route::edge $L,$i,$j $L,[expr {$i+1}],$j [list [list $L [list [expr {$x - $hw}] [expr {$y - $hw}] [expr {$x2 + $hw}] [expr {$y + $hw}]]]] $c
                }
                if {$j + 1 < $ny} {
                    set y2 [lindex $Y [expr {$j+1}]]
                    route::edge $L,$i,$j $L,$i,[expr {$j+1}] [list [list $L [list [expr {$x - $hw}] [expr {$y - $hw}] [expr {$x + $hw}] [expr {$y2 + $hw}]]]] \
                        [expr {($y2 - $y) * [dict get $route::COST $L]}]
                }
            }
        }
    }
    # vias where an li1 level meets a met1 level
    for {set i 0} {$i < $nx} {incr i} {
        set x [lindex $X $i]
        for {set j 0} {$j < [llength $YLI]} {incr j} {
            set y [lindex $YLI $j]
            set k [lsearch -real $YM1 $y]
            if {$k < 0} continue
            set VIAE([llength $E]) 1
            route::edge li,$i,$j m1,$i,$k [route::viashapes $x $y] [dict get $route::COST via]
        }
    }
}
# landings: an edge from each li1 track crossing at a y of ACCY to the sink
# (pins cover a track crossing, a row invariant: verify/rowinv.py)
# ACC (a pin's search ends there); its shape is the met1-free box
proc route::landingedges {W} {
    variable X; variable YLI; variable ACCY; variable WIN; variable VIA; variable LANDE; variable OPEN
    array unset LANDE
    for {set i 0} {$i < [llength $X]} {incr i} {
        set x [lindex $X $i]
        if {![fp::ontrack $x] || $x - $VIA < -1e-9 || $x + $VIA > $W + 1e-9} continue
        foreach y $ACCY {
            set j [lsearch -real $YLI $y]
            # the box is open on one side further (OPEN): the detailed router
            # wants room for a met1 stub beside the via (measured: it found
            # no access with met1 0.535 from the via centre on both sides,
            # and found it at 0.635 on one side); the open side stays in the cell
            foreach side {l r} {
                set x1 [expr {$x - ($side eq "l" ? $OPEN : $WIN)}]
                set x2 [expr {$x + ($side eq "r" ? $OPEN : $WIN)}]
                if {($side eq "l" && $x1 < -1e-9) || ($side eq "r" && $x2 > $W + 1e-9)} continue
                set LANDE([llength $route::E]) [list $x $y]
                route::edge li,$i,$j ACC [list [list win [list $x1 [expr {$y - $WIN}] $x2 [expr {$y + $WIN}]]]] 0.0
            }
        }
    }
}

proc route::viashapes {x y} {
    return [list [list mcon [list [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]]] \
                 [list li   [list [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]]] \
                 [list m1   [list [expr {$x - 0.145}] [expr {$y - 0.115}] [expr {$x + 0.145}] [expr {$y + 0.115}]]]]
}
proc route::edge {a b shapes cost} {
    variable E; variable ADJ
    set e [llength $E]
    set rs {}
    foreach s $shapes {
        lassign $s l r
        lappend rs [list $l [lmap v $r {fp::r5 $v}]]
    }
    lappend E [list $a $b $rs $cost]
    lappend ADJ($a) [list $b $e]
    lappend ADJ($b) [list $a $e]
}

# li1 vertices inside any of the rects
proc route::inside {rects} {
    variable X; variable YLI
    set out {}
    for {set i 0} {$i < [llength $X]} {incr i} {
        set x [lindex $X $i]
        for {set j 0} {$j < [llength $YLI]} {incr j} {
            set y [lindex $YLI $j]
            foreach r $rects {
                lassign $r x1 y1 x2 y2
                if {$x >= $x1 + 0.085 - 1e-9 && $x <= $x2 - 0.085 + 1e-9 && $y >= $y1 + 0.085 - 1e-9 && $y <= $y2 - 0.085 + 1e-9} {
                    lappend out li,$i,$j
                    break
                }
            }
        }
    }
    return $out
}

# ---------------------------------------------------------------- search
# binary heap of {cost vertex}
proc route::hpush {hv item} {
    upvar 1 $hv h
    lappend h $item
    set i [expr {[llength $h] - 1}]
    while {$i > 0} {
        set p [expr {($i - 1) / 2}]
        if {[lindex $h $p 0] <= [lindex $item 0]} break
        lset h $i [lindex $h $p]
        set i $p
    }
    lset h $i $item
}
proc route::hpop {hv} {
    upvar 1 $hv h
    set top [lindex $h 0]
    set last [lindex $h end]
    set h [lreplace $h end end]
    set n [llength $h]
    if {$n == 0} {return $top}
    set i 0
    while 1 {
        set l [expr {2 * $i + 1}]
        if {$l >= $n} break
        set r [expr {$l + 1}]
        set c $l
        if {$r < $n && [lindex $h $r 0] < [lindex $h $l 0]} {set c $r}
        if {[lindex $h $c 0] >= [lindex $last 0]} break
        lset h $i [lindex $h $c]
        set i $c
    }
    lset h $i $last
    return $top
}

# Conflicts, computed once per grid: CONF(e) the edges that may not be used
# with e by another net (shapes closer than the space; a landing's box and
# any met1; two landings closer than 2 VIA + 0.14), FIXN(e) the nets of the
# fixed shapes e comes too near, BAD(e) set when e leaves the cell's frame.
proc route::conflicts {} {
    variable E; variable CONF; variable FIXN; variable BAD; variable SP; variable EDGE
    variable S; variable cellW; variable BUCKET; variable LANDE; variable VIA
    array unset CONF; array unset FIXN; array unset BAD
    array set B {}
    set n [llength $E]
    for {set e 0} {$e < $n} {incr e} {
        foreach s [lindex $E $e 2] {
            lassign $s l r
            lassign $r x1 - x2
            set lb [expr {$l eq "win" ? "m1" : $l}]
            for {set b [expr {int(floor(($x1 - 0.35) / $BUCKET))}]} {$b <= int(floor(($x2 + 0.35) / $BUCKET))} {incr b} {
                lappend B($lb,$b) [list $e $l $r]
            }
        }
    }
    for {set e 0} {$e < $n} {incr e} {
        set conf [dict create]
        set fixn [dict create]
        foreach s [lindex $E $e 2] {
            lassign $s l r
            lassign $r x1 y1 x2 y2
            if {$l ne "mcon" && $l ne "win"} {
                set ed [dict get $EDGE $l]
                if {$x1 < $ed - 1e-9 || $x2 > $cellW - $ed + 1e-9} {set BAD($e) 1}
            }
            set lb [expr {$l eq "win" ? "m1" : $l}]
            # fixed shapes
            if {$l ne "win"} {
                set sp [dict get $SP $l]
                foreach i [route::near $l $r] {
                    lassign [lindex $S($l) $i] fr fnet
                    if {[route::dist $r $fr] < $sp - 1e-9} {dict set fixn $fnet 1}
                }
            }
            set seen {}
            for {set b [expr {int(floor($x1 / $BUCKET))}]} {$b <= int(floor($x2 / $BUCKET))} {incr b} {
                if {![info exists B($lb,$b)]} continue
                foreach t $B($lb,$b) {
                    lassign $t f fl fr
                    if {$f == $e || [dict exists $conf $f]} continue
                    if {$l eq "win" || $fl eq "win"} {
                        if {$l eq "win" && $fl eq "win"} {
                            lassign $LANDE($e) ax ay; lassign $LANDE($f) bx by
                            if {abs($ax - $bx) < 2 * $VIA + 0.14 - 1e-9 && abs($ay - $by) < 2 * $VIA + 0.14 - 1e-9} {dict set conf $f 1}
                        } elseif {[route::overlaps $r $fr]} {dict set conf $f 1}
                        continue
                    }
                    if {$fl ne $l} continue
                    if {[route::dist $r $fr] < [dict get $SP $l] - 1e-9} {dict set conf $f 1}
                }
            }
        }
        set CONF($e) [dict keys $conf]
        set FIXN($e) [dict keys $fixn]
    }
}

# may net use edge e? (the frame, other nets' fixed shapes, no notch with its
# own shapes, its own vias 0.19 apart)
proc route::edgeok {e net} {
    variable E; variable okc; variable BAD; variable FIXN; variable own
    if {[info exists okc($e)]} {return $okc($e)}
    set ok [expr {![info exists BAD($e)]}]
    if {$ok} {
        foreach fn $FIXN($e) {if {$fn ne $net} {set ok 0; break}}
    }
    if {$ok} {
        foreach s [lindex $E $e 2] {
            lassign $s l r
            if {$l eq "win"} continue
            if {$l eq "m1"} {
                foreach w $own(win) {if {[route::overlaps $r $w]} {set ok 0; break}}
                if {!$ok} break
            }
            if {$l eq "mcon"} {
                foreach o $own(mcon) {
                    if {$o ne $r && [route::dist $o $r] < 0.19 - 1e-9} {set ok 0; break}
                }
            } elseif {![route::notchok $l $r $net]} {set ok 0}
            if {!$ok} break
        }
    }
    set okc($e) $ok
    return $ok
}

# the cost of edge e for net: base and history, times the present use of
# conflicting edges by other nets (negotiated congestion)
proc route::ecost {e net} {
    variable E; variable CONF; variable OCC; variable HIST; variable pfac; variable costc
    if {[info exists costc($e)]} {return $costc($e)}
    set others [dict create]
    foreach f [concat [list $e] $CONF($e)] {
        if {![info exists OCC($f)]} continue
        foreach m $OCC($f) {if {$m ne $net} {dict set others $m 1}}
    }
    set h [expr {[info exists HIST($e)] ? $HIST($e) : 0.0}]
    set c [expr {([lindex $E $e 3] + 0.01 + $h) * (1.0 + $pfac * [dict size $others])}]
    set costc($e) $c
    return $c
}

# shortest path from the tree to any vertex of goal (dicts of vertices);
# returns the list of edges, or "" when none. ACC is only ever a goal.
proc route::path {tree goal net {lionly 0}} {
    variable ADJ; variable E; variable VIAE
    set h {}
    array set dist {}
    array set via {}
    foreach v [dict keys $tree] {
        set dist($v) 0.0
        route::hpush h [list 0.0 $v]
    }
    while {[llength $h]} {
        lassign [route::hpop h] d v
        if {$d > $dist($v) + 1e-12} continue
        if {[dict exists $goal $v]} {
            set edges {}
            while {[info exists via($v)]} {
                lassign $via($v) u e
                lappend edges $e
                set v $u
            }
            return [list $edges]
        }
        if {$v eq "ACC" || ![info exists ADJ($v)]} continue
        foreach ne $ADJ($v) {
            lassign $ne u e
            if {$u eq "ACC" && ![dict exists $goal ACC]} continue
            if {$lionly && [info exists VIAE($e)]} continue
            if {![route::edgeok $e $net]} continue
            set nd [expr {$d + [route::ecost $e $net]}]
            if {![info exists dist($u)] || $nd < $dist($u) - 1e-12} {
                set dist($u) $nd
                set via($u) [list $v $e]
                route::hpush h [list $nd $u]
            }
        }
    }
    return ""
}

# ---------------------------------------------------------------- nets
# fixed shapes of the cell (li1 rails, strips, pads, links; met1 rails) and
# the terminal groups of every net: dict net -> list of groups (rect lists)
proc route::fixed {spec plan} {
    set W [dict get $plan W]
    set H $fp::H
    set shapes {}
    lappend shapes [list li [list 0 -0.085 $W 0.085] VGND] [list li [list 0 [expr {$H - 0.085}] $W [expr {$H + 0.085}]] VPWR]
    lappend shapes [list m1 [list 0 -0.24 $W 0.24] VGND] [list m1 [list 0 [expr {$H - 0.24}] $W [expr {$H + 0.24}]] VPWR]
    set terms [dict create]
    foreach r {n p} {
        set nodes [dict get $plan rows $r nodes]
        # a node with two contact columns (a break in the other row) is one strip
        set prev ""
        for {set i 0} {$i < [llength $nodes]} {incr i} {
            lassign [lindex $nodes $i] x net b
            lassign [fp::nodecontacts $plan $r $i] rect
            if {$prev ne "" && [lindex $prev 0] eq $net && [lindex $prev 1] == $b} {
                lassign [lindex $shapes end 1] a1 b1 a2 b2
                lassign $rect c1 d1 c2 d2
                lset shapes end 1 [list [expr {min($a1, $c1)}] [expr {min($b1, $d1)}] [expr {max($a2, $c2)}] [expr {max($b2, $d2)}]]
                continue
            }
            lappend shapes [list li $rect $net $r$i]
            set prev [list $net $b]
        }
    }
    set gx [dict get $plan gx]
    set gates [dict get $plan gates]
    for {set k 0} {$k < [llength $gx]} {incr k} {
        set x [lindex $gx $k]
        lappend shapes [list li [list [expr {$x - 0.085}] [expr {$fp::PADY - 0.165}] [expr {$x + 0.085}] [expr {$fp::PADY + 0.165}]] [lindex $gates $k] g$k]
        if {[lindex $gates $k] in {VGND VPWR}} {error "cell [dict get $plan name]: gate column $k is tied to [lindex $gates $k] (not supported)"}
    }
    foreach s [route::linkshapes $spec $plan] {lappend shapes $s}
    return $shapes
}

# li1 of the links: outboard bars joining the end nodes of both rows, and
# inner links straight through the band
proc route::linkshapes {spec plan} {
    set out {}
    set ncol [dict get $plan ncol]
    foreach {side v} [dict get $plan links] {
        lassign $v net xo xn
        set i [expr {$side eq "l" ? 0 : [llength [dict get $plan rows n nodes]] - 1}]
        set j [expr {$side eq "l" ? 0 : [llength [dict get $plan rows p nodes]] - 1}]
        lassign [fp::nodecontacts $plan n $i] nr
        lassign [fp::nodecontacts $plan p $j] pr
        set a [expr {min($xo, $xn) - 0.085}]
        set b [expr {max($xo, $xn) + 0.085}]
        lappend out [list li [list $a [lindex $nr 1] $b [lindex $nr 3]] $net] \
                    [list li [list [expr {$xo - 0.085}] [lindex $nr 1] [expr {$xo + 0.085}] [lindex $pr 3]] $net] \
                    [list li [list $a [lindex $pr 1] $b [lindex $pr 3]] $net]
    }
    dict for {k net} [dict get $plan inner] {
        set i [lsearch -index 2 [dict get $plan rows n nodes] $k]
        set j [lsearch -index 2 [dict get $plan rows p nodes] $k]
        lassign [fp::nodecontacts $plan n $i] nr
        lassign [fp::nodecontacts $plan p $j] pr
        set x [lindex [dict get $plan rows n nodes] $i 0]
        lappend out [list li [list [expr {$x - 0.085}] [lindex $nr 1] [expr {$x + 0.085}] [lindex $pr 3]] $net]
    }
    return [lmap s $out {list [lindex $s 0] [lmap v [lindex $s 1] {fp::r5 $v}] [lindex $s 2]}]
}

# connected groups of a net's fixed li1 rects
proc route::groups {rects} {
    set g {}
    foreach r $rects {
        set merged [list $r]
        set rest {}
        foreach grp $g {
            set hit 0
            foreach q $grp {if {[route::touch $q $r] || [route::overlaps $q $r]} {set hit 1; break}}
            if {$hit} {lappend merged {*}$grp} else {lappend rest $grp}
        }
        set g [concat $rest [list $merged]]
    }
    return $g
}

# Route every net: negotiated congestion (PathFinder). Every iteration rips
# up and reroutes every net, hardest first, at the cost of its edges plus the
# present use of conflicting edges by other nets; edges still in conflict
# after an iteration grow dearer (history) and the present use weighs more.
# Done when no two nets conflict and the fills and via spaces check.
# Returns dict: wires (net -> list of {layer rect}), access (pin -> {x y}),
# tries (iterations), fixed (the fixed shapes).
proc route::route {spec plan} {
    variable MAXIT; variable OCC; variable HIST; variable pfac; variable costc
    variable S; variable CONF; variable E; variable PFAC0; variable PGROW; variable HSTEP
    set W [dict get $plan W]
    set fixed [route::fixed $spec $plan]
    route::reset $W
    route::restore $fixed
    route::grid $plan
    route::landingedges $W
    route::conflicts
    set pins [dict get $spec pins]
    set netrects [dict create]
    foreach s $fixed {
        lassign $s l r net
        if {$l eq "li" && $net ni {VGND VPWR}} {dict lappend netrects $net $r}
    }
    dict for {p dir} $pins {if {![dict exists $netrects $p]} {error "cell [dict get $spec name]: pin $p has no shape"}}
    set todo {}
    dict for {net rects} $netrects {
        set g [route::groups $rects]
        if {[llength $g] > 1 || [dict exists $pins $net]} {lappend todo [list $net $g]}
    }
    set order [lmap t [lsort -command route::harder $todo] {lindex $t 0}]
    set groups [dict create]
    foreach t $todo {dict set groups [lindex $t 0] [lindex $t 1]}
    array unset OCC
    array unset HIST
    set pfac $PFAC0
    set routes [dict create]
    set why ""
    for {set it 1} {$it <= $MAXIT} {incr it} {
        set unrouted {}
        foreach net $order {
            # rip up
            if {[dict exists $routes $net]} {
                foreach e [dict get $routes $net edges] {
                    set OCC($e) [lsearch -all -inline -not -exact $OCC($e) $net]
                }
                dict unset routes $net
            }
            array unset costc
            set r [route::routenet $net [dict get $groups $net] [dict exists $pins $net]]
            if {$r eq ""} {lappend unrouted $net; continue}
            dict set routes $net $r
            foreach e [dict get $r edges] {lappend OCC($e) $net}
        }
        # conflicts left
        set bad {}
        dict for {net r} $routes {
            foreach e [dict get $r edges] {
                foreach f [concat [list $e] $CONF($e)] {
                    if {![info exists OCC($f)]} continue
                    foreach m $OCC($f) {if {$m ne $net} {lappend bad $e; break}}
                }
            }
        }
        set bad [lsort -integer -unique $bad]
        if {![llength $unrouted] && ![llength $bad]} {
            set v [route::validate $routes $fixed]
            if {[lindex $v 0] eq "ok"} {
                set wires [dict create]
                set access [dict create]
                dict for {net r} $routes {
                    dict set wires $net [concat [dict get $r shapes] [dict get [lindex $v 1] $net]]
                    if {[dict exists $r access]} {dict set access $net [dict get $r access]}
                }
                return [dict create wires $wires access $access tries $it fixed $fixed order $order]
            }
            # a fill or a via space failed: that net's edges grow dearer
            set why "[lindex $v 1] ([lindex $v 2])"
            foreach e [dict get $routes [lindex $v 1] edges] {lappend bad $e}
        } elseif {[llength $unrouted]} {
            set why "no path for [join $unrouted {, }]"
        } else {
            set why "[llength $bad] edges in conflict"
        }
        foreach e $bad {
            set HIST($e) [expr {([info exists HIST($e)] ? $HIST($e) : 0.0) + $HSTEP}]
        }
        set pfac [expr {$pfac * $PGROW}]
    }
    if {[info exists ::env(EH_ROUTEDEBUG)]} {route::dumproutes $::env(EH_ROUTEDEBUG) $routes $why}
    error "cell [dict get $spec name]: no wiring found for nets [join $order {, }] after $MAXIT iterations (last: $why): reorder the rows, widen a column or add a site" {} ROUTE
}
# The plan and the wiring of a cell: the column offsets worth trying
# (fp::offsets), the first that wires. Returns {plan route}; the error of the
# last offset (on the cell file's row line) when none wires.
proc route::place {spec} {
    set err ""
    foreach g0 [fp::offsets $spec] {
        set plan [fp::plan $spec $g0]
        if {![catch {route::route $spec $plan} rt opts]} {return [list $plan $rt]}
        if {[dict get $opts -errorcode] ne "ROUTE"} {return -options $opts $rt}
        set err $rt
    }
    cellspec::failat $spec rown $err
}

proc route::harder {a b} {
    upvar 1 pins pins
    lassign $a na ga; lassign $b nb gb
    set pa [dict exists $pins $na]; set pb [dict exists $pins $nb]
    if {$pa != $pb} {return [expr {$pb - $pa}]}
    set c [expr {[llength $gb] - [llength $ga]}]
    if {$c} {return $c}
    return [string compare $na $nb]
}

# one net: a pin's li1 path to a landing first, then its groups joined one by
# one, nearest first. Returns dict edges shapes ?access?, or "" (no path).
proc route::routenet {net grps ispin} {
    variable E; variable okc; variable own; variable LANDE
    array unset okc
    array unset own
    foreach l {li m1 mcon win} {set own($l) {}}
    set gsets [lmap g $grps {
        set gd [dict create]
        foreach v [route::inside $g] {dict set gd $v 1}
        set gd
    }]
    set res [dict create edges {} shapes {}]
    set start 0
    if {$ispin} {
        set tree [dict create]
        foreach gd $gsets {set tree [dict merge $tree $gd]}
        set p [route::path $tree [dict create ACC 1] $net 1]
        if {$p eq ""} {return ""}
        set edges [lindex $p 0]
        # edges run from the landing back to the tree
        set land [lindex $edges 0]
        lassign $LANDE($land) ax ay
        dict set res access [list $ax $ay]
        set sq [lmap v [list [expr {$ax - 0.085}] [expr {$ay - 0.085}] [expr {$ax + 0.085}] [expr {$ay + 0.085}]] {fp::r5 $v}]
        route::ownadd res li $sq
        lassign [lindex $E [lindex $edges end]] a b
        set from [expr {[dict exists $tree $a] ? $a : $b}]
        for {set k 0} {$k < [llength $gsets]} {incr k} {if {[dict exists [lindex $gsets $k] $from]} {set start $k}}
        foreach e $edges {
            dict lappend res edges $e
            lassign [lindex $E $e] a b rs
            foreach s $rs {
                lassign $s l r
                if {$l ne "win"} {route::ownadd res $l $r} else {lappend own(win) $r; dict set res window $r}
            }
            foreach v [list $a $b] {if {$v ne "ACC"} {lset gsets $start [dict merge [lindex $gsets $start] [dict create $v 1]]}}
        }
        array unset okc
    }
    set tree [lindex $gsets $start]
    set goals [lreplace $gsets $start $start]
    while {[llength $goals]} {
        set all [dict create]
        foreach gd $goals {set all [dict merge $all $gd]}
        set p [route::path $tree $all $net]
        if {$p eq ""} {return ""}
        set edges [lindex $p 0]
        set end ""
        if {[llength $edges]} {
            lassign [lindex $E [lindex $edges 0]] a b
            set end [expr {[dict exists $all $a] && ![dict exists $tree $a] ? $a : $b}]
        } else {
            foreach v [dict keys $tree] {if {[dict exists $all $v]} {set end $v; break}}
        }
        set gi -1
        for {set k 0} {$k < [llength $goals]} {incr k} {
            if {[dict exists [lindex $goals $k] $end]} {set gi $k; break}
        }
        foreach e $edges {
            dict lappend res edges $e
            lassign [lindex $E $e] a b rs
            dict set tree $a 1
            dict set tree $b 1
            foreach s $rs {route::ownadd res {*}$s}
        }
        array unset okc
        foreach v [dict keys [lindex $goals $gi]] {dict set tree $v 1}
        set goals [lreplace $goals $gi $gi]
    }
    return $res
}
proc route::ownadd {resv l r} {
    upvar 1 $resv res
    variable own
    lappend own($l) $r
    dict lappend res shapes [list $l $r]
}

# the routes together: every net's notches filled (legal against all) and
# every via 0.19 from every other. {ok fills} or {fail net why}
proc route::validate {routes fixed} {
    variable S
    route::restore $fixed
    dict for {net r} $routes {
        foreach s [dict get $r shapes] {route::add {*}$s $net}
    }
    variable keepout {}
    variable WIN
    dict for {net r} $routes {
        if {[dict exists $r window]} {lappend keepout [list [dict get $r window] $net]}
    }
    set fills [dict create]
    dict for {net r} $routes {
        set f [route::fillnotches $net [dict get $r shapes]]
        if {$f eq "fail"} {route::restore $fixed; return [list fail $net "a notch fill would touch another net"]}
        dict set fills $net $f
    }
    set ms $S(mcon)
    for {set i 0} {$i < [llength $ms]} {incr i} {
        for {set j [expr {$i + 1}]} {$j < [llength $ms]} {incr j} {
            set a [lindex $ms $i 0]; set b [lindex $ms $j 0]
            if {$a eq $b} continue
            if {[route::dist $a $b] < 0.19 - 1e-9} {
                set n [lindex $ms $i 1]
                route::restore $fixed
                return [list fail $n "vias closer than 0.19"]
            }
        }
    }
    route::restore $fixed
    return [list ok $fills]
}

# fill gaps narrower than the space between facing pieces of one net
# (routed against routed or fixed) on li1 and met1, unless the net already
# covers the gap; "fail" when a fill would come near another net
proc route::fillnotches {net mine} {
    variable S; variable SP; variable HW; variable nfixed
    set added {}
    foreach l {li m1} {
        set sp [dict get $SP $l]
        set w [expr {2 * [dict get $HW $l]}]
        set own {}
        set isfixed {}
        set k 0
        foreach s $S($l) {
            if {[lindex $s 1] eq $net} {lappend own [lindex $s 0]; lappend isfixed [expr {$k < $nfixed($l)}]}
            incr k
        }
        set n [llength $own]
        for {set i 0} {$i < $n} {incr i} {
            set a [lindex $own $i]
            for {set j [expr {$i + 1}]} {$j < $n} {incr j} {
                # the fixed shapes are the generator's own (legal as they are)
                if {[lindex $isfixed $i] && [lindex $isfixed $j]} continue
                set b [lindex $own $j]
                if {[route::touch $a $b] || [route::overlaps $a $b]} continue
                if {[route::dist $a $b] >= $sp - 1e-9} continue
                # facing edges only (a projection in common)
                lassign $a ax1 ay1 ax2 ay2
                lassign $b bx1 by1 bx2 by2
                if {min($ax2, $bx2) - max($ax1, $bx1) <= 1e-9 && min($ay2, $by2) - max($ay1, $by1) <= 1e-9} continue
                set br [route::bridge $a $b $w]
                if {[route::covered $br $own]} continue
                if {![route::legal $l $br $net]} {return fail}
                lappend own $br
                lappend isfixed 0
                lappend added [list $l $br]
            }
        }
    }
    foreach s $added {route::add {*}$s $net}
    return $added
}

# is rect covered by the union of rects? (exact for rectilinear shapes: every
# cell of the grid made by the edges inside rect is inside some rect)
proc route::covered {rect rects} {
    lassign $rect x1 y1 x2 y2
    set xs [list $x1 $x2]; set ys [list $y1 $y2]
    set cand {}
    foreach r $rects {
        lassign $r a b c d
        if {$c <= $x1 + 1e-9 || $a >= $x2 - 1e-9 || $d <= $y1 + 1e-9 || $b >= $y2 - 1e-9} continue
        lappend cand $r
        foreach v [list $a $c] {if {$v > $x1 && $v < $x2} {lappend xs $v}}
        foreach v [list $b $d] {if {$v > $y1 && $v < $y2} {lappend ys $v}}
    }
    set xs [lsort -real -unique $xs]; set ys [lsort -real -unique $ys]
    for {set i 0} {$i < [llength $xs] - 1} {incr i} {
        set cx [expr {([lindex $xs $i] + [lindex $xs [expr {$i+1}]]) / 2.0}]
        for {set j 0} {$j < [llength $ys] - 1} {incr j} {
            set cy [expr {([lindex $ys $j] + [lindex $ys [expr {$j+1}]]) / 2.0}]
            set in 0
            foreach r $cand {
                lassign $r a b c d
                if {$cx > $a && $cx < $c && $cy > $b && $cy < $d} {set in 1; break}
            }
            if {!$in} {return 0}
        }
    }
    return 1
}

# debugging aid (env EH_ROUTEDEBUG): the last routes of a failed cell
proc route::dumproutes {file routes why} {
    variable S
    set fh [open $file w]
    puts $fh "W all $why"
    foreach l {li m1 mcon} {foreach s $S($l) {puts $fh "S $l [lindex $s 1] [lindex $s 0]"}}
    dict for {net r} $routes {
        foreach s [dict get $r shapes] {puts $fh "S [lindex $s 0] $net [lindex $s 1]"}
    }
    close $fh
}
