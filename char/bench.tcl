# bench.tcl -- the one ngspice bench harness: writes a deck, runs ngspice once
# (models loaded once), and reads the measurements back.
#
# bench::corner NAME          -> dict {lib tt temp 25 vdd 1.8}
# bench::walkdeck corner cells deck
#       cells: list of {name netlist spec}; every cell gets its own inputs and
#       is walked through ncl::walk; returns the sample plan
# bench::run deck             -> dict measname -> value
# bench::walkcheck corner cells dir -> per-cell results {name {ok n fails}}

set _bench_here [file dirname [file normalize [info script]]]
source [file join $_bench_here .. tcl cellspec.tcl]
source [file join $_bench_here .. tcl ncl.tcl]

namespace eval bench {
    variable models [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
    variable corners {
        tt {lib tt temp 25  vdd 1.80}
        ss {lib ss temp 100 vdd 1.60}
    }
    variable period 4e-9     ;# one walk step
    variable slew   50e-12   ;# input 0-100 % ramp
    variable cload  5e-15    ;# load on each output
    # Disturb: in every step of a gate with state, a 4 uA current pushes its
    # state node yb toward the other rail from 0.3 to 0.9 of the step (9.6 fC).
    # A held node stays put (the weakest keeper, L 4 um at ss, gives more than
    # 4 uA); a node left floating (a cut hold path) flips and the output is
    # wrong at the end of the step.
    variable dist   4e-6
    variable distw  2.4e-9
}

proc bench::corner {name} {
    variable corners
    if {![dict exists $corners $name]} {error "unknown corner $name (tt|ss)"}
    return [dict get $corners $name]
}

# subckt port order: inputs, VGND VNB VPB VPWR, outputs (the kit's order)
proc bench::ports {spec} {
    set l [ncl::inputs $spec]
    lappend l VGND VNB VPB VPWR
    dict for {p d} [dict get $spec pins] {if {$d eq "output"} {lappend l $p}}
    return $l
}

proc bench::header {corner} {
    variable models
    set c [bench::corner $corner]
    set s "* ever-hold bench, corner $corner\n"
    append s ".lib \"$models\" [dict get $c lib]\n"
    append s ".temp [dict get $c temp]\n"
    # one thread: ngspice sets its OpenMP threads itself (OMP_NUM_THREADS is
    # ignored), and under make -j the second thread spins on the core of
    # another job (measured: every ngspice at half speed)
    append s ".option reltol=1e-3 savecurrents=0 num_threads=1\n"
    append s "VDD vdd 0 [dict get $c vdd]\n"
    return $s
}

# a time for the deck, in ns to 0.1 ps: %g-style rounding merged close PWL
# points late in a long walk (ngspice: "non-increasing PWL time points")
proc bench::ns {t} { return [format %.4fn [expr {$t * 1e9}]] }

# PWL current into yb: mid-step pulses against the held state (Y=1 means yb
# low: push it up; Y=0: pull it down)
proc bench::disturb {steps} {
    variable period; variable dist; variable distw
    set pts "0 0"
    set k 0
    foreach st $steps {
        if {$k > 0} {
            set a [expr {[lindex $st 1] ? $dist : -$dist}]
            set t0 [expr {($k + 0.3) * $period}]
            lappend pts [bench::ns $t0] 0 [bench::ns [expr {$t0 + 10e-12}]] $a \
                [bench::ns [expr {$t0 + $distw}]] $a [bench::ns [expr {$t0 + $distw + 10e-12}]] 0
        }
        incr k
    }
    return "PWL([join $pts { }])"
}

# PWL text for one input over the steps
proc bench::pwl {steps pin vdd} {
    variable period
    variable slew
    set pts "0 0"
    set prev 0
    set k 0
    foreach st $steps {
        set v [dict get [lindex $st 0] $pin]
        if {$v != $prev} {
            set t0 [expr {$k * $period}]
            lappend pts [bench::ns $t0] [expr {$prev * $vdd}] \
                        [bench::ns [expr {$t0 + $slew}]] [expr {$v * $vdd}]
            set prev $v
        }
        incr k
    }
    return "PWL([join $pts { }])"
}

proc bench::walkdeck {corner cells deck} {
    variable period
    variable cload
    set c [bench::corner $corner]
    set vdd [dict get $c vdd]
    set s [bench::header $corner]
    set plan {}
    set tend 0
    set i 0
    foreach cell $cells {
        lassign $cell name netlist spec
        append s ".include \"$netlist\"\n"
    }
    foreach cell $cells {
        lassign $cell name netlist spec
        incr i
        set steps [ncl::walk $spec]
        set conn {}
        foreach p [bench::ports $spec] {
            switch $p {
                VGND - VNB {lappend conn 0}
                VPB - VPWR {lappend conn vdd}
                default {lappend conn ${p}_$i}
            }
        }
        append s "X$i [join $conn { }] $name\n"
        append s "CL$i Y_$i 0 $cload\n"
        foreach p [ncl::inputs $spec] {
            append s "V${p}_$i ${p}_$i 0 [bench::pwl $steps $p $vdd]\n"
        }
        if {[ncl::hysteretic $spec]} {
            append s "ID$i 0 X$i.yb [bench::disturb $steps]\n"
        }
        set k 0
        foreach st $steps {
            set t [expr {($k + 0.95) * $period}]
            append s ".meas tran c${i}_s$k FIND v(Y_$i) AT=[bench::ns $t]\n"
            incr k
        }
        set tend [expr {max($tend, $k * $period)}]
        dict set plan $name [dict create index $i steps $steps]
    }
    # print step 10 ps; the time step may grow to 100 ps between edges
    # (ngspice would otherwise cap it at the print step: 4x the run time,
    # measured values within 60 uV of the capped run)
    append s ".tran 10p [bench::ns $tend] 0 100p\n.end\n"
    set fh [open $deck w]
    puts -nonewline $fh $s
    close $fh
    return $plan
}

# run ngspice in batch; returns dict of measurement -> value
proc bench::run {deck} {
    set log [file rootname $deck].log
    if {[catch {exec ngspice -b $deck > $log 2>@1} err]} {
        # ngspice returns non-zero on some warnings; the measurements decide
    }
    set fh [open $log]
    set text [read $fh]
    close $fh
    set res {}
    foreach {- k v} [regexp -all -inline -line {^\s*([a-z0-9_]+)\s*=\s*([-+0-9.eE]+)} $text] {
        dict set res $k $v
    }
    return $res
}

# Y at the end of a step as a logic level: 1 / 0 within 10 % of a rail, else X
proc bench::logic {v vdd} {
    if {$v > 0.9 * $vdd} {return 1}
    if {$v < 0.1 * $vdd} {return 0}
    return "X([format %.2f $v]V)"
}

# the samples of a walk deck: dict cell -> list of {step inputs model level}
proc bench::samples {plan res vdd} {
    set out {}
    dict for {name p} $plan {
        set i [dict get $p index]
        set k 0
        set l {}
        foreach st [dict get $p steps] {
            lassign $st vals exp
            set key c${i}_s$k
            set got [expr {[dict exists $res $key] ? [bench::logic [dict get $res $key] $vdd] : "none"}]
            lappend l [list $k $vals $exp $got]
            incr k
        }
        dict set out $name $l
    }
    return $out
}

# Walk every cell; a step passes when Y is within 10 % of VDD of the model.
proc bench::walkcheck {corner cells dir} {
    file mkdir $dir
    set deck [file join $dir walk_$corner.sp]
    set plan [bench::walkdeck $corner $cells $deck]
    set vdd [dict get [bench::corner $corner] vdd]
    set out {}
    dict for {name l} [bench::samples $plan [bench::run $deck] $vdd] {
        set fails {}
        foreach s $l {
            lassign $s k vals exp got
            if {$got ne $exp} {lappend fails "step $k inputs [bench::fmtvals $vals]: Y $got, model $exp"}
        }
        dict set out $name [list [expr {[llength $fails] == 0}] [llength $l] $fails]
    }
    return $out
}

proc bench::fmtvals {vals} {
    set s ""
    dict for {p v} $vals {append s $p=$v " "}
    return [string trim $s]
}

# ---- Liberty characterization (char/liberty.tcl drives these) -------------
#
# bench::kitgrid DRIVE          -> {slews loads} (s, F) of the kit's hd cells
#                                  of that drive (or2_DRIVE's delay tables),
#                                  reduced to the points in bench::gridpick
# bench::arcplan SPEC           -> per input the states its arcs start from,
#                                  derived from the set function (ncl.tcl)
# bench::leakstates SPEC        -> every {inputs y} state the gate can hold
# bench::charrun corner name netlist spec grid dir progress
#                               -> dict of measured arcs, energies, caps and
#                                  leakage: ONE ngspice session (models loaded
#                                  once), a control loop of transients
#
# Conventions (the kit's Liberty): delays input 50 % to output 50 %,
# transitions 20-80 %, the table's input slew is the 20-80 % time of a linear
# ramp (0-100 % = slew / 0.6). Energies: rise = E(VDD) - C_load VDD^2, fall =
# E(VDD) over the step (the load's energy is the tool's switching power; the
# leakage over a step, pA x ns, is below the printed resolution). Leakage:
# supply current of each held state after leakhold (gear: equals .op).

namespace eval bench {
    variable kitlib [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd lib \
                         sky130_fd_sc_hd__tt_025C_1v80.lib]
    # indices of the kit's 7 slews and 7 loads that the tables keep
    variable gridpick {0 1 2 3 4 5 6}
    # grid points (slew x load) simulated in parallel per transient
    variable batch 1
    # transient print step (= largest time step) is the step period / stepdiv
    variable stepdiv 50
    # integration method of the characterization transients (trap rings on
    # supply currents once the steps grow: leakage read 1000x off)
    variable method gear
    # forced time points per expected output transition in an event window
    variable ptsper 12
    # ... but no closer than the input ramp / rampdiv
    variable rampdiv 150
    variable topts {}
    # a leakage state is held this long before its supply current is read
    # (long enough for stacked internal nodes to reach their DC value)
    variable leakhold 1e-3
}

proc bench::kitgrid {drive} {
    variable kitlib
    variable gridpick
    set fh [open $kitlib]
    set text [read $fh]
    close $fh
    set at [string first "cell (\"sky130_fd_sc_hd__or2_$drive\")" $text]
    if {$at < 0} {error "kit Liberty has no or2_$drive"}
    set at [string first "cell_rise (" $text $at]
    if {![regexp -start $at {index_1\("([^"]+)"\);\s*index_2\("([^"]+)"\)} $text -> i1 i2]} {
        error "kit or2_$drive: no cell_rise indices"
    }
    set slews {}
    set loads {}
    foreach k $gridpick {
        lappend slews [expr {[string trim [lindex [split $i1 ,] $k]] * 1e-9}]
        lappend loads [expr {[string trim [lindex [split $i2 ,] $k]] * 1e-12}]
    }
    return [list $slews $loads]
}

# the subsets of a list, smallest first, then in list order
proc bench::subsets {l} {
    set n [llength $l]
    set out {}
    for {set m 0} {$m < (1 << $n)} {incr m} {
        set s {}
        for {set i 0} {$i < $n} {incr i} {if {($m >> $i) & 1} {lappend s [lindex $l $i]}}
        lappend out $s
    }
    return [lsort -command {apply {{a b} {expr {[llength $a] - [llength $b]}}}} $out]
}

# dict pin -> 0/1 with the pins of 'high' at 1
proc bench::vec {spec high} {
    set v {}
    foreach p [ncl::inputs $spec] {dict set v $p [expr {$p in $high}]}
    return $v
}

# For each input p: rise = the other inputs raised first (from NULL, Y held 0)
# so that p rising sets Y; the fall arc then lowers those others (Y held 1 by
# p alone) and p, the last input, falls and resets Y. nonsw = {N m y}: a
# state (N high, Y = y, reached by raising N+m and lowering m-N) in which p
# toggles without Y changing (input internal power); {} if none exists.
proc bench::arcplan {spec} {
    set ins [ncl::inputs $spec]
    set plan {}
    foreach p $ins {
        set others [lsearch -all -inline -not -exact $ins $p]
        set rise ""
        foreach s [bench::subsets $others] {
            if {![ncl::setfn $spec [bench::vec $spec $s]] &&
                [ncl::setfn $spec [bench::vec $spec [concat $s $p]]]} {set rise [list $s]; break}
        }
        if {$rise eq ""} {error "[dict get $spec name]: input $p never decides Y"}
        set rise [lindex $rise 0]
        # a minimal set term within the other inputs (to hold Y = 1 without p)
        set mo ""
        foreach t [ncl::minterms $spec] {
            if {$p ni $t} {set mo $t; break}
        }
        set nonsw {}
        foreach y {0 1} {
            foreach n [bench::subsets $others] {
                if {$y == 0} {
                    set ok [expr {![ncl::setfn $spec [bench::vec $spec $n]] &&
                                  ![ncl::setfn $spec [bench::vec $spec [concat $n $p]]]}]
                    set m {}
                } else {
                    set ok [expr {[llength $n] > 0 && $mo ne ""}]
                    set m $mo
                }
                if {$ok} {set nonsw [list $n $m $y]; break}
            }
            if {$nonsw ne ""} break
        }
        lappend plan [dict create pin $p rise $rise nonsw $nonsw]
    }
    return $plan
}

# every state {high y} the gate can be in: y = 0 unless the set function is
# true; y = 1 whenever any input is high (held) or the set function is true
proc bench::leakstates {spec} {
    set out {}
    foreach s [bench::subsets [ncl::inputs $spec]] {
        set f [ncl::setfn $spec [bench::vec $spec $s]]
        if {!$f} {lappend out [list $s 0]}
        if {[llength $s] > 0 && ($f || [ncl::hysteretic $spec])} {lappend out [list $s 1]}
    }
    return $out
}

# "PWL ..." alter vector from a list of {step value}: edges of 0-100 % time
# ramp start at step * period
proc bench::pwlvec {changes period ramp vdd} {
    set pts [list 0 0]
    set prev 0
    foreach c $changes {
        lassign $c k v
        if {$v == $prev} continue
        set t0 [expr {$k * $period}]
        lappend pts [format %.6e $t0] [format %.4f [expr {$prev * $vdd}]] [format %.6e [expr {$t0 + $ramp}]] [format %.4f [expr {$v * $vdd}]]
        set prev $v
    }
    return "\[ [join $pts { }] \]"
}

# the steps of one arc instance (input p): 0 settle, 1 raise rise-set, 2 p up
# (set arc), 3 lower the others, 4 p down (reset arc), 5 raise N+m, 6 lower
# m-N, 7 p up, 8 p down (no output change), end at 9
proc bench::arcsteps {spec arc} {
    set p [dict get $arc pin]
    set ch {}
    foreach q [ncl::inputs $spec] {
        set l {}
        if {$q eq $p} {
            lappend l {2 1} {4 0}
            if {[llength [dict get $arc nonsw]]} {lappend l {7 1} {8 0}}
        } else {
            if {$q in [dict get $arc rise]} {lappend l {1 1} {3 0}}
            lassign [dict get $arc nonsw] n m y
            if {$q in $n || $q in $m} {lappend l {5 1}}
            if {$q in $m && $q ni $n} {lappend l {6 0}}
        }
        dict set ch $q $l
    }
    return $ch
}

# step period for a slew (0-100 % ramp) and a load: edge, output swing, settle
proc bench::period {ramp load} {
    return [expr {4e-9 + 2.0 * $ramp + 60e3 * $load}]
}

# One job: every arc of one cell at one corner, at every grid point.
# grid: {slews loads}. Returns a dict:
#   arc,<pin>,<slewidx>,<loadidx> -> {dr tr df tf er ef cr cf}
#   nonsw,<pin>,<slewidx> -> {er ef}    leak,<i> -> {high y watts}
proc bench::charrun {corner name netlist spec grid dir {progress ""} {leak 1}} {
    variable batch
    variable leakhold
    file mkdir $dir
    lassign $grid slews loads
    set c [bench::corner $corner]
    set vdd [dict get $c vdd]
    set ins [ncl::inputs $spec]
    set plan [bench::arcplan $spec]
    set nin [llength $ins]
    # grid points in order, grouped 'batch' per transient
    set points {}
    for {set i 0} {$i < [llength $slews]} {incr i} {
        for {set j 0} {$j < [llength $loads]} {incr j} {lappend points [list $i $j]}
    }
    set nb [expr {min($batch, [llength $points])}]
    # the circuit: nb x nin instances, each with its own supply, load, inputs
    set s [bench::header $corner]
    append s ".include \"$netlist\"\n"
    append s ".option method=$bench::method $bench::topts\n"
    for {set b 0} {$b < $nb} {incr b} {
        for {set k 0} {$k < $nin} {incr k} {
            set x ${b}_$k
            set conn {}
            foreach p [bench::ports $spec] {
                switch $p {
                    VGND - VNB {lappend conn 0}
                    VPB - VPWR {lappend conn vdd$x}
                    default {lappend conn ${p}$x}
                }
            }
            append s "VDD$x vdd$x 0 $vdd\n"
            append s "X$x [join $conn { }] $name\n"
            append s "CL$x Y$x 0 1f\n"
            foreach p $ins {append s "V$p$x $p$x 0 PWL(0 0 1 0)\n"}
        }
    }
    # a source of breakpoints only: forces time points every 'dt' over the
    # event windows (gear takes long steps through an output edge during a
    # slow input ramp, and the 20-80 % crossings are interpolated)
    # (ngspice's alter takes some 1000 words: the points go to several sources)
    set nbp 1
    set head $s
    set s ".control\nset noaskquit\n"
    # keep only the vectors the measurements read
    set sv {}
    for {set b 0} {$b < $nb} {incr b} {
        for {set k 0} {$k < $nin} {incr k} {
            lappend sv v(Y${b}_$k) i(VDD${b}_$k)
            foreach p $ins {lappend sv v($p${b}_$k) i(V$p${b}_$k)}
        }
    }
    append s "save [join $sv { }]\n"
    set h [format %.4f [expr {0.5 * $vdd}]]
    set lo [format %.4f [expr {0.2 * $vdd}]]
    set hi [format %.4f [expr {0.8 * $vdd}]]
    set runs {}
    set r 0
    for {set at 0} {$at < [llength $points]} {incr at $nb} {
        set grp [lrange $points $at [expr {$at + $nb - 1}]]
        set per 0
        set dt 1
        set win 0
        foreach pt $grp {
            lassign $pt i j
            set ramp [expr {[lindex $slews $i] / 0.6}]
            set per [expr {max($per, [bench::period $ramp [lindex $loads $j]])}]
            # expected output 20-80 % time (low side) sets the point spacing
            set tout [expr {60e-12 + 10e3 * [lindex $loads $j]}]
            set dt [expr {min($dt, max($tout / $bench::ptsper, $ramp / $bench::rampdiv))}]
            set win [expr {max($win, $ramp + 0.3e-9 + 3 * $tout)}]
        }
        set wins [lrepeat [expr {int(ceil($win / $dt)) + 1}] x]
        set b 0
        foreach pt $grp {
            lassign $pt i j
            set ramp [expr {[lindex $slews $i] / 0.6}]
            set load [lindex $loads $j]
            for {set k 0} {$k < $nin} {incr k} {
                set x ${b}_$k
                set arc [lindex $plan $k]
                append s "alter CL$x = [format %.6e $load]\n"
                dict for {q l} [bench::arcsteps $spec $arc] {
                    append s "alter @V$q$x\[pwl\] = [bench::pwlvec $l $per $ramp $vdd]\n"
                }
            }
            incr b
        }
        set bp {}
        foreach q {2 4} {
            set t0 [expr {$q * $per}]
            for {set w 0} {$w < [llength $wins]} {incr w} {
                lappend bp [format %.6e [expr {$t0 + $w * $dt}]] [expr {$w % 2}]
            }
        }
        set chunks {}
        for {set w 0} {$w < [llength $bp]} {incr w 600} {
            lappend chunks [lrange $bp $w [expr {$w + 599}]]
        }
        set nbp [expr {max($nbp, [llength $chunks])}]
        set w 0
        foreach ck $chunks {
            append s "alter @VBP$w\[pwl\] = \[ [join $ck { }] \]\n"
            incr w
        }
        append s "@@BPRESET $w\n"
        append s "tran [format %.4e [expr {$per / $bench::stepdiv}]] [format %.6e [expr {9 * $per}]]\n"
        set b 0
        foreach pt $grp {
            lassign $pt i j
            for {set k 0} {$k < $nin} {incr k} {
                set x ${b}_$k
                set p [lindex $ins $k]
                set m r${r}x$x
                set t {}
                for {set q 0} {$q <= 9} {incr q} {lappend t [format %.6e [expr {$q * $per}]]}
                set e [format %.6e [expr {0.02 * $per}]]
                foreach {ev edge a z} [list r RISE 2 3 f FALL 4 5] {
                    set ta [lindex $t $a]
                    set tz [lindex $t $z]
                    append s "meas tran ${m}d$ev TRIG v($p$x) VAL=$h $edge=1 TD=$ta TARG v(Y$x) VAL=$h $edge=1 TD=$ta\n"
                    if {$edge eq "RISE"} {
                        append s "meas tran ${m}t$ev TRIG v(Y$x) VAL=$lo RISE=1 TD=$ta TARG v(Y$x) VAL=$hi RISE=1 TD=$ta\n"
                    } else {
                        append s "meas tran ${m}t$ev TRIG v(Y$x) VAL=$hi FALL=1 TD=$ta TARG v(Y$x) VAL=$lo FALL=1 TD=$ta\n"
                    }
                    append s "meas tran ${m}q$ev INTEG i(VDD$x) FROM=$ta TO=$tz\n"
                    append s "meas tran ${m}c$ev INTEG i(V$p$x) FROM=$ta TO=$tz\n"
                }
                # the state before and after every step (preconditioning, hold)
                foreach q {2 3 4 5 7 8 9} {
                    append s "meas tran ${m}y$q FIND v(Y$x) AT=[format %.6e [expr {$q * $per - $e}]]\n"
                }
                if {[llength [dict get [lindex $plan $k] nonsw]]} {
                    foreach {ev a z} {r 7 8 f 8 9} {
                        append s "meas tran ${m}n$ev INTEG i(VDD$x) FROM=[lindex $t $a] TO=[lindex $t $z]\n"
                    }
                    append s "meas tran ${m}ymax MAX v(Y$x) FROM=[lindex $t 7] TO=[lindex $t 9]\n"
                    append s "meas tran ${m}ymin MIN v(Y$x) FROM=[lindex $t 7] TO=[lindex $t 9]\n"
                }
            }
            incr b
        }
        append s "echo \"PROGRESS $r\"\ndestroy all\n"
        lappend runs [list $r $grp $per]
        incr r
    }
    # leakage: every state, held leakhold, reached from NULL with 50 ps edges;
    # the states are spread over the instances, one state per instance per run
    set states [expr {$leak ? [bench::leakstates $spec] : {}}]
    set ninst [expr {$nb * $nin}]
    set lper 2e-9
    set lr 0
    for {set at 0} {$at < [llength $states]} {incr at $ninst} {
        set grp [lrange $states $at [expr {$at + $ninst - 1}]]
        set u 0
        for {set b 0} {$b < $nb} {incr b} {
            for {set k 0} {$k < $nin} {incr k} {
                set x ${b}_$k
                set st [lindex $grp $u]
                if {$st eq ""} {set st {{} 0}}
                lassign $st high y
                # y = 1: raise high + a set term, then lower the term's extra pins
                set term {}
                if {$y} {
                    set best 99
                    foreach tm [ncl::minterms $spec] {
                        set extra [llength [lmap q $tm {if {$q in $high} continue; set q}]]
                        if {$extra < $best} {set best $extra; set term $tm}
                    }
                }
                append s "alter CL$x = 1e-15\n"
                foreach q $ins {
                    set l {}
                    if {$q in $high || $q in $term} {lappend l {1 1}}
                    if {$q in $term && $q ni $high} {lappend l {2 0}}
                    append s "alter @V$q$x\[pwl\] = [bench::pwlvec $l $lper 50e-12 $vdd]\n"
                }
                incr u
            }
        }
        append s "tran [format %.4e [expr {$lper / 20}]] [format %.6e [expr {3 * $lper + $leakhold}]] 0 [format %.4e [expr {$leakhold / 50}]]\n"
        set u 0
        for {set b 0} {$b < $nb} {incr b} {
            for {set k 0} {$k < $nin} {incr k} {
                set x ${b}_$k
                if {$u < [llength $grp]} {
                    set tz [format %.6e [expr {3 * $lper + $leakhold}]]
                    append s "meas tran k${lr}x${x}i FIND i(VDD$x) AT=$tz\n"
                    append s "meas tran k${lr}x${x}y FIND v(Y$x) AT=$tz\n"
                }
                incr u
            }
        }
        append s "echo \"PROGRESS leak$lr\"\ndestroy all\n"
        incr lr
    }
    append s "quit\n.endc\n.end\n"
    # the breakpoint sources, and the reset of those a run leaves unused
    for {set w 0} {$w < $nbp} {incr w} {append head "VBP$w bp$w 0 PWL(0 0 1 0)\nRBP$w bp$w 0 1k\n"}
    set out ""
    foreach line [split [string trimright $s \n] \n] {
        if {[regexp {^@@BPRESET (\d+)$} $line -> from]} {
            for {set w $from} {$w < $nbp} {incr w} {append out "alter @VBP$w\[pwl\] = \[ 0 0 1 0 \]\n"}
        } else {
            append out $line \n
        }
    }
    set s $head$out
    set deck [file join $dir char_$corner.sp]
    set fh [open $deck w]
    puts -nonewline $fh $s
    close $fh

    # run, streaming progress
    set log [file join $dir char_$corner.log]
    set lf [open $log w]
    set pipe [open |[list stdbuf -oL ngspice -b $deck < /dev/null 2>@1] r]
    set text ""
    set done 0
    set nruns [llength $runs]
    while {[gets $pipe line] >= 0} {
        puts $lf $line
        append text $line \n
        if {[regexp {^PROGRESS (\S+)} $line -> w]} {
            if {[string is integer $w]} {
                incr done
                set pts {}
                foreach pt [lindex $runs $w 1] {
                    lassign $pt i j
                    lappend pts [format "slew %.4fns load %.5fpF" [expr {[lindex $slews $i] * 1e9}] [expr {[lindex $loads $j] * 1e12}]]
                }
                set arcs [join [lmap a $ins {string cat $a "^ " $a v}] " "]
                puts "$progress point $done/$nruns [join $pts {, }] arcs $arcs"
            } else {
                puts "$progress leakage run $w done"
            }
            flush stdout
        }
    }
    catch {close $pipe}
    close $lf
    set res {}
    foreach {- k v} [regexp -all -inline -line {^\s*([a-z0-9_]+)\s*=\s*([-+0-9.eE]+)} $text] {
        dict set res $k $v
    }
    return [bench::charcollect $res $runs $plan $spec $grid $vdd $states $ninst $nb]
}

proc bench::need {res key} {
    if {![dict exists $res $key]} {error "measurement $key missing (see the ngspice log)"}
    return [dict get $res $key]
}

proc bench::charcollect {res runs plan spec grid vdd states ninst nb} {
    lassign $grid slews loads
    set ins [ncl::inputs $spec]
    set nin [llength $ins]
    set out {}
    set bad {}
    foreach run $runs {
        lassign $run r grp per
        set b 0
        foreach pt $grp {
            lassign $pt i j
            set load [lindex $loads $j]
            for {set k 0} {$k < $nin} {incr k} {
                set x ${b}_$k
                set m r${r}x$x
                set p [lindex $ins $k]
                set arc [lindex $plan $k]
                # the walk must have done what the plan says
                set want {2 0 3 1 4 1 5 0}
                if {[llength [dict get $arc nonsw]]} {
                    set y [lindex [dict get $arc nonsw] 2]
                    lappend want 7 $y 8 $y 9 $y
                }
                foreach {q w} $want {
                    set v [bench::need $res ${m}y$q]
                    if {[bench::logic $v $vdd] ne $w} {
                        lappend bad "$p point $i,$j: Y=[format %.3f $v] after step $q, expected $w"
                    }
                }
                set dr [bench::need $res ${m}dr]
                set tr [bench::need $res ${m}tr]
                set df [bench::need $res ${m}df]
                set tf [bench::need $res ${m}tf]
                set er [expr {-$vdd * [bench::need $res ${m}qr] - $load * $vdd * $vdd}]
                set ef [expr {-$vdd * [bench::need $res ${m}qf]}]
                set cr [expr {-[bench::need $res ${m}cr] / $vdd}]
                set cf [expr {[bench::need $res ${m}cf] / $vdd}]
                dict set out arc,$p,$i,$j [list $dr $tr $df $tf $er $ef $cr $cf]
                if {[llength [dict get $arc nonsw]]} {
                    set y [lindex [dict get $arc nonsw] 2]
                    set ymax [bench::need $res ${m}ymax]
                    set ymin [bench::need $res ${m}ymin]
                    if {$y && $ymin < 0.9 * $vdd || !$y && $ymax > 0.1 * $vdd} {
                        lappend bad "$p point $i,$j: Y moved while $p toggled (min $ymin max $ymax)"
                    }
                    if {$j == 0} {
                        set nr [expr {-$vdd * [bench::need $res ${m}nr]}]
                        set nf [expr {-$vdd * [bench::need $res ${m}nf]}]
                        dict set out nonsw,$p,$i [list $nr $nf]
                    }
                }
            }
            incr b
        }
    }
    # leakage
    set lr 0
    set u 0
    foreach st $states {
        set lr [expr {$u / $ninst}]
        set w [expr {$u % $ninst}]
        set x [expr {$w / $nin}]_[expr {$w % $nin}]
        set i [bench::need $res k${lr}x${x}i]
        set y [bench::need $res k${lr}x${x}y]
        if {[bench::logic $y $vdd] ne [lindex $st 1]} {
            lappend bad "leakage state [lindex $st 0] y=[lindex $st 1]: Y=[format %.3f $y]"
        }
        dict set out leak,$u [list {*}$st [expr {-$i * $vdd}]]
        incr u
    }
    if {[llength $bad]} {error "characterization walk wrong:\n  [join [lrange $bad 0 19] "\n  "]"}
    return $out
}
