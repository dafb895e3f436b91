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
    variable reltol 1e-3     ;# ngspice's default, written out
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

# variant mm: the corner's mismatch section (<lib>_mm, Monte Carlo)
proc bench::header {corner {variant ""}} {
    variable models
    set c [bench::corner $corner]
    set s "* ever-hold bench, corner $corner\n"
    append s ".lib \"$models\" [dict get $c lib][expr {$variant eq "mm" ? "_mm" : ""}]\n"
    append s ".temp [dict get $c temp]\n"
    # one thread: ngspice sets its OpenMP threads itself (OMP_NUM_THREADS is
    # ignored), and under make -j the second thread spins on the core of
    # another job (measured: every ngspice at half speed)
    append s ".option reltol=$bench::reltol savecurrents=0 num_threads=1\n"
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
    # (in the deck's folder: model warnings, bsim4v5.out, land there)
    set here [pwd]
    cd [file dirname $deck]
    set rc [catch {exec ngspice -b [file normalize [file join $here $deck]] > [file normalize [file join $here $log]] 2>@1} err]
    cd $here
    if {$rc} {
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
# E(VDD) over the step (the load's energy is the tool's switching power),
# each less the static power the step ends with times the step (that is the
# new state's leakage: pA x ns for CMOS cells, tens of uA for MOS-NDR ones).
# Leakage: supply current of each held state after leakhold (gear: equals
# .op).

namespace eval bench {
    variable kitlib [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd lib \
                         sky130_fd_sc_hd__tt_025C_1v80.lib]
    # indices of the kit's 7 slews and 7 loads that the tables keep
    variable gridpick {0 1 2 3 4 5 6}
    # transient print step (= largest time step): the step period / stepdiv
    variable stepdiv 10
    # integration method of the characterization transients (trap rings on
    # supply currents once the steps grow: leakage read 1000x off)
    variable method gear
    # charge tolerance of the time-step control: ngspice's default (1e-14 C)
    # is above the whole charge of a cell's internal node (a few fF x 1.8 V),
    # so the step control ignored those nodes and gear stepped through the
    # output edges (20-80 % times 10-15 % long). 1e-17 C puts the step
    # control on them; against a run 10x tighter, see char/README.md.
    variable chgtol 1e-17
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

# The measurements of one run (instance k: the arcs of input k)
proc bench::measlines {spec plan run vdd c} {
    dict with run {}
    set ins [ncl::inputs $spec]
    set h [format %.4f [expr {0.5 * $vdd}]]
    set lo [format %.4f [expr {0.2 * $vdd}]]
    set hi [format %.4f [expr {0.8 * $vdd}]]
    set t {}
    for {set q 0} {$q <= 9} {incr q} {lappend t [format %.6e [expr {$q * $per}]]}
    set e [format %.6e [expr {0.02 * $per}]]
    set cmd ""
    for {set k 0} {$k < [llength $ins]} {incr k} {
        set p [lindex $ins $k]
        set x ${c}_$k
        set m r${r}x$x
        foreach {ev edge a z} [list r RISE 2 3 f FALL 4 5] {
            set ta [lindex $t $a]
            append cmd "meas tran ${m}d$ev TRIG v($p$x) VAL=$h $edge=1 TD=$ta TARG v(Y$x) VAL=$h $edge=1 TD=$ta\n"
            if {$edge eq "RISE"} {
                append cmd "meas tran ${m}t$ev TRIG v(Y$x) VAL=$lo RISE=1 TD=$ta TARG v(Y$x) VAL=$hi RISE=1 TD=$ta\n"
            } else {
                append cmd "meas tran ${m}t$ev TRIG v(Y$x) VAL=$hi FALL=1 TD=$ta TARG v(Y$x) VAL=$lo FALL=1 TD=$ta\n"
            }
        }
        # the state before and after every step (preconditioning, hold);
        # the charge meters at the step boundaries (step 1 starts the
        # NULL -> DATA -> NULL cycle of steps 1-4)
        foreach q [expr {$full ? {1 2 3 4 5 7 8 9} : {1 2 3 4 5}}] {
            if {$q > 1} {
                append cmd "meas tran ${m}y$q FIND v(Y$x) AT=[format %.6e [expr {$q * $per - $e}]]\n"
                # the supply current the step ends with (its static part)
                append cmd "meas tran ${m}j$q FIND i(VDD$x) AT=[format %.6e [expr {$q * $per - $e}]]\n"
            }
            append cmd "meas tran ${m}s$q FIND v(qs$x) AT=[lindex $t $q]\n"
            foreach pi $ins {
                append cmd "meas tran ${m}i${pi}_$q FIND v(qi${x}_$pi) AT=[lindex $t $q]\n"
            }
        }
        if {$full && [llength [dict get [lindex $plan $k] nonsw]]} {
            append cmd "meas tran ${m}ymax MAX v(Y$x) FROM=[lindex $t 7] TO=[lindex $t 9]\n"
            append cmd "meas tran ${m}ymin MIN v(Y$x) FROM=[lindex $t 7] TO=[lindex $t 9]\n"
        }
    }
    return $cmd
}

# DC sweep of an MOS-NDR cell's load alone: every input high (the input
# pfets off), a source forcing the cell's internal node 'node' from 0 to VDD;
# returns {v i} pairs, i the current the load sinks from the node. The
# extracted netlist of the whole cell is used: the load's devices, its bias
# and the output inverter (its sense stage) as laid out.
proc bench::ivsweep {corner name netlist spec node dir {step 0.005}} {
    file mkdir $dir
    set c [bench::corner $corner]
    set vdd [dict get $c vdd]
    set s [bench::header $corner]
    append s ".include \"$netlist\"\n"
    set conn {}
    foreach p [bench::ports $spec] {
        switch $p {
            VGND - VNB {lappend conn 0}
            Y {lappend conn Y0}
            default {lappend conn vdd}
        }
    }
    append s "X0 [join $conn { }] $name\n"
    append s "VF x0.$node 0 0\n"
    set data [file normalize [file join $dir iv_$corner.txt]]
    append s ".control\nset noaskquit\ndc VF 0 $vdd $step\nwrdata $data -i(VF) v(Y0)\nquit\n.endc\n.end\n"
    set deck [file join $dir iv_$corner.sp]
    set fh [open $deck w]; puts -nonewline $fh $s; close $fh
    set here [pwd]
    cd $dir
    catch {exec ngspice -b [file normalize [file join $here $deck]] > [file normalize [file join $here $dir iv_$corner.log]] 2>@1}
    cd $here
    if {![file exists $data]} {error "$name: DC sweep gave no data (see [file join $dir iv_$corner.log])"}
    set fh [open $data]
    set out {}
    foreach line [split [read $fh] \n] {
        # wrdata: v, i, v, Y
        if {[llength $line] >= 4} {lappend out [list [lindex $line 0] [lindex $line 1] [lindex $line 3]]}
    }
    close $fh
    return $out
}

# The output inverter's unity-gain points from the sweep's Y(V) (the third
# element of each ivsweep pair): {vil vih}, the inputs where dY/dV = -1
proc bench::unitygain {iv} {
    set vil ""
    set vih ""
    for {set k 1} {$k < [llength $iv]} {incr k} {
        lassign [lindex $iv [expr {$k - 1}]] v0 - y0
        lassign [lindex $iv $k] v1 - y1
        set g [expr {($y1 - $y0) / ($v1 - $v0)}]
        if {$vil eq "" && $g <= -1} {set vil $v0}
        if {$vil ne "" && $g <= -1} {set vih $v1}
    }
    if {$vil eq ""} {error "the sweep's output never has a gain of -1"}
    return [list $vil $vih]
}

# Peak and valley of an I(V) curve: the peak is the largest current before
# the curve's deepest fall, the valley the smallest after it. Returns a dict
# ip vp iv vv pvcr (pvcr 1 and vp = vv when the curve never falls)
proc bench::peakvalley {iv} {
    set n [llength $iv]
    set ip 0; set vp 0; set best -1
    set bestdrop 0; set peakat 0
    # running maximum; the deepest fall below it decides the peak
    set mi 0
    for {set k 0} {$k < $n} {incr k} {
        lassign [lindex $iv $k] v i
        if {$i > [lindex $iv $mi 1]} {set mi $k}
        set drop [expr {[lindex $iv $mi 1] - $i}]
        if {$drop > $bestdrop} {set bestdrop $drop; set peakat $mi}
    }
    lassign [lindex $iv $peakat] vp ip
    set vk $peakat
    for {set k $peakat} {$k < $n} {incr k} {
        if {[lindex $iv $k 1] < [lindex $iv $vk 1]} {set vk $k}
    }
    lassign [lindex $iv $vk] vv iv_
    set pvcr [expr {$iv_ > 0 ? $ip / $iv_ : 0}]
    return [dict create ip $ip vp $vp iv $iv_ vv $vv pvcr $pvcr]
}

# One job: every arc of one cell at one corner, at every grid point.
# grid: {slews loads}. Returns a dict:
#   arc,<pin>,<slewidx>,<loadidx> -> {dr tr df tf er ef cr cf}
#   nonsw,<pin>,<slewidx> -> {er ef}    leak,<i> -> {high y watts}
# ONE ngspice session (models loaded once): a control loop of transients,
# one per grid point, nin instances each (instance k: the arcs of input k).
# probe: an internal node whose level each leakage state also reports
# (leak,<i> gets a fourth element)
proc bench::charrun {corner name netlist spec grid dir {progress ""} {leak 1} {probe ""}} {
    return [dict get [bench::charrunmany $corner [list [list $name $netlist]] $spec $grid $dir $progress $leak $probe] $name]
}

# The same for several cells of one function (cells: {name netlist} ...),
# side by side in the same transients (the kit comparison): returns
# name -> the dict above, plus per input p: cycle,<p>,<slewidx>,<loadidx> ->
# {supply energy less static, input energy, supply energy} of the
# NULL -> DATA -> NULL cycle of p's arcs (steps 1-4)
proc bench::charrunmany {corner cells spec grid dir {progress ""} {leak 1} {probe ""}} {
    variable leakhold
    variable stepdiv
    variable chgtol
    file mkdir $dir
    lassign $grid slews loads
    set c [bench::corner $corner]
    set vdd [dict get $c vdd]
    set ins [ncl::inputs $spec]
    set plan [bench::arcplan $spec]
    set nin [llength $ins]
    set s [bench::header $corner]
    foreach cell $cells {append s ".include \"[lindex $cell 1]\"\n"}
    append s ".option method=$bench::method chgtol=$chgtol\n"
    set sv {}
    set xs {}
    for {set c 0} {$c < [llength $cells]} {incr c} {
    set name [lindex $cells $c 0]
    for {set k 0} {$k < $nin} {incr k} {
        set x ${c}_$k
        lappend xs $x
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
        # charge meters: the supply's and every input's current integrated
        # on 1 pF by the solver itself (v = q / 1 pF; the same integration
        # as every device charge, where sampling the currents and summing
        # them afterwards misread small charges by 5-10 %). No DC path: the
        # operating point holds them at 0 (.ic), whatever current flows at
        # DC (a resistor to ground would put an MOS-NDR cell's static
        # 20 uA x R on the node)
        append s "FQS$x 0 qs$x VDD$x 1\nCQS$x qs$x 0 1p\n.ic v(qs$x)=0\n"
        lappend sv v(Y$x) i(VDD$x) v(qs$x)
        if {$probe ne ""} {lappend sv v(x$x.$probe)}
        foreach p $ins {
            append s "V$p$x $p$x 0 PWL(0 0 1 0)\n"
            append s "FQI${x}_$p 0 qi${x}_$p V$p$x 1\nCQI${x}_$p qi${x}_$p 0 1p\n.ic v(qi${x}_$p)=0\n"
            lappend sv v($p$x) v(qi${x}_$p)
        }
    }
    }
    append s ".control\nset noaskquit\nsave [join $sv { }]\n"
    set runs {}
    set r 0
    # grid {slews loads}, or {slews {load} periods}: the step periods given
    # (a cycle of the arc walk at a chosen rate) take the loads' place as j
    set periods [lindex $grid 2]
    set nj [expr {[llength $periods] ? [llength $periods] : [llength $loads]}]
    for {set i 0} {$i < [llength $slews]} {incr i} {
        for {set j 0} {$j < $nj} {incr j} {
            set ramp [expr {[lindex $slews $i] / 0.6}]
            if {[llength $periods]} {
                set load [lindex $loads 0]
                set per [lindex $periods $j]
            } else {
                set load [lindex $loads $j]
                set per [bench::period $ramp $load]
            }
            # the no-switch steps 5-9 (input internal power) are measured at
            # the smallest load only: other runs stop after the reset arc
            set full [expr {$j == 0}]
            set run [dict create r $r i $i j $j load $load per $per full $full]
            foreach x $xs {
                set k [lindex [split $x _] 1]
                append s "alter CL$x = [format %.6e $load]\n"
                dict for {q l} [bench::arcsteps $spec [lindex $plan $k]] {
                    append s "alter @V$q$x\[pwl\] = [bench::pwlvec $l $per $ramp $vdd]\n"
                }
            }
            append s "tran [format %.4e [expr {$per / $stepdiv}]] [format %.6e [expr {(($full ? 9 : 5) + 0.05) * $per}]]\n"
            for {set c 0} {$c < [llength $cells]} {incr c} {
                append s [bench::measlines $spec $plan $run $vdd $c]
            }
            append s "echo \"PROGRESS $r\"\ndestroy all\n"
            lappend runs $run
            incr r
        }
    }
    # leakage: every state, held leakhold, reached from NULL with 50 ps
    # edges; the states spread over the instances, one per instance per run
    set states [expr {$leak ? [bench::leakstates $spec] : {}}]
    set lper 2e-9
    set lr 0
    for {set at 0} {$at < [llength $states]} {incr at $nin} {
        set grp [lrange $states $at [expr {$at + $nin - 1}]]
        foreach x $xs {
            set k [lindex [split $x _] 1]
            set st [lindex $grp $k]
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
        }
        set tz [format %.6e [expr {3 * $lper + $leakhold}]]
        append s "tran [format %.4e [expr {$lper / 20}]] $tz 0 [format %.4e [expr {$leakhold / 50}]]\n"
        foreach x $xs {
            if {[lindex [split $x _] 1] >= [llength $grp]} continue
            append s "meas tran k${lr}x${x}i FIND i(VDD$x) AT=$tz\n"
            append s "meas tran k${lr}x${x}y FIND v(Y$x) AT=$tz\n"
            if {$probe ne ""} {append s "meas tran k${lr}x${x}p FIND v(x$x.$probe) AT=$tz\n"}
        }
        append s "echo \"PROGRESS leak$lr\"\ndestroy all\n"
        incr lr
    }
    append s "quit\n.endc\n.end\n"
    set deck [file join $dir char_$corner.sp]
    set fh [open $deck w]
    puts -nonewline $fh $s
    close $fh

    # run, streaming progress
    set log [file join $dir char_$corner.log]
    set lf [open $log w]
    # ngspice runs in the job's folder: model warnings (bsim4v5.out) land there
    set here [pwd]
    cd $dir
    set pipe [open |[list stdbuf -oL ngspice -b [file normalize [file join $here $deck]] < /dev/null 2>@1] r]
    cd $here
    set text ""
    set nruns [llength $runs]
    while {[gets $pipe line] >= 0} {
        puts $lf $line
        append text $line \n
        if {$progress ne "" && [regexp {^PROGRESS (\S+)} $line -> w]} {
            if {[string is integer $w]} {
                set run [lindex $runs $w]
                set pt [format "slew %.4fns load %.5fpF" [expr {[lindex $slews [dict get $run i]] * 1e9}] [expr {[dict get $run load] * 1e12}]]
                set arcs [join [lmap a $ins {string cat $a "^ " $a v}] " "]
                puts "$progress point [expr {$w + 1}]/$nruns $pt arcs $arcs"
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
    set out {}
    for {set c 0} {$c < [llength $cells]} {incr c} {
        if {[catch {bench::charcollect $res $runs $plan $spec $grid $vdd $states $nin $c [expr {$probe ne ""}]} d]} {
            error "[lindex $cells $c 0]: $d"
        }
        dict set out [lindex $cells $c 0] $d
    }
    return $out
}

proc bench::need {res key} {
    # (ngspice prints measurement names in lower case)
    set key [string tolower $key]
    if {![dict exists $res $key]} {error "measurement $key missing (see the ngspice log)"}
    return [dict get $res $key]
}

proc bench::charcollect {res runs plan spec grid vdd states nin c {probe 0}} {
    lassign $grid slews loads
    set ins [ncl::inputs $spec]
    set out {}
    set bad {}
    foreach run $runs {
        dict with run {}
        for {set k 0} {$k < $nin} {incr k} {
            set m r${r}x${c}_$k
            set p [lindex $ins $k]
            set arc [lindex $plan $k]
            # the walk must have done what the plan says
            set want {2 0 3 1 4 1 5 0}
            if {$full && [llength [dict get $arc nonsw]]} {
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
            # charges over a step from the meters (1 pF): supply sq, the
            # measured input iq
            foreach q {1 2 3 4 5} {
                set sq($q) [expr {1e-12 * [bench::need $res ${m}s$q]}]
                set iq($q) [expr {1e-12 * [bench::need $res ${m}i${p}_$q]}]
            }
            # static power at the end of each step (the new state's leakage;
            # an MOS-NDR cell draws tens of uA there): not the transition's
            foreach q {2 3 4 5} {set ps($q) [expr {-$vdd * [bench::need $res ${m}j$q]}]}
            set er [expr {-$vdd * ($sq(3) - $sq(2)) - $ps(3) * $per - $load * $vdd * $vdd}]
            set ef [expr {-$vdd * ($sq(5) - $sq(4)) - $ps(5) * $per}]
            set cr [expr {-($iq(3) - $iq(2)) / $vdd}]
            set cf [expr {($iq(5) - $iq(4)) / $vdd}]
            dict set out arc,$p,$i,$j [list $dr $tr $df $tf $er $ef $cr $cf]
            # the NULL -> DATA -> NULL cycle (steps 1-4): energy from the
            # cell's supply (less each step's closing static power), and
            # from the input drivers: VDD x the charge they deliver while
            # the inputs rise (steps 1-2)
            set eraw [expr {-$vdd * ($sq(5) - $sq(1))}]
            set es [expr {$eraw - ($ps(2) + $ps(3) + $ps(4) + $ps(5)) * $per}]
            set ei 0.0
            foreach pi $ins {
                set d [expr {1e-12 * ([bench::need $res ${m}i${pi}_3] - [bench::need $res ${m}i${pi}_1])}]
                set ei [expr {$ei - $vdd * $d}]
            }
            dict set out cycle,$p,$i,$j [list $es $ei $eraw]
            if {$full && [llength [dict get $arc nonsw]]} {
                set y [lindex [dict get $arc nonsw] 2]
                set ymax [bench::need $res ${m}ymax]
                set ymin [bench::need $res ${m}ymin]
                if {$y && $ymin < 0.9 * $vdd || !$y && $ymax > 0.1 * $vdd} {
                    lappend bad "$p point $i,$j: Y moved while $p toggled (min $ymin max $ymax)"
                }
                set nr [expr {-$vdd * 1e-12 * ([bench::need $res ${m}s8] - [bench::need $res ${m}s7]) + $vdd * [bench::need $res ${m}j8] * $per}]
                set nf [expr {-$vdd * 1e-12 * ([bench::need $res ${m}s9] - [bench::need $res ${m}s8]) + $vdd * [bench::need $res ${m}j9] * $per}]
                dict set out nonsw,$p,$i [list $nr $nf]
            }
        }
    }
    # leakage
    set u 0
    foreach st $states {
        set lr [expr {$u / $nin}]
        set k [expr {$u % $nin}]
        set i [bench::need $res k${lr}x${c}_${k}i]
        set y [bench::need $res k${lr}x${c}_${k}y]
        if {[bench::logic $y $vdd] ne [lindex $st 1]} {
            lappend bad "leakage state [lindex $st 0] y=[lindex $st 1]: Y=[format %.3f $y]"
        }
        dict set out leak,$u [list {*}$st [expr {-$i * $vdd}]]
        if {$probe} {dict lappend out leak,$u [bench::need $res k${lr}x${c}_${k}p]}
        incr u
    }
    if {[llength $bad]} {error "characterization walk wrong:\n  [join [lrange $bad 0 19] "\n  "]"}
    return $out
}
