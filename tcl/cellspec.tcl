# cellspec.tcl -- read and validate one cell file (cells/<cell>/<cell>.tcl).
#
# A cell file is declarative Tcl run in a safe child interpreter that knows only
# the commands below, so a cell file cannot do anything but describe a cell.
#
#   cell    NAME                       the cell name (must equal the folder name)
#   sites   N                          width in unithd sites (0.46 um)
#   pin     NAME DIR                   signal pin, DIR input|output, in port order
#   device  NAME MODEL {d g s b} W ?L? ?NF?
#                                      one transistor, kit model name, W/L in um
#   row     n|p {DEV DEV | DEV ...}    placement left to right; each device is
#                                      flipped so that neighbours share a node;
#                                      '|' is a diffusion break: the chain ends
#                                      and a new one starts (the columns on
#                                      either side stand farther apart, in
#                                      both rows). Devices of a row may have
#                                      different W
#   link    NET K                      li1 joining n-row node K to p-row node K
#                                      through the pad band: outboard of the
#                                      end gate at node 0 or the last node, at
#                                      the node itself inside the row (both
#                                      neighbouring columns widened to 0.34)
#   widen   K D                        gate column K keeps its contacts D um
#                                      from its centre (default L/2 + 0.165):
#                                      room for met1 beside a vertical wire
#   function KIND ARGS                 behaviour for the checks (see below)
#   extends BASE                       start from cell BASE's file (first
#                                      command; used by the drive-2 cells)
#
# met1 wiring is not declared: tcl/route.tcl derives it from the nets.
# The loader returns a dict; every error names the cell file and line.

namespace eval cellspec {
    variable models {
        sky130_fd_pr__nfet_01v8     n
        sky130_fd_pr__nfet_01v8_lvt n
        sky130_fd_pr__pfet_01v8_hvt p
        sky130_fd_pr__pfet_01v8     p
    }
    variable rails {VPWR VGND VPB VNB}
}

# Raise an error that names the file and the line being read.
proc cellspec::fail {msg {line ""}} {
    variable cur
    if {$line eq ""} {
        set line "?"
        if {[info exists cur(line)]} {set line $cur(line)}
    }
    # a location (file:line, from a base file a cell extends) as it is
    if {[string match *:* $line]} {error "$line: $msg" {} CELLSPEC}
    error "$cur(file):$line: $msg" {} CELLSPEC
}

# 5 nm manufacturing grid check for a value in um.
proc cellspec::ongrid {v} {
    if {![string is double -strict $v]} {return 0}
    set n [expr {$v / 0.005}]
    return [expr {abs($n - round($n)) < 1e-6}]
}

proc cellspec::load {file} {
    variable cur
    variable spec
    array unset cur
    set spec [dict create name "" sites 0 pins {} devices {} order {} rows {} \
                  links {} widen {} function {} file $file lines {} inherited {}]
    cellspec::run $file
    check
    return $spec
}

# Evaluate one cell file command by command (errors carry its line number).
proc cellspec::run {file} {
    variable cur
    set cur(file) $file
    if {![file readable $file]} {error "$file: cannot read cell file"}
    set fh [open $file]
    set text [read $fh]
    close $fh
    set in [interp create -safe]
    foreach c {cell sites pin device row link widen function extends} {
        $in alias $c cellspec::cmd_$c
    }
    set lineno 1
    set buf ""
    set bufline 1
    foreach l [split $text \n] {
        if {$buf eq ""} {set bufline $lineno}
        append buf $l \n
        incr lineno
        if {![info complete $buf]} continue
        set cur(line) $bufline
        if {[catch {$in eval $buf} err opts]} {
            interp delete $in
            if {[dict get $opts -errorcode] eq "CELLSPEC"} {error $err {} CELLSPEC}
            fail "$err"
        }
        set buf ""
    }
    interp delete $in
    if {$buf ne ""} {set cur(line) $bufline; fail "unterminated command"}
    unset -nocomplain cur(line)
}

# extends BASE: this cell starts as a copy of cell BASE (its file in the
# sibling folder); it may then add devices and pins and give new rows, sites,
# widen and link lines. Used for the drive-2 cells, which add output devices.
proc cellspec::cmd_extends {base} {
    variable cur
    variable spec
    if {[dict get $spec name] ne "" || [dict size [dict get $spec devices]]} {
        fail "extends must come before the cell's own commands"
    }
    set here $cur(file)
    set line $cur(line)
    set bf [file join [file dirname [file dirname $here]] $base $base.tcl]
    cellspec::run $bf
    set cur(file) $here
    set cur(line) $line
    # what the base gave may be given again by this cell; the base's lines
    # keep their file (locations are file:line)
    dict set spec inherited [list sites rown rowp links]
}

