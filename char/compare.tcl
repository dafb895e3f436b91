# compare.tcl -- our cells against their kit composites (char/kitcomp.tcl),
# both from Magic-extracted R+C netlists, side by side in the SAME ngspice
# transients (bench::charrunmany): same input ramps, same load.
#
#   tclsh char/compare.tcl job CELLFILE NETLIST CORNER OUT.dat DIR KITDIR "CELL ..."
#       one cell at one corner; KITDIR holds <kitcell>.rc.spice; writes a
#       dict (ours, kit, slew, load) to OUT.dat; progress and a summary
#   tclsh char/compare.tcl report OUT.md DAT ...
#       reports/kit_compare.md: area, delay, energy per cycle, leakage, ratios
#   tclsh char/compare.tcl power CELLFILE NETLIST STATICFILE STATICNETLIST CORNER OUT.dat DIR KITDIR
#       an MOS-NDR cell, our static/semi-static cell of the same function and
#       the kit composite in the same transients, cycling NULL -> DATA -> NULL
#       at a sweep of rates: average power against frequency
#   tclsh char/compare.tcl ndrreport OUT.md DAT ...
#       reports/ndr_compare.md
#
# Operating point: input slew = the kit's middle table slew (index 3 of the
# or2 indices, 0.1225 ns 20-80 %); load FO4-like = 4 x the input capacitance
# of sky130_fd_sc_hd__inv_1 pin A in the kit's Liberty of the corner.

set _compare_here [file dirname [file normalize [info script]]]
source [file join $_compare_here liberty.tcl]
source [file join $_compare_here kitcomp.tcl]

namespace eval compare {
    variable kitlibs {
        tt sky130_fd_sc_hd__tt_025C_1v80.lib
        ss sky130_fd_sc_hd__ss_100C_1v60.lib
    }
}

# the kit's Liberty of a corner
proc compare::kitlib {corner} {
    variable kitlibs
    set f [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd lib [dict get $kitlibs $corner]]
    set fh [open $f]
    set text [read $fh]
    close $fh
    return $text
}

# a value of a cell's group in the kit Liberty: 'area' of the cell, or the
# 'capacitance' of one of its pins
proc compare::kitvalue {text cell what {pin ""}} {
    set i [string first "cell (\"$cell\")" $text]
    if {$i < 0} {error "kit Liberty has no $cell"}
    set j [string first "\n    cell (" $text [expr {$i + 1}]]
    if {$j < 0} {set j end}
    set g [string range $text $i $j]
    if {$pin ne ""} {
        set k [string first "pin (\"$pin\")" $g]
        if {$k < 0} {error "kit $cell has no pin $pin"}
        set g [string range $g $k end]
    }
    if {![regexp "\\m$what\\s*:\\s*(\[0-9.eE+-\]+)" $g -> v]} {error "kit $cell: no $what"}
    return $v
}

proc compare::oppoint {corner} {
    lassign [bench::kitgrid 1] slews loads
    set cin [compare::kitvalue [compare::kitlib $corner] sky130_fd_sc_hd__inv_1 capacitance A]
    return [list [lindex $slews 3] [expr {4 * $cin * 1e-12}]]
}

proc compare::suffix {name} {
    if {![regexp {__([a-z0-9]+_[0-9]+)$} $name -> s]} {error "$name: not a library cell name"}
    return $s
}

proc compare::job {cellfile netlist corner out dir kitdir all} {
    set spec [cellspec::load $cellfile]
    set name [dict get $spec name]
    set suffix [compare::suffix $name]
    set comp [kitcomp::get $suffix]
    set k [expr {[lsearch -exact $all $name] + 1}]
    set tag "\[compare $k/[llength $all] $name $corner\]"
    lassign [compare::kitfile $spec $dir $kitdir] kname kfile -
    lassign [compare::oppoint $corner] slew load
    puts [format "%s ours vs %s, slew %.4f ns, load %.2f fF (4 x inv_1 A)" $tag [dict get $comp desc] [expr {$slew * 1e9}] [expr {$load * 1e15}]]
    set d [bench::charrunmany $corner [list [list $name [file normalize $netlist]] [list $kname [file normalize $kfile]]] \
               $spec [list [list $slew] [list $load]] $dir $tag]
    set res [dict create slew $slew load $load desc [dict get $comp desc] \
                 ours [dict get $d $name] kit [dict get $d $kname]]
    lib::write $out "$res\n"
    foreach who {ours kit} {
        set s [compare::summary $spec [dict get $res $who]]
        puts [format "%s %-4s delay rise %.1f ps fall %.1f ps, cycle %.2f fJ, leakage %.3f nW" $tag $who \
                  [expr {[dict get $s dr] * 1e12}] [expr {[dict get $s df] * 1e12}] [expr {[dict get $s ecyc] * 1e15}] [expr {[dict get $s leak] * 1e9}]]
    }
}

