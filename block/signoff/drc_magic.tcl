# drc_magic.tcl -- Magic full-style DRC of a routed block, read from its GDS.
#   EH_GDS=6_final.gds EH_TOP=top [EH_DEF=6_final.def] \
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc \
#         block/signoff/drc_magic.tcl < /dev/null
# env: EH_GDS  routed GDS (6_final.gds)           required
#      EH_TOP  top cell                            required
#      EH_DEF  routed DEF (6_final.def)            optional: names each error's instance
#      EH_LIST how many error lines to print       optional, default 200 (all are counted)
# prints:  DRC-MAGIC <top> <n>
#          REASON <count> <rule text>               one per violated rule
#          ERR <rule> @ x0 y0 x1 y1 (um) <where>    where is one of
#             "inside <cell> <use> [<def inst>]"  the same error is found in that
#                   cell checked alone, at the same place: the cell's own geometry
#             "over <cell> <use> [<def inst>]"    inside the cell's outline but not an
#                   error of the cell alone: block wiring or a neighbour's interaction
#             "top"                                 outside every cell: block wiring
#          INSIDE <cell> <n> / OVER <cell> <n> / TOP <n>   summary per cell type
# exit 0: no error; 1: errors; 2: missing input or a script error, printed as
# "DRC-MAGIC-ERROR ..." with no count. (A Tcl error in a magic script otherwise
# ends magic with 0 and no count: callers must also require the DRC-MAGIC line.)
proc fail {msg} {puts "DRC-MAGIC-ERROR $msg"; exit 2}

# child -> parent coordinates of a box (internal units). Magic orientation names:
# rotation 0/90/180/270 counter-clockwise, then "h" flips x or "v" flips y.
proc xform {orient x y} {
    set rot [string trimright $orient hv]
    switch $rot {
        0   {set p [list $x $y]}
        90  {set p [list [expr {-$y}] $x]}
        180 {set p [list [expr {-$x}] [expr {-$y}]]}
        270 {set p [list $y [expr {-$x}]]}
        default {error "orientation '$orient'"}
    }
    lassign $p x y
    if {[string match *h $orient]} {set x [expr {-$x}]}
    if {[string match *v $orient]} {set y [expr {-$y}]}
    return [list $x $y]
}
proc xbox {orient b} {
    lassign $b x0 y0 x1 y1
    lassign [xform $orient $x0 $y0] a0 b0
    lassign [xform $orient $x1 $y1] a1 b1
    return [list [expr {min($a0,$a1)}] [expr {min($b0,$b1)}] [expr {max($a0,$a1)}] [expr {max($b0,$b1)}]]
}
proc overlap {a b} {
    lassign $a ax0 ay0 ax1 ay1; lassign $b bx0 by0 bx1 by1
    expr {$ax0 <= $bx1 && $bx0 <= $ax1 && $ay0 <= $by1 && $by0 <= $ay1}
}