proc cellspec::cmd_cell {name} {
    variable spec
    if {![regexp {^sky130_eh_sc_hd__[a-z0-9]+_[0-9]+$} $name]} {
        fail "cell name '$name' does not follow sky130_eh_sc_hd__<function>_<drive>"
    }
    dict set spec name $name
}
proc cellspec::cmd_sites {n} {
    variable spec
    if {![string is integer -strict $n] || $n < 1} {
        fail "cell width must be a whole number of 0.46 um sites, got '$n'"
    }
    dict set spec sites $n
    cellspec::mark sites
}
proc cellspec::mark {key} {
    variable spec
    variable cur
    if {[info exists cur(line)]} {dict set spec lines $key "$cur(file):$cur(line)"}
}
# error for a problem found after reading: file and the line of KEY
proc cellspec::failat {spec key msg} {
    set loc "[dict get $spec file]:?"
    if {[dict exists $spec lines $key]} {set loc [dict get $spec lines $key]}
    if {[dict exists $spec devices $key line]} {set loc [dict get $spec devices $key line]}
    error "$loc: $msg" {} CELLSPEC
}
proc cellspec::cmd_pin {name dir} {
    variable spec
    if {$dir ni {input output}} {fail "pin $name: direction '$dir' is not input|output"}
    if {![regexp {^[A-DY]$} $name]} {fail "pin '$name' is not a kit pin name (A B C D Y)"}
    if {[dict exists $spec pins $name]} {fail "pin $name declared twice"}
    dict set spec pins $name $dir
}
proc cellspec::cmd_device {name model terms w {l 0.15} {nf 1}} {
    variable spec
    variable cur
    variable models
    if {![dict exists $models $model]} {fail "device $name: unknown device '$model'"}
    if {[llength $terms] != 4} {fail "device $name: terminals must be {d g s b}"}
    foreach v [list $w $l] what {W L} {
        if {![ongrid $v] || $v <= 0} {fail "device $name: $what '$v' is not a positive size on the 5 nm grid"}
    }
    if {$w < 0.42} {fail "device $name: W $w below the 0.42 um minimum"}
    if {$l < 0.15} {fail "device $name: L $l below the 0.15 um minimum"}
    if {![string is integer -strict $nf] || $nf != 1} {fail "device $name: nf '$nf' (the row generator places nf=1 devices)"}
    if {[dict exists $spec devices $name]} {fail "device $name declared twice"}
    lassign $terms d g s b
    set type [dict get $models $model]
    set want [expr {$type eq "n" ? "VNB" : "VPB"}]
    if {$b ne $want} {fail "device $name: body '$b' must be $want"}
    dict set spec devices $name [dict create model $model type $type d $d g $g s $s b $b w $w l $l nf $nf line "$cur(file):$cur(line)"]
    dict lappend spec order $name
}
proc cellspec::cmd_row {which devs} {
    variable spec
    if {$which ni {n p}} {fail "row '$which' is not n|p"}
    if {[dict exists $spec rows $which] && "row$which" ni [dict get $spec inherited]} {fail "row $which given twice"}
    dict set spec inherited [lsearch -all -inline -not -exact [dict get $spec inherited] row$which]
    dict set spec rows $which $devs
    cellspec::mark row$which
}
proc cellspec::cmd_link {net k} {
    variable spec
    # a cell that extends another gives all its links anew
    if {"links" in [dict get $spec inherited]} {
        dict set spec links {}
        dict set spec inherited [lsearch -all -inline -not -exact [dict get $spec inherited] links]
    }
    if {![string is integer -strict $k]} {fail "link $net: node index '$k'"}
    dict lappend spec links [list $net $k]
    cellspec::mark link$k
}
proc cellspec::cmd_widen {k d} {
    variable spec
    if {![string is integer -strict $k] || $k < 0} {fail "widen: column '$k'"}
    if {![ongrid $d] || $d < 0.24 || $d > 1.0} {fail "widen $k: half pitch '$d' (0.24..1.0 on the 5 nm grid)"}
    dict set spec widen $k $d
    cellspec::mark widen$k
}
proc cellspec::cmd_function {kind args} {
    variable spec
    # threshold W T : weights per input pin (pin order), threshold T, hysteresis
    # sop {terms}   : set function as sum of products, hysteresis (hold until all 0)
    # or            : plain OR of the inputs (no hysteresis)
    if {$kind ni {threshold sop}} {fail "function kind '$kind' is not threshold|sop"}
    dict set spec function [list $kind {*}$args]
}

