# floorplan.tcl -- pure geometry of one cell from its spec (no Magic needed).
#
# The row template every cell shares (um, origin lower-left, height 2.72):
#   n row   diffusion tops aligned at NTOP, p row bottoms at PBOT;
#   pad band one poly-contact row at y = PADY, inside the kit's npc band
#           (0.975..1.345); each gate column has one pad there;
#   met1    five lanes between the rails: mcons land on n (n strips),
#           b (pads), p and q (p strips); w carries wires only. Pitches keep
#           a 0.23 mcon landing 0.14 from a wire or landing of the next lane;
#   li1     rails like the kit's, pins on li1 covering track crossings
#           (x = 0.23 + 0.46 i, y = 0.17 + 0.34 j).
# Device columns: a node (shared diffusion contact) between two gates sits
# d = max(L/2 + 0.165) from each gate, which makes neighbouring poly pads
# 0.48 um apart at L = 0.15: the 0.27 um pad plus the 0.21 um poly space.

namespace eval fp {
    variable H     2.72
    variable SITE  0.46
    variable NTOP  0.82     ;# n diffusion top: n li1 ends 0.155 below the pad li1
    variable PBOT  1.50     ;# p diffusion bottom: nwell at 1.305 encloses by 0.195
    variable PADY  1.16     ;# poly contact centre (kit npc band 0.975..1.345)
    variable GC    0.165    ;# gate edge to diffusion-contact centre
    variable DMARG 0.135    ;# diffusion to cell edge: half the 0.27 diff space
    variable LINKX 0.34     ;# outboard li1 link: gate centre to link centre
    variable lanes {n 0.59 w 0.915 b 1.24 p 1.61 q 1.98}
    # li1 tabs of the generated contacts end 0.14 past the diffusion; they
    # must stay 0.17 from the li1 rails: this caps W in each row.
    variable NWMAX 0.545
    variable PWMAX 0.945
}

proc fp::r5 {v} { return [expr {round($v / 0.005) * 0.005}] }
proc fp::fmt {v} { return [format %.3f [r5 $v]] }