# one side's numbers: worst input's delays and transitions, the largest
# cycle energy (supply + inputs) over the inputs, mean leakage over the
# held states
proc compare::summary {spec d} {
    set s [dict create dr 0 df 0 tr 0 tf 0 ecyc 0 esup 0 ein 0]
    foreach p [ncl::inputs $spec] {
        lassign [dict get $d arc,$p,0,0] dr tr df tf
        lassign [dict get $d cycle,$p,0,0] es ei
        foreach k {dr tr df tf} {dict set s $k [expr {max([dict get $s $k], [set $k])}]}
        if {$es + $ei > [dict get $s ecyc]} {
            dict set s ecyc [expr {$es + $ei}]
            dict set s esup $es
            dict set s ein $ei
        }
    }
    set sum 0.0
    set n 0
    dict for {k v} $d {
        if {[string match leak,* $k]} {set sum [expr {$sum + [lindex $v 2]}]; incr n}
    }
    dict set s leak [expr {$sum / $n}]
    return $s
}

proc compare::report {out dats} {
    set rows {}
    foreach f [lsort $dats] {
        # <dir>/<cell>.<corner>.dat
        regexp {([^/]+)\.(tt|ss)\.dat$} $f -> name corner
        set fh [open $f]; set d [read $fh]; close $fh
        set spec [cellspec::load [file join [file dirname [file dirname [file normalize [info script]]]] cells $name $name.tcl]]
        dict set rows $name $corner [list $spec $d]
    }
    set kit [compare::kitlib tt]
    set s "# Kit comparison\n\n"
    append s "Generated by `char/compare.tcl` (`make compare`). Each of our cells and its smallest kit composite with the same\n"
    append s "set/hold behaviour (`char/kitcomp.tcl`) run side by side in the same ngspice transients, both from Magic-extracted\n"
    append s "R+C netlists (the kit cells extracted from the kit's own layout), driven by the same input ramps\n"
    append s "(slew 0.1225 ns, 20-80 %) into the same FO4-like load (4 × the kit inv_1 input capacitance at the corner).\n\n"
    append s "- delay: the worst input's decisive arc, input 50 % to output 50 % (set ↑ / reset ↓).\n"
    append s "- cycle energy: one NULL→DATA→NULL cycle of the decisive input's arcs (steps 1-4 of the arc walk, the load\n"
    append s "  included), from the cell's supply plus the input drivers (VDD × the charge they deliver); the input\n"
    append s "  with the largest total.\n"
    append s "- leakage: mean over every state the gate can hold.\n"
    append s "- area: ours = sites × 0.46 × 2.72 um²; kit = the sum of the composite's cells' Liberty areas.\n"
    append s "- ratio = ours / kit: below 1 we are better (smaller, faster, less energy, less leakage).\n\n"
    foreach corner {tt ss} {
        append s "## [expr {$corner eq "tt" ? "tt_025C_1v80" : "ss_100C_1v60"}]\n\n"
        append s "| cell | kit composite | area um² ours / kit | delay ↑ ps ours / kit | delay ↓ ps ours / kit | cycle energy fJ ours / kit | leakage pW ours / kit | ratios area · ↑ · ↓ · energy · leakage |\n"
        append s "|---|---|---|---|---|---|---|---|\n"
        dict for {name byc} $rows {
            if {![dict exists $byc $corner]} continue
            lassign [dict get $byc $corner] spec d
            set comp [kitcomp::get [compare::suffix $name]]
            set aours [expr {[dict get $spec sites] * 0.46 * 2.72}]
            set akit 0.0
            foreach i [dict get $comp insts] {set akit [expr {$akit + [compare::kitvalue $kit sky130_fd_sc_hd__[lindex $i 0] area]}]}
            set o [compare::summary $spec [dict get $d ours]]
            set k [compare::summary $spec [dict get $d kit]]
            set ratios [list [expr {$aours / $akit}]]
            foreach q {dr df ecyc leak} {lappend ratios [expr {[dict get $o $q] / [dict get $k $q]}]}
            append s [format "| `%s` | %s | %.2f / %.2f | %.1f / %.1f | %.1f / %.1f | %.2f / %.2f | %.1f / %.1f | %s |\n" \
                $name [dict get $comp desc] $aours $akit \
                [expr {[dict get $o dr] * 1e12}] [expr {[dict get $k dr] * 1e12}] \
                [expr {[dict get $o df] * 1e12}] [expr {[dict get $k df] * 1e12}] \
                [expr {[dict get $o ecyc] * 1e15}] [expr {[dict get $k ecyc] * 1e15}] \
                [expr {[dict get $o leak] * 1e12}] [expr {[dict get $k leak] * 1e12}] \
                [join [lmap r $ratios {format %.2f $r}] " · "]]
        }
        append s "\n"
    }
    lib::write $out $s
}

