# floorplan.tcl -- pure geometry of one cell from its spec (no Magic needed).
#
# The row template every cell shares (um, origin lower-left, height 2.72):
#   n row   n diffusions hang from NTOP (a narrower device ends higher);
#   p row   p diffusions hang from PTOP, so every p contact sits in one
#           row at PLICY near the top and the p row's lower part is free
#           for an li1 track (route.tcl);
#   pad band one poly-contact row at y = PADY, inside the kit's npc band
#           (0.975..1.345); each gate column has one pad there;
#   li1     rails like the kit's; contacts drawn per node by gen.tcl (the
#           generator's own contacts are replaced: one li1 strip per node,
#           as short as its licons allow);
#   wiring  derived from the nets by route.tcl (li1 first, met1 where li1
#           cannot, a via landing kept clear for every pin).
# Device columns: a node (shared diffusion contact) between two gates sits
# d = max(L/2 + 0.165) from each gate, which makes neighbouring poly pads
# 0.48 um apart at L = 0.15: the 0.27 um pad plus the 0.21 um poly space.
# A diffusion break ('|' in a row) puts both contacts and the 0.27 um
# diffusion space between two columns, in both rows; a row that does not
# break there keeps one node with two contact columns and diffusion between.

namespace eval fp {
    variable H     2.72
    variable SITE  0.46
    variable NTOP  0.82     ;# n diffusion top
    variable PTOP  2.44     ;# p diffusion top
    variable NWELL 1.305    ;# nwell bottom (kit); p diffusion keeps 0.18 above
    variable PADY  1.16     ;# poly contact centre (kit npc band 0.975..1.345)
    variable GC    0.165    ;# gate edge to diffusion-contact centre
    variable DMARG 0.135    ;# diffusion to cell edge: half the 0.27 diff space
    variable DIFFSP 0.27    ;# diffusion space (a break)
    variable CEXT  0.145    ;# diffusion past a contact column's centre
    variable LINKX 0.34     ;# outboard li1 link: gate centre to link centre
    variable PLICY 2.20     ;# centre of the p contacts (one licon per node)
    variable NMCY  0.59     ;# n strips cover an mcon landing here
    variable NWMAX 0.545
    variable PWMIN 0.42
}

proc fp::r5 {v} { return [expr {round($v / 0.005) * 0.005}] }
proc fp::fmt {v} { return [format %.3f [r5 $v]] }