# Whole-cell checks after reading: everything declared is used, every net is
# driven and reaches more than one terminal, rows are consistent.
proc cellspec::check {} {
    variable spec
    variable rails
    set name [dict get $spec name]
    if {$name eq ""} {fail "no 'cell' command"}
    set base [file rootname [file tail [dict get $spec file]]]
    if {$base ne $name} {fail "cell $name is in file $base.tcl"}
    if {[dict get $spec sites] == 0} {fail "cell $name: no 'sites'"}
    foreach r {n p} {
        if {![dict exists $spec rows $r]} {fail "cell $name: no row $r"}
    }
    set placed {}
    dict for {r devs} [dict get $spec rows] {
        if {[lindex $devs 0] eq "|" || [lindex $devs end] eq "|" || [string match "*| |*" [join $devs " "]]} {
            failat $spec row$r "cell $name: row $r: a break '|' stands between two devices"
        }
        foreach d $devs {
            if {$d eq "|"} continue
            if {![dict exists $spec devices $d]} {failat $spec row$r "cell $name: row $r places unknown device $d"}
            if {[dict get $spec devices $d type] ne $r} {failat $spec row$r "cell $name: device $d placed in row $r"}
            if {$d in $placed} {failat $spec row$r "cell $name: device $d placed twice"}
            lappend placed $d
        }
    }
    foreach d [dict get $spec order] {
        if {$d ni $placed} {failat $spec $d "cell $name: device $d is never placed in a row"}
    }
    if {[llength [cellspec::devsof $spec n]] != [llength [cellspec::devsof $spec p]]} {
        failat $spec rowp "cell $name: rows n and p must have the same number of gate columns"
    }
    # Count terminals per net; a net on one terminal only is a dangling net.
    set count [dict create]
    set gated [dict create]
    dict for {d dev} [dict get $spec devices] {
        foreach t {d g s} {
            dict incr count [dict get $dev $t]
        }
        dict set gated [dict get $dev g] 1
    }
    dict for {p dir} [dict get $spec pins] {
        dict incr count $p
        if {$dir eq "input" && ![dict exists $gated $p]} {fail "cell $name: input $p drives no gate"}
    }
    dict for {net n} $count {
        if {$net in $rails} continue
        if {$n < 2} {
            set line ""
            dict for {d dev} [dict get $spec devices] {
                foreach t {d g s} {if {[dict get $dev $t] eq $net} {set line [dict get $dev line]}}
            }
            fail "cell $name: net '$net' is used only once (never driven or never used)" $line
        }
    }
    # Every non-input, non-rail net that drives a gate must also reach a drain/source.
    dict for {net _} $gated {
        if {$net in $rails || [dict exists $spec pins $net] && [dict get $spec pins $net] eq "input"} continue
        set sd 0
        dict for {d dev} [dict get $spec devices] {
            if {[dict get $dev d] eq $net || [dict get $dev s] eq $net} {set sd 1}
        }
        if {!$sd} {
            set line ""
            dict for {d dev} [dict get $spec devices] {if {[dict get $dev g] eq $net} {set line [dict get $dev line]}}
            fail "cell $name: net '$net' drives a gate but is never driven" $line
        }
    }
    if {[dict get $spec function] eq ""} {fail "cell $name: no 'function'"}
}

# the devices of row r, breaks left out
proc cellspec::devsof {spec r} {
    return [lsearch -all -inline -not -exact [dict get $spec rows $r] |]
}

# Order the devices of one row: orient each so neighbours share a node; a
# break '|' starts a new chain. Returns {bounds gates devs flips}: gates and
# devs have one entry per gate column; bounds has one entry per column
# boundary (ncol + 1): the net of the node there, or two nets {left right}
# where the row breaks.
proc cellspec::rowchain {spec r} {
    set segs {{}}
    foreach d [dict get $spec rows $r] {
        if {$d eq "|"} {lappend segs {}} else {lset segs end [concat [lindex $segs end] [list $d]]}
    }
    set bounds {}
    set gates {}
    set devs {}
    set flips {}
    foreach seg $segs {
        set err ""
        set res ""
        # the first device may face either way: take the one that chains through
        foreach flip0 {0 1} {
            if {[catch {cellspec::chain $spec $r $seg $flip0} res]} {
                if {$err eq ""} {set err $res}
                set res ""
                continue
            }
            break
        }
        if {$res eq ""} {error $err {} CELLSPEC}
        lassign $res nodes g d f
        if {[llength $bounds]} {
            lset bounds end [list [lindex $bounds end] [lindex $nodes 0]]
            set nodes [lrange $nodes 1 end]
        }
        lappend bounds {*}$nodes
        lappend gates {*}$g
        lappend devs {*}$d
        lappend flips {*}$f
    }
    return [list $bounds $gates $devs $flips]
}

proc cellspec::chain {spec r devs flip0} {
    set nodes {}
    set gates {}
    set flips {}
    set n [llength $devs]
    for {set i 0} {$i < $n} {incr i} {
        set dev [dict get $spec devices [lindex $devs $i]]
        set a [dict get $dev s]
        set b [dict get $dev d]
        if {$i == 0} {
            if {$flip0} {lassign [list $b $a] a b}
            lappend nodes $a $b
            lappend flips $flip0
        } else {
            set left [lindex $nodes end]
            if {$a eq $left} {
                lappend nodes $b
                lappend flips 0
            } elseif {$b eq $left} {
                lappend nodes $a
                lappend flips 1
            } else {
                cellspec::failat $spec row$r "cell [dict get $spec name]: row $r: device [lindex $devs $i] shares no node with [lindex $devs [expr {$i-1}]] (net $left); put a break '|' between them"
            }
        }
        lappend gates [dict get $dev g]
    }
    return [list $nodes $gates $devs $flips]
}
