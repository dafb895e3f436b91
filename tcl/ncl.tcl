# ncl.tcl -- behaviour of NCL threshold gates with hysteresis, from a cell's
# 'function' line. Pure Tcl: used by the benches, the Verilog writer and tests.
#
#   function threshold {A w1 B w2 ...} T   set when sum(w_i x_i) >= T
#   function sop {{A B} {A C} ...}         set when any product term is all 1
# Hysteresis: once 1 the output holds until every input is 0; once 0 it holds
# until the set function is true. With T = 1 (or single-literal terms) set and
# hold coincide and the gate is a plain OR.

namespace eval ncl {}

# inputs in pin order
proc ncl::inputs {spec} {
    set l {}
    dict for {p d} [dict get $spec pins] {if {$d eq "input"} {lappend l $p}}
    return $l
}

# set function value for a dict pin -> 0/1
proc ncl::setfn {spec vals} {
    set f [dict get $spec function]
    switch [lindex $f 0] {
        threshold {
            lassign $f - weights T
            set s 0
            dict for {p w} $weights {incr s [expr {$w * [dict get $vals $p]}]}
            return [expr {$s >= $T}]
        }
        sop {
            foreach term [lindex $f 1] {
                set all 1
                foreach p $term {if {![dict get $vals $p]} {set all 0}}
                if {$all} {return 1}
            }
            return 0
        }
    }
    error "unknown function [lindex $f 0]"
}

# next output from the present output and the inputs
proc ncl::next {spec y vals} {
    if {[ncl::setfn $spec $vals]} {return 1}
    set any 0
    dict for {p v} $vals {if {$v} {set any 1}}
    if {!$any} {return 0}
    return $y
}

# minimal sum of products of the set function (prime implicants that are
# minterms of a monotone function: the minimal true points), as {{A B} ...}
proc ncl::minterms {spec} {
    set ins [ncl::inputs $spec]
    set n [llength $ins]
    set trues {}
    for {set m 0} {$m < (1 << $n)} {incr m} {
        set vals {}
        for {set i 0} {$i < $n} {incr i} {dict set vals [lindex $ins $i] [expr {($m >> $i) & 1}]}
        if {[ncl::setfn $spec $vals]} {lappend trues $m}
    }
    set min {}
    foreach m $trues {
        set minimal 1
        foreach o $trues {
            if {$o != $m && ($o & $m) == $o} {set minimal 0; break}
        }
        if {$minimal} {
            set t {}
            for {set i 0} {$i < $n} {incr i} {if {($m >> $i) & 1} {lappend t [lindex $ins $i]}}
            lappend min $t
        }
    }
    return [lsort -command ncl::termcmp $min]
}
proc ncl::termcmp {a b} {
    set c [expr {[llength $a] - [llength $b]}]
    if {$c} {return $c}
    return [string compare $a $b]
}

# The stimulus walk: start at NULL; for every non-empty subset of the inputs,
# raise its inputs one at a time, then lower them one at a time (through every
# partial-NULL state), once in ascending and once in descending pin order.
# Returns a list of steps {vals expected}.
proc ncl::walk {spec} {
    set ins [ncl::inputs $spec]
    set n [llength $ins]
    set vals {}
    foreach p $ins {dict set vals $p 0}
    set y 0
    set steps [list [list $vals $y]]
    foreach order {asc desc} {
        for {set m 1} {$m < (1 << $n)} {incr m} {
            set sub {}
            for {set i 0} {$i < $n} {incr i} {if {($m >> $i) & 1} {lappend sub [lindex $ins $i]}}
            if {$order eq "desc"} {set sub [lreverse $sub]}
            foreach p $sub {
                dict set vals $p 1
                set y [ncl::next $spec $y $vals]
                lappend steps [list $vals $y]
            }
            foreach p $sub {
                dict set vals $p 0
                set y [ncl::next $spec $y $vals]
                lappend steps [list $vals $y]
            }
        }
    }
    return $steps
}

# a gate has hysteresis unless its set function is the OR of its inputs
proc ncl::hysteretic {spec} {
    set ors [lsort [lmap p [ncl::inputs $spec] {list $p}]]
    return [expr {[lsort [ncl::minterms $spec]] ne $ors}]
}

# one line: weights/threshold, the set function, the hold rule
proc ncl::describe {spec} {
    set f [dict get $spec function]
    set sop [join [lmap t [ncl::minterms $spec] {join $t ""}] +]
    if {[lindex $f 0] eq "threshold"} {
        set head "weights [join [dict values [lindex $f 1]] { }], threshold [lindex $f 2]"
    } else {
        set head "set function given as sum of products"
    }
    if {[ncl::hysteretic $spec]} {
        return "$head: Y rises when $sop, then holds 1 until every input is 0"
    }
    return "$head: Y = $sop (set equals hold: no state)"
}

# The state table: for every input combination (first input the most
# significant bit) {bits next} with bits the inputs' 0/1 values and next 1,
# 0 or "hold" (Y keeps its value)
proc ncl::table {spec} {
    set ins [ncl::inputs $spec]
    set n [llength $ins]
    set out {}
    for {set m 0} {$m < (1 << $n)} {incr m} {
        set vals {}
        set bits {}
        for {set i 0} {$i < $n} {incr i} {
            set b [expr {($m >> ($n - 1 - $i)) & 1}]
            dict set vals [lindex $ins $i] $b
            lappend bits $b
        }
        set y0 [ncl::next $spec 0 $vals]
        set y1 [ncl::next $spec 1 $vals]
        lappend out [list $bits [expr {$y0 == $y1 ? $y0 : "hold"}]]
    }
    return $out
}
