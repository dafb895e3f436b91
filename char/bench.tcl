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
    append s ".option reltol=1e-3 savecurrents=0\n"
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