# The plan of a cell: columns, nodes, widths, links. g0 (optional) is the x of
# gate 0; without it the leftmost legal place. Returns a dict (see the end).
proc fp::plan {spec {g0 ""}} {
    variable SITE; variable GC; variable DMARG; variable LINKX; variable DIFFSP; variable CEXT
    variable NWMAX; variable PTOP; variable NWELL; variable PWMIN
    set name [dict get $spec name]
    set W [expr {[dict get $spec sites] * $SITE}]
    lassign [cellspec::rowchain $spec n] nb ng ndevs nflip
    lassign [cellspec::rowchain $spec p] pb pg pdevs pflip
    set ncol [llength $ng]
    for {set k 0} {$k < $ncol} {incr k} {
        if {[lindex $ng $k] ne [lindex $pg $k]} {
            cellspec::failat $spec rowp "cell $name: gate column $k carries [lindex $ng $k] in row n but [lindex $pg $k] in row p (columns are strapped)"
        }
    }
    foreach d $ndevs {
        set w [dict get $spec devices $d w]
        if {$w > $NWMAX + 1e-9} {cellspec::failat $spec $d "cell $name: device $d W $w exceeds the n row ($NWMAX)"}
    }
    foreach d $pdevs {
        set w [dict get $spec devices $d w]
        if {$PTOP - $w < $NWELL + 0.18 - 1e-9} {cellspec::failat $spec $d "cell $name: device $d W $w exceeds the p row ([fmt [expr {$PTOP - $NWELL - 0.18}]])"}
    }
    # a break in either row is a break of the column pitch
    set brk {}
    for {set b 1} {$b < $ncol} {incr b} {
        if {[llength [lindex $nb $b]] == 2 || [llength [lindex $pb $b]] == 2} {lappend brk $b}
    }
    # half pitch of each column: the longer gate of the two rows sets it
    set dcol {}
    for {set k 0} {$k < $ncol} {incr k} {
        set ln [dict get $spec devices [lindex $ndevs $k] l]
        set lp [dict get $spec devices [lindex $pdevs $k] l]
        set d [r5 [expr {max($ln, $lp) / 2.0 + $GC}]]
        if {[dict exists $spec widen $k]} {
            set wd [dict get $spec widen $k]
            if {$wd < $d} {cellspec::failat $spec widen$k "cell $name: widen $k $wd is less than the column needs ($d)"}
            set d $wd
        }
        lappend dcol $d
    }
    dict for {k -} [dict get $spec widen] {
        if {$k >= $ncol} {cellspec::failat $spec widen$k "cell $name: widen $k: there is no gate column $k"}
    }
    set span 0.0
    set rel {0.0}
    for {set k 1} {$k < $ncol} {incr k} {
        set step [expr {[lindex $dcol [expr {$k-1}]] + [lindex $dcol $k]}]
        if {$k in $brk} {set step [expr {$step + 2 * $CEXT + $DIFFSP}]}
        set span [expr {$span + $step}]
        lappend rel [r5 $span]
    }
    # links: which end nodes are joined n-to-p outboard of the end gate
    set linkl ""; set linkr ""
    set inner {}
    foreach lk [dict get $spec links] {
        lassign $lk net k
        if {$k == 0} {set linkl $net} elseif {$k == $ncol} {set linkr $net} elseif {$k > 0 && $k < $ncol} {
            if {$k in $brk} {cellspec::failat $spec link$k "cell $name: link $net at node $k: a row breaks there"}
            # an inner link passes between two pads: 0.17 li space each side
            foreach c [list [expr {$k-1}] $k] {
                if {[lindex $dcol $c] < 0.34 - 1e-9} {
                    cellspec::failat $spec link$k "cell $name: link $net at inner node $k needs gate column $c widened to 0.34 (widen $c 0.34)"
                }
            }
            dict set inner $k $net
        } else {
            cellspec::failat $spec link$k "cell $name: link $net: there is no node $k"
        }
        foreach r {n p} bounds [list $nb $pb] {
            if {[lindex $bounds $k] ne $net} {cellspec::failat $spec link$k "cell $name: link $net at node $k but row $r has [lindex $bounds $k] there"}
        }
    }
    # left/right extents relative to gate 0: diffusion plus the margin; an
    # outboard link bar stands 0.34 from the end gate, 0.17 from the edge
    set dl [expr {[lindex $dcol 0] + $CEXT + $DMARG}]
    set dr [expr {[lindex $dcol end] + $CEXT + $DMARG}]
    if {$linkl ne ""} {set dl [expr {max($dl, $LINKX + 0.17)}]}
    if {$linkr ne ""} {set dr [expr {max($dr, $LINKX + 0.17)}]}
    set lo [r5 $dl]
    set hi [r5 [expr {$W - [lindex $rel end] - $dr}]]
    if {$hi < $lo - 1e-9} {
        set need [expr {$dl + [lindex $rel end] + $dr}]
        cellspec::failat $spec sites "cell $name: [dict get $spec sites] sites ([fmt $W] um) is too narrow: the rows need [fmt $need] um ([expr {int(ceil($need / $SITE - 1e-9))}] sites)"
    }
    if {$g0 eq ""} {set g0 $lo}
    if {$g0 < $lo - 1e-9 || $g0 > $hi + 1e-9} {error "cell $name: gate 0 at $g0 is outside $lo..$hi"}
    set gx {}
    foreach r $rel {lappend gx [r5 [expr {$g0 + $r}]]}
    # nodes of each row: one record {x net} per contact column
    set rows [dict create]
    foreach r {n p} bounds [list $nb $pb] devs [list $ndevs $pdevs] {
        set nodes {}
        for {set b 0} {$b <= $ncol} {incr b} {
            set nets [lindex $bounds $b]
            if {$b == 0} {
                lappend nodes [list [r5 [expr {[lindex $gx 0] - [lindex $dcol 0]}]] $nets $b]
            } elseif {$b == $ncol} {
                lappend nodes [list [r5 [expr {[lindex $gx end] + [lindex $dcol end]}]] $nets $b]
            } elseif {$b in $brk} {
                set xl [r5 [expr {[lindex $gx [expr {$b-1}]] + [lindex $dcol [expr {$b-1}]]}]]
                set xr [r5 [expr {[lindex $gx $b] - [lindex $dcol $b]}]]
                if {[llength $nets] == 2} {
                    lappend nodes [list $xl [lindex $nets 0] $b] [list $xr [lindex $nets 1] $b]
                } else {
                    # this row goes on: one node, two contact columns
                    lappend nodes [list $xl $nets $b] [list $xr $nets $b]
                }
            } else {
                lappend nodes [list [r5 [expr {[lindex $gx $b] - [lindex $dcol $b]}]] $nets $b]
            }
        }
        set widths [lmap d $devs {dict get $spec devices $d w}]
        dict set rows $r [dict create nodes $nodes devs $devs widths $widths bounds $bounds]
    }
    # outboard link bars: as far out as the edge allows, on an li1 track
    # when one is in reach (an output there needs no li1 of its own)
    set outs {}
    foreach side {l r} net [list $linkl $linkr] {
        if {$net eq ""} continue
        if {$side eq "r"} {
            set xn [r5 [expr {[lindex $gx end] + [lindex $dcol end]}]]
            set xmin [r5 [expr {[lindex $gx end] + $LINKX}]]
            set xmax [r5 [expr {$W - 0.17}]]
            set xo $xmin
            for {set i 0} {$i < 64} {incr i} {
                set t [r5 [expr {0.23 + $SITE * $i}]]
                if {$t >= $xmin - 1e-9 && $t <= $xmax + 1e-9} {set xo $t; break}
            }
        } else {
            set xn [r5 [expr {[lindex $gx 0] - [lindex $dcol 0]}]]
            set xmin 0.17
            set xmax [r5 [expr {[lindex $gx 0] - $LINKX}]]
            set xo $xmax
            for {set i 0} {$i < 64} {incr i} {
                set t [r5 [expr {0.23 + $SITE * $i}]]
                if {$t >= $xmin - 1e-9 && $t <= $xmax + 1e-9} {set xo $t}
            }
        }
        dict set outs $side [list $net $xo $xn]
    }
    # neighbouring columns on one net share their poly in the band
    set bridges {}
    for {set k 0} {$k < $ncol - 1} {incr k} {
        if {[lindex $ng $k] eq [lindex $ng [expr {$k+1}]] && ($k+1) ni $brk} {lappend bridges $k}
    }
    set nx [lmap n [dict get $rows n nodes] {lindex $n 0}]
    return [dict create name $name W [fmt $W] ncol $ncol gx $gx dcol $dcol breaks $brk \
                rows $rows gates $ng ndevs $ndevs pdevs $pdevs bridges $bridges \
                links $outs inner $inner g0 $g0 lo $lo hi $hi nx $nx]
}