# the composite of a cell as a subcircuit file in dir (our port order)
proc compare::kitfile {spec dir kitdir} {
    set name [dict get $spec name]
    set suffix [compare::suffix $name]
    set comp [kitcomp::get $suffix]
    set nets {}
    set inc ""
    foreach kc [lsort -unique [lmap i [dict get $comp insts] {lindex $i 0}]] {
        set f [file normalize [file join $kitdir sky130_fd_sc_hd__$kc.rc.spice]]
        if {![file exists $f]} {error "$name: kit netlist $f missing"}
        dict set nets $kc $f
        append inc ".include \"$f\"\n"
    }
    set kname kit_$suffix
    set kfile [file normalize [file join $dir $kname.spice]]
    file mkdir $dir
    set fh [open $kfile w]
    puts -nonewline $fh "* $name's kit composite: [dict get $comp desc]\n$inc[kitcomp::wrapper $kname $suffix [bench::ports $spec] $nets]"
    close $fh
    return [list $kname $kfile [dict get $comp desc]]
}

# cycle rates of the power sweep (NULL -> DATA -> NULL cycles per second)
set compare::freqs {1e6 3e6 1e7 3e7 1e8}

proc compare::power {cellfile netlist sfile snetlist corner out dir kitdir} {
    set spec [cellspec::load $cellfile]
    set name [dict get $spec name]
    set sname [dict get [cellspec::load $sfile] name]
    lassign [compare::kitfile $spec $dir $kitdir] kname kfile desc
    lassign [compare::oppoint $corner] slew load
    set cells [list [list $name [file normalize $netlist]] [list $sname [file normalize $snetlist]] [list $kname $kfile]]
    set tag "\[power $name $corner\]"
    # the fastest rates may be too fast for a cell (its walk then fails):
    # drop them one by one
    set fs $compare::freqs
    while {[llength $fs]} {
        set pers [lmap f $fs {expr {1.0 / (4 * $f)}}]
        puts "$tag [llength $fs] rates, [format %.0f [expr {[lindex $fs 0] / 1e6}]]-[format %.0f [expr {[lindex $fs end] / 1e6}]] MHz, $name vs $sname vs $desc"
        if {![catch {bench::charrunmany $corner $cells $spec [list [list $slew] [list $load] $pers] $dir $tag 1} d]} break
        puts "$tag [format %.0f [expr {[lindex $fs end] / 1e6}]] MHz too fast: [lindex [split $d \n] 0]"
        set fs [lrange $fs 0 end-1]
    }
    if {![llength $fs]} {error "$name: no rate works"}
    set res [dict create slew $slew load $load freqs $fs names [list $name $sname $kname] desc $desc data $d]
    lib::write $out "$res\n"
    foreach c [list $name $sname $kname] {
        set p [lindex [ncl::inputs $spec] 0]
        set row {}
        for {set j 0} {$j < [llength $fs]} {incr j} {
            lassign [dict get $d $c cycle,$p,0,$j] es ei eraw
            lappend row [format %.3g [expr {($eraw + $ei) * [lindex $fs $j]}]]
        }
        puts "$tag $c: power W at [join [lmap f $fs {format %.0fMHz [expr {$f / 1e6}]}] { }]: $row"
    }
}