# Columns, nodes, device parameters, pads, pins; errors name the cell.
proc fp::plan {spec} {
    variable SITE; variable GC; variable DMARG; variable LINKX
    variable NWMAX; variable PWMAX; variable lanes
    set name [dict get $spec name]
    set W [expr {[dict get $spec sites] * $SITE}]
    lassign [cellspec::rowchain $spec n] nn ng ndevs nflip
    lassign [cellspec::rowchain $spec p] pn pg pdevs pflip
    set ncol [llength $ng]
    for {set k 0} {$k < $ncol} {incr k} {
        if {[lindex $ng $k] ne [lindex $pg $k]} {
            cellspec::failat $spec rowp "cell $name: gate column $k carries [lindex $ng $k] in row n but [lindex $pg $k] in row p (columns are strapped)"
        }
    }
    # neighbours share a contact: a narrower gate's poly end would sit 0.02 um
    # from the wider device's diffusion, so a row has one width
    foreach r {n p} devs [list $ndevs $pdevs] {
        set w0 [dict get $spec devices [lindex $devs 0] w]
        foreach d $devs {
            if {abs([dict get $spec devices $d w] - $w0) > 1e-9} {
                cellspec::failat $spec $d "cell $name: row $r mixes widths ([lindex $devs 0] $w0, $d [dict get $spec devices $d w]): a row has one W"
            }
        }
    }
    foreach d [concat $ndevs $pdevs] {
        set dev [dict get $spec devices $d]
        set w [dict get $dev w]
        if {[dict get $dev type] eq "n" && $w > $NWMAX + 1e-9} {cellspec::failat $spec $d "cell $name: device $d W $w exceeds the n row ($NWMAX)"}
        if {[dict get $dev type] eq "p" && $w > $PWMAX + 1e-9} {cellspec::failat $spec $d "cell $name: device $d W $w exceeds the p row ($PWMAX)"}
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
        set span [expr {$span + [lindex $dcol [expr {$k-1}]] + [lindex $dcol $k]}]
        lappend rel [r5 $span]
    }
    # links: which end nodes are joined n-to-p outboard of the end gate
    set linkl ""; set linkr ""
    set inner {}
    foreach lk [dict get $spec links] {
        lassign $lk net k
        if {$k == 0} {set linkl $net} elseif {$k == $ncol} {set linkr $net} elseif {$k > 0 && $k < $ncol} {
            # an inner link passes between two pads: 0.17 li1 space each side
            foreach c [list [expr {$k-1}] $k] {
                if {[lindex $dcol $c] < 0.34 - 1e-9} {
                    cellspec::failat $spec link$k "cell $name: link $net at inner node $k needs gate column $c widened to 0.34 (widen $c 0.34)"
                }
            }
            dict set inner $k $net
        } else {
            cellspec::failat $spec link$k "cell $name: link $net: there is no node $k"
        }
        foreach r {n p} nodes [list $nn $pn] {
            if {[lindex $nodes $k] ne $net} {cellspec::failat $spec link$k "cell $name: link $net at node $k but row $r has [lindex $nodes $k] there"}
        }
    }
    # left/right extents relative to gate 0: diffusion plus the margin
    set dl [expr {[lindex $dcol 0] + 0.145 + $DMARG}]
    set dr [expr {[lindex $dcol end] + 0.145 + $DMARG}]
    if {$linkl ne ""} {set dl [expr {max($dl, $LINKX + 0.17)}]}
    # an unlinked end node that met1 must reach takes an mcon landing, which
    # keeps 0.14 from the cell edge (route::EDGE): node at 0.285 or more
    if {$linkl eq "" && ([fp::wired $spec [lindex $nn 0]] || [fp::wired $spec [lindex $pn 0]])} {
        set dl [expr {max($dl, [lindex $dcol 0] + 0.285)}]
    }
    if {$linkr eq "" && ([fp::wired $spec [lindex $nn end]] || [fp::wired $spec [lindex $pn end]])} {
        set dr [expr {max($dr, [lindex $dcol end] + 0.285)}]
    }
    if {$linkr ne ""} {set dr [expr {max($dr, $LINKX + 0.17)}]}
    set lo [r5 $dl]
    set hi [r5 [expr {$W - [lindex $rel end] - $dr}]]
    if {$hi < $lo - 1e-9} {
        set need [expr {$dl + [lindex $rel end] + $dr}]
        cellspec::failat $spec sites "cell $name: [dict get $spec sites] sites ([fmt $W] um) is too narrow: the rows need [fmt $need] um ([expr {int(ceil($need / $SITE - 1e-9))}] sites)"
    }
    # slide the columns to the first offset where every pin reaches a track
    set pins [dict get $spec pins]
    for {set g0 $lo} {$g0 <= $hi + 1e-9} {set g0 [r5 [expr {$g0 + 0.005}]]} {
        set gx {}
        foreach r $rel {lappend gx [r5 [expr {$g0 + $r}]]}
        set ok 1
        set pinpads {}
        dict for {p dir} $pins {
            if {$dir ne "input"} continue
            set best ""
            for {set k 0} {$k < $ncol} {incr k} {
                if {[lindex $ng $k] ne $p} continue
                set x [lindex $gx $k]
                # the pad li1 may reach sideways until 0.17 from the
                # neighbouring pad (or the outboard link, or the cell edge)
                if {$k > 0} {
                    set reachl [expr {$x - [lindex $gx [expr {$k-1}]] - 0.34}]
                } elseif {$linkl ne ""} {
                    set reachl [expr {$LINKX - 0.34}]
                } else {
                    set reachl [expr {$x - 0.085 - 0.085}]
                }
                if {$k < $ncol - 1} {
                    set reachr [expr {[lindex $gx [expr {$k+1}]] - $x - 0.34}]
                } elseif {$linkr ne ""} {
                    set reachr [expr {$LINKX - 0.34}]
                } else {
                    set reachr [expr {$W - $x - 0.17}]
                }
                # an inner li1 link at the node beside the gate is in the way too
                if {[dict exists $inner $k]} {
                    set reachl [expr {min($reachl, [lindex $dcol $k] - 0.34)}]
                }
                if {[dict exists $inner [expr {$k+1}]]} {
                    set reachr [expr {min($reachr, [lindex $dcol $k] - 0.34)}]
                }
                foreach t [list [expr {0.23 + $SITE * floor(($x - 0.23) / $SITE)}] \
                                [expr {0.23 + $SITE * ceil(($x - 0.23) / $SITE)}]] {
                    set t [r5 $t]
                    set dd [expr {abs($t - $x)}]
                    set reach [expr {$t < $x ? $reachl : $reachr}]
                    if {$dd <= $reach + 1e-9 && ($best eq "" || $dd < [lindex $best 2])} {
                        set best [list $k $t $dd]
                    }
                }
            }
            if {$best eq ""} {set ok 0; break}
            dict set pinpads $p [lrange $best 0 1]
        }
        if {!$ok} continue
        # an output on a link must also cover a track with its n/p strip
        set outs {}
        foreach side {l r} net [list $linkl $linkr] {
            if {$net eq ""} continue
            # the outboard li1 bar may stand anywhere between 0.34 from the
            # end gate and 0.17 from the cell edge: put it on a track
            if {$side eq "r"} {
                set xn [r5 [expr {[lindex $gx end] + [lindex $dcol end]}]]
                set xmin [r5 [expr {[lindex $gx end] + $LINKX}]]
                set xmax [r5 [expr {$W - 0.17}]]
            } else {
                set xn [r5 [expr {[lindex $gx 0] - [lindex $dcol 0]}]]
                set xmin 0.17
                set xmax [r5 [expr {[lindex $gx 0] - $LINKX}]]
            }
            set found ""
            for {set i 0} {$i < 64} {incr i} {
                set t [r5 [expr {0.23 + $SITE * $i}]]
                if {$side eq "r" && $t >= $xn - 1e-9 && $t <= $xmax + 1e-9} {set found $t; break}
                if {$side eq "l" && $t >= $xmin - 1e-9 && $t <= $xn + 1e-9} {set found $t}
            }
            if {$found eq "" && [dict exists $pins $net]} {set ok 0; break}
            if {$side eq "r"} {
                set xo [expr {$found eq "" ? $xmin : max($xmin, $found)}]
            } else {
                set xo [expr {$found eq "" ? $xmax : min($xmax, $found)}]
            }
            dict set outs $side [list $net [r5 $xo] $xn $found]
        }
        if {!$ok} continue
        # node x
        set nx {}
        lappend nx [r5 [expr {[lindex $gx 0] - [lindex $dcol 0]}]]
        for {set k 0} {$k < $ncol} {incr k} {
            lappend nx [r5 [expr {[lindex $gx $k] + [lindex $dcol $k]}]]
        }
        # an output on an inner link is the 0.17 li1 strip itself: its node
        # must stand on a track
        dict for {k net} $inner {
            if {[dict exists $pins $net] && [dict get $pins $net] eq "output"} {
                set x [lindex $nx $k]
                set t [expr {0.23 + $SITE * round(($x - 0.23) / $SITE)}]
                if {abs($t - $x) > 1e-6} {set ok 0}
            }
        }
        if {!$ok} continue
        set innerout [lmap {k net} $inner {set net}]
        dict for {p dir} $pins {
            if {$dir eq "output" && ($linkl ne $p && $linkr ne $p && $p ni $innerout)} {
                cellspec::failat $spec rown "cell $name: output $p must be on a link (n and p nodes joined in li1)"
            }
        }
        # neighbouring columns on one net share their poly in the band
        set bridges {}
        for {set k 0} {$k < $ncol - 1} {incr k} {
            if {[lindex $ng $k] eq [lindex $ng [expr {$k+1}]]} {lappend bridges $k}
        }
        return [dict create name $name W [fmt $W] bridges $bridges gx $gx nx $nx dcol $dcol \
                    nnodes $nn pnodes $pn gates $ng ndevs $ndevs pdevs $pdevs \
                    nflip $nflip pflip $pflip pinpads $pinpads links $outs \
                    inner $inner lanes $lanes]
    }
    cellspec::failat $spec sites "cell $name: no column offset puts every input pad within reach of an li1 track and the output on a track; widen the cell"
}