# The offsets of gate 0 worth trying, best first: those that put the most
# gate columns, then nodes, on li1 tracks (a pad on a track is its own via
# landing). At most MAX.
proc fp::offsets {spec {max 4}} {
    set p [fp::plan $spec]
    set lo [dict get $p lo]
    set hi [dict get $p hi]
    set rel [lmap x [dict get $p gx] {expr {$x - $lo}}]
    set nrel [lmap x [dict get $p nx] {expr {$x - $lo}}]
    set cand {}
    for {set g $lo} {$g <= $hi + 1e-9} {set g [r5 [expr {$g + 0.005}]]} {
        set ong 0
        foreach r $rel {if {[fp::ontrack [expr {$g + $r}]]} {incr ong}}
        set onn 0
        foreach r $nrel {if {[fp::ontrack [expr {$g + $r}]]} {incr onn}}
        lappend cand [list $g $ong $onn]
    }
    set cand [lsort -real -index 0 $cand]
    set cand [lsort -integer -decreasing -index 2 $cand]
    set cand [lsort -integer -decreasing -index 1 $cand]
    return [lmap c [lrange $cand 0 [expr {$max - 1}]] {lindex $c 0}]
}
proc fp::ontrack {x} {
    set t [expr {($x - 0.23) / 0.46}]
    return [expr {abs($t - round($t)) < 1e-6}]
}

# li1 strip of a node in row r: {x1 y1 x2 y2} and the licon centres, from
# the node's contact y range (the narrower device next to it sets it)
proc fp::nodecontacts {plan r i} {
    variable NTOP; variable PTOP; variable PLICY; variable NMCY; variable H
    set rows [dict get $plan rows $r]
    lassign [lindex [dict get $rows nodes] $i] x net b
    set widths [dict get $rows widths]
    set ncol [dict get $plan ncol]
    # devices touching this contact column
    set ws {}
    foreach k [list [expr {$b - 1}] $b] {
        if {$k < 0 || $k >= $ncol} continue
        # at a break boundary the left column only touches the left contact
        if {$b in [dict get $plan breaks]} {
            set xs [lmap n [dict get $rows nodes] {if {[lindex $n 2] == $b} {lindex $n 0} else continue}]
            if {$k == $b - 1 && $x != [lindex $xs 0]} continue
            if {$k == $b && $x != [lindex $xs end]} continue
        }
        lappend ws [lindex $widths $k]
    }
    set w [tcl::mathfunc::min {*}$ws]
    set wmax [tcl::mathfunc::max {*}$ws]
    if {$r eq "n"} {
        set ylo [expr {$NTOP - $w}]
        set yhi $NTOP
        set n [expr {1 + int(floor(($w - 0.29) / 0.34 + 1e-9))}]
        set c [expr {($ylo + $yhi) / 2.0}]
        set ys {}
        for {set j 0} {$j < $n} {incr j} {lappend ys [r5 [expr {$c + ($j - ($n - 1) / 2.0) * 0.34}]]}
        set l1 [expr {min([lindex $ys 0] - 0.165, $NMCY - 0.085)}]
        set l2 [expr {max([lindex $ys end] + 0.165, $NMCY + 0.085)}]
        if {$net eq "VGND"} {set l1 0}
    } else {
        set ys [list $PLICY]
        set l1 [expr {$PLICY - 0.165}]
        set l2 [expr {$PLICY + 0.165}]
        if {$net eq "VPWR"} {set l2 $H}
    }
    return [list [list [fmt [expr {$x - 0.085}]] [fmt $l1] [fmt [expr {$x + 0.085}]] [fmt $l2]] $ys $w $wmax]
}