proc compare::ndrreport {out dats} {
    set root [file dirname [file dirname [file normalize [info script]]]]
    set kit [compare::kitlib tt]
    set s "# MOS-NDR cells against our static/semi-static cells and the kit composites\n\n"
    append s "Generated by `char/compare.tcl` (`make compare`). For each MOS-NDR cell, three circuits run side by side in the\n"
    append s "same ngspice transients, all from Magic-extracted R+C netlists: the MOS-NDR cell, our cell of the same function,\n"
    append s "and its kit composite (`char/kitcomp.tcl`). The first input's arc walk (NULL → DATA → NULL: the other inputs\n"
    append s "rise, the input sets Y, the others fall, the input resets Y) is repeated as one cycle of four equal steps at each\n"
    append s "rate, with the same input ramps (slew 0.1225 ns) into an FO4-like load (4 × kit inv_1 A).\n\n"
    append s "- power = (supply energy + input drivers' energy) of one cycle × rate: static current included.\n"
    append s "- delay: set ↑ / reset ↓, input 50 % to Y 50 %, at the slowest rate.\n"
    append s "- static: mean supply power over every state the gate can hold (the Liberty's cell_leakage_power).\n"
    append s "- crossover: the rate above which the MOS-NDR cell draws less power than the other circuit (log-linear\n"
    append s "  interpolation between swept rates); \"none\" when it never does within the sweep.\n\n"
    foreach f [lsort $dats] {
        regexp {([^/]+)\.power\.(tt|ss)\.dat$} $f -> name corner
        set fh [open $f]; set r [read $fh]; close $fh
        lassign [dict get $r names] nd st kn
        set d [dict get $r data]
        set fs [dict get $r freqs]
        set spec [cellspec::load [file join $root cells $nd $nd.tcl]]
        set sspec [cellspec::load [file join $root cells $st $st.tcl]]
        set p [lindex [ncl::inputs $spec] 0]
        set comp [kitcomp::get [compare::suffix $nd]]
        set akit 0.0
        set nkit 0
        foreach i [dict get $comp insts] {
            set akit [expr {$akit + [compare::kitvalue $kit sky130_fd_sc_hd__[lindex $i 0] area]}]
        }
        set rows [list [list $nd [expr {[dict get $spec sites] * 0.46 * 2.72}] [dict size [dict get $spec devices]]] \
                       [list $st [expr {[dict get $sspec sites] * 0.46 * 2.72}] [dict size [dict get $sspec devices]]] \
                       [list "kit: [dict get $r desc]" $akit "–"]]
        append s "## $nd, [expr {$corner eq "tt" ? "tt_025C_1v80" : "ss_100C_1v60"}]\n\n"
        append s "| circuit | area um² | transistors | delay ↑ ps | delay ↓ ps | static µW | [join [lmap f $fs {format "%g MHz µW" [expr {$f / 1e6}]}] { | }] |\n"
        append s "|---|---|---|---|---|---|[string repeat ---| [llength $fs]]\n"
        set power {}
        foreach c [list $nd $st $kn] row $rows {
            lassign $row label area nt
            lassign [dict get $d $c arc,$p,0,0] dr - df
            set lk 0.0; set n 0
            dict for {k v} [dict get $d $c] {if {[string match leak,* $k]} {set lk [expr {$lk + [lindex $v 2]}]; incr n}}
            set pw {}
            for {set j 0} {$j < [llength $fs]} {incr j} {
                lassign [dict get $d $c cycle,$p,0,$j] es ei eraw
                lappend pw [expr {($eraw + $ei) * [lindex $fs $j]}]
            }
            dict set power $c $pw
            append s [format "| %s | %.2f | %s | %.0f | %.0f | %.3g | %s |\n" $label $area $nt [expr {$dr * 1e12}] [expr {$df * 1e12}] \
                [expr {$lk / $n * 1e6}] [join [lmap w $pw {format %.3f [expr {$w * 1e6}]}] { | }]]
        }
        append s "\n"
        foreach other [list $st $kn] label [list $st "the kit composite"] {
            set a [dict get $power $nd]
            set b [dict get $power $other]
            set cross "none within [format %g [expr {[lindex $fs end] / 1e6}]] MHz"
            for {set j 1} {$j < [llength $fs]} {incr j} {
                set d0 [expr {[lindex $a [expr {$j - 1}]] - [lindex $b [expr {$j - 1}]]}]
                set d1 [expr {[lindex $a $j] - [lindex $b $j]}]
                if {$d0 > 0 && $d1 <= 0} {
                    set l0 [expr {log([lindex $fs [expr {$j - 1}]])}]
                    set l1 [expr {log([lindex $fs $j])}]
                    set cross [format "%.0f MHz" [expr {exp($l0 + ($l1 - $l0) * $d0 / ($d0 - $d1)) / 1e6}]]
                    break
                }
            }
            if {[lindex $a 0] <= [lindex $b 0]} {set cross "below it already at the slowest rate"}
            append s "Crossover against $label: $cross.\n\n"
        }
    }
    lib::write $out $s
}

# ---- main ------------------------------------------------------------------
if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    switch [lindex $argv 0] {
        job {
            lassign $argv - cellfile netlist corner out dir kitdir all
            compare::job $cellfile $netlist $corner $out $dir $kitdir $all
        }
        report {
            compare::report [lindex $argv 1] [lrange $argv 2 end]
        }
        power {
            lassign $argv - cellfile netlist sfile snetlist corner out dir kitdir
            compare::power $cellfile $netlist $sfile $snetlist $corner $out $dir $kitdir
        }
        ndrreport {
            compare::ndrreport [lindex $argv 1] [lrange $argv 2 end]
        }
        default {error "usage: compare.tcl job|report ..."}
    }
}