proc main {} {
    global env scale
    foreach v {EH_GDS EH_TOP} {
        if {![info exists env($v)] || $env($v) eq ""} {fail "env $v is not set"}
    }
    set gds [file normalize $env(EH_GDS)]
    set top $env(EH_TOP)
    if {![file readable $gds]} {fail "GDS '$gds' not found"}
    set def ""
    if {[info exists env(EH_DEF)] && $env(EH_DEF) ne ""} {
        set def [file normalize $env(EH_DEF)]
        if {![file readable $def]} {fail "DEF '$def' not found"}
    }
    set nlist 200
    if {[info exists env(EH_LIST)]} {set nlist $env(EH_LIST)}

    # readonly: cells keep their GDS and are not converted for writing (faster,
    # and nothing can be written back). Every cell, the kit's too, comes from
    # this one file, so "gds noduplicates" would have nothing to skip; it stays
    # off so that no cell already in memory can stand in for the file's version.
    gds readonly true
    # the router's via cells are wiring: flattened on input, an error at a via
    # is reported as block wiring ("top"), not as "over" a via cell
    gds flatglob VIA_*
    gds flatglob *_VIA*
    gds read $gds
    if {[lsearch -exact [cellname list allcells] $top] < 0} {fail "no cell '$top' in '$gds'"}
    load $top -silent
    select top cell
    # full style: the default drc(fast) leaves out the tap and latch-up rules
    drc style drc(full)
    drc check
    drc catchup
    set scale [cif scale out] ;# um per internal unit
    set errs [drc listall why]

    # DEF placements (abutment-box lower-left, um) -> instance name
    set defname [dict create]
    if {$def ne ""} {
        set fh [open $def]; set txt [read $fh]; close $fh
        if {![regexp {UNITS DISTANCE MICRONS (\d+)} $txt -> dbu]} {fail "DEF '$def' has no UNITS"}
        foreach {- inst cell x y} [regexp -all -inline {\n\s*-\s+(\S+)\s+(\S+)\s+\+\s+(?:PLACED|FIXED)\s+\(\s*(-?\d+)\s+(-?\d+)\s*\)} $txt] {
            dict set defname "$cell [expr {round($x * 1000.0 / $dbu)}] [expr {round($y * 1000.0 / $dbu)}]" $inst
        }
    }
    # the top's child uses: outline (abutment box, else bounding box), orientation
    set uses {}
    foreach u [instance list children] {
        set cell [instance list celldef $u]
        set bb [instance list abutment $u]
        if {[llength $bb] != 4} {select cell $u; set bb [box values]; select top cell}
        lappend uses [list $u $cell [instance list orientation $u] $bb]
    }

    # classify each error by the uses whose outline holds its centre
    set where {}
    set need {}
    foreach {why boxes} $errs {
        foreach b $boxes {
            lassign $b x0 y0 x1 y1
            set cx [expr {($x0 + $x1) / 2.0}]; set cy [expr {($y0 + $y1) / 2.0}]
            set hit {}
            foreach u $uses {
                lassign $u use cell orient ub
                lassign $ub ux0 uy0 ux1 uy1
                if {$cx >= $ux0 && $cx <= $ux1 && $cy >= $uy0 && $cy <= $uy1} {
                    lappend hit $u
                    if {[lsearch -exact $need $cell] < 0} {lappend need $cell}
                }
            }
            lappend where [list $why $b $hit]
        }
    }
    # each such cell checked alone (its own coordinates, its own outline)
    set alone [dict create]
    foreach cell $need {
        load $cell -silent
        select top cell
        drc check
        drc catchup
        if {[catch {property FIXED_BBOX} fb] || [llength $fb] != 4} {set fb [box values]}
        dict set alone $cell [list $fb [drc listall why]]
    }
    load $top -silent

    set n 0
    set lines {}
    set reasons [dict create]
    set summary [dict create]
    foreach w $where {
        lassign $w why b hit
        incr n
        dict incr reasons $why
        set tags {}
        foreach u $hit {
            lassign $u use cell orient ub
            lassign [dict get $alone $cell] fb cerrs
            # place the lone cell's errors of the same rule where this use puts them:
            # orient the cell's outline and errors, then move the outline onto the use's
            lassign [xbox $orient $fb] ox0 oy0
            set dx [expr {[lindex $ub 0] - $ox0}]; set dy [expr {[lindex $ub 1] - $oy0}]
            set own 0
            foreach {cwhy cboxes} $cerrs {
                if {$cwhy ne $why} continue
                foreach cb $cboxes {
                    lassign [xbox $orient $cb] a0 b0 a1 b1
                    if {[overlap [list [expr {$a0+$dx}] [expr {$b0+$dy}] [expr {$a1+$dx}] [expr {$b1+$dy}]] $b]} {set own 1; break}
                }
                if {$own} break
            }
            set key "$cell [expr {round([lindex $ub 0] * $scale * 1000)}] [expr {round([lindex $ub 1] * $scale * 1000)}]"
            set nm [expr {[dict exists $defname $key] ? [dict get $defname $key] : ""}]
            set kind [expr {$own ? "inside" : "over"}]
            lappend tags [string trim "$kind $cell $use $nm"]
            dict incr summary "[string toupper $kind] $cell"
        }
        if {$tags eq ""} {set tags [list top]; dict incr summary TOP}
        if {[llength $lines] < $nlist} {
            lappend lines "ERR $why @ [join [lmap v $b {um $v}] { }] [join $tags { / }]"
        }
    }
    puts "DRC-MAGIC $top $n"
    dict for {why k} $reasons {puts "REASON $k $why"}
    foreach l $lines {puts $l}
    if {$n > [llength $lines]} {puts "... [expr {$n - [llength $lines]}] more errors not listed (EH_LIST)"}
    dict for {c k} $summary {puts "$c $k"}
    return $n
}
proc um {v} {format %.3f [expr {$v * $::scale}]}
if {[catch {main} n]} {fail "script error: $n"}
exit [expr {$n > 0 ? 1 : 0}]