# x of a route terminal: nK/pK node K (outboard link x when linked), gK gate K
proc fp::termx {plan term} {
    regexp {^([npg])([0-9]+)$} $term -> kind k
    if {$kind eq "g"} {
        if {$k >= [llength [dict get $plan gx]]} {error "cell [dict get $plan name]: no gate column $k"}
        return [lindex [dict get $plan gx] $k]
    }
    if {$k >= [llength [dict get $plan nx]]} {error "cell [dict get $plan name]: no node $k"}
    set last [expr {[llength [dict get $plan nx]] - 1}]
    foreach {side v} [dict get $plan links] {
        if {($side eq "l" && $k == 0) || ($side eq "r" && $k == $last)} {
            # on the link, as far out as its bar but an mcon landing 0.14
            # from the cell edge (met1 of a neighbour may come to its edge)
            lassign $v net xo xn
            set W [dict get $plan W]
            set x [expr {max(0.285, min($W - 0.285, $xo))}]
            return [r5 [expr {max(min($xo, $xn), min(max($xo, $xn), $x))}]]
        }
    }
    return [lindex [dict get $plan nx] $k]
}


# does met1 have to reach NET at a row node? (not a rail, and on more than
# one device terminal: a node net on one drain/source alone needs no wire)
proc fp::wired {spec net} {
    if {$net in {VPWR VGND}} {return 0}
    set n 0
    dict for {d dev} [dict get $spec devices] {
        foreach t {d g s} {if {[dict get $dev $t] eq $net} {incr n}}
    }
    return [expr {$n > 1}]
}
