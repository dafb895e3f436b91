# loop.tcl -- the STA estimate of the routed adder's handshake cycle (OpenSTA,
# every corner of the corner table, the SPEF annotated).
#
#   EH_TOP=ncl_add4 EH_NETLIST=6_final.v EH_SPEF=6_final.spef \
#     sta -no_init -exit block/signoff/loop.tcl
# env: EH_CORNERS  optional: the corner table (default block/corners.txt)
#      EH_ROOT     optional: repository root (default: two levels above this file)
#      EH_BENCH    optional: the transistor-level bench whose environment is
#                  modelled (default block/spice/bench.tcl; its data line
#                  "set ::blockenv {delay_ns .. ramp_ns .. load_ff ..}")
#      EH_DELAY_NS optional: the environment's response delay instead of the
#                  bench's delay_ns (what-if runs)
# Prints per corner the delay of every segment (the largest of each kind),
# the critical circuit of the event graph with each segment's delay, and
#   LOOP <corner> cycle=<ns> circuit=<events>/<cycles> delay_ns=<ns> ramp_ns=<ns> load_ff=<fF>
# exit 0 when every corner was estimated; 1 when the netlist does not fit the
# model (a cell without Liberty, an unannotated net, a loop OpenSTA cut
# elsewhere, a segment with no path); 2 on missing input.
#
# ---- the model ---------------------------------------------------------------
# The transistor-level run (block/spice/bench.tcl) closes the four-phase
# handshake with an environment: the sender drives DATA on every input rail
# delay_ns after ko rises and NULL delay_ns after ko falls; the receiver
# lowers ki delay_ns after the last of the five output pairs is DATA and
# raises it delay_ns after the last is NULL; the cycle is the time between
# successive falling edges of ko. Here the same cycle is built from STA path
# delays between the handshake's events:
#
#   event       where (the pin whose 50 % crossing is the event)
#   ko^  kov    the port ko
#   in^  inv    every data input port (driven together by the sender)
#   r^   rv     each input-register cell's output (18 pins)
#   kin^ kinv   ki_in, the acknowledge to the input register: the output of
#               the gate that makes it from done_out and rst (kiinnor/Y)
#   s^   sv     each output-register cell's output (10 pins)
#   ki^  kiv    the port ki
#
# Each event happens when the last of its causes has arrived (every gate
# here is a C-element, an OR of mutually exclusive minterms or an inverter,
# and STA takes the worst path through each), so its time is the largest of
# (cause time + segment delay): a max-plus system. In cycle k:
#   in^(k)  = ko^(k) + env                       sender
#   r^(k)   = max(in^(k) + in->r, kin^(k-1) + kin->r)      the TH22 register
#   kov(k)  = max_r (r^(k) + r->ko)              input completion
#   s^(k)   = max(max_r (r^(k) + r->s), ki^(k-1) + ki->s)  adder, output register
#   kinv(k) = max_s (s^(k) + s->kin)             output completion
#   kiv(k)  = max_s (s^(k) + s->port) + env      receiver
#   inv(k)  = kov(k) + env
#   rv(k)   = max(inv(k) + in->r, kinv(k) + kin->r)
#   ko^(k+1)= max_r (rv(k) + r->ko)
#   sv(k)   = max(max_r (rv(k) + r->s), kiv(k) + ki->s)
#   kin^(k) = max_s (sv(k) + s->kin)
#   ki^(k)  = max_s (sv(k) + s->port) + env
# with the edges as written (^ rise, v fall); every segment delay is the worst
# path STA finds from the one pin to the other with those edges (nominal
# delays: no derate, no clock; the sign-off derates are sta.tcl's). env is
# delay_ns plus half the ramp (the driven rail's 50 % point); the input ports
# get the ramp as their transition (its 20-80 % part) and every output port
# load_ff, as in the bench. After reset every rail is NULL, ki_in and ki are
# high and ko rises at 0. The system is iterated a fixed number of cycles
# (NCYC); the cycle time is the growth of kov per cycle over the last NPER
# cycles, and the critical circuit is found by following each event's latest
# cause back until an event repeats.
#
# Loops: the netlist has one family of combinational loops, r -> adder -> s ->
# output completion -> done_out -> kiinnor A->Y -> ki_in -> r. OpenSTA cuts a
# loop where its levelizer meets it, whatever set_disable_timing says, and
# then times the cut arc as zero. The model needs every arc but never a path
# around a loop, so the loop is cut here, explicitly, at that one arc
# (set_disable_timing kiinnor A->Y, checked to be OpenSTA's only loop cut),
# and the arc's own delay is added to s->kin from report_dcalc (its Liberty
# table at the slew arriving on done_out and the load of ki_in); that slew is
# also assigned to ki_in (set_assigned_transition), which would otherwise
# carry only the slew of the static rst input.
set NCYC 64
set NPER 8

proc fail {code msg} {puts "LOOP-ERROR $msg"; exit $code}
foreach v {EH_TOP EH_NETLIST EH_SPEF} {
    if {![info exists env($v)] || $env($v) eq ""} {fail 2 "env $v is not set"}
}
if {![info exists env(PDK_ROOT)]} {fail 2 "env PDK_ROOT is not set"}
set top $env(EH_TOP)
set here [file dirname [file normalize [info script]]]
set root [expr {[info exists env(EH_ROOT)] && $env(EH_ROOT) ne "" ? $env(EH_ROOT) \
    : [file dirname [file dirname $here]]}]
set bench [expr {[info exists env(EH_BENCH)] && $env(EH_BENCH) ne "" ? $env(EH_BENCH) \
    : [file join $root block spice bench.tcl]}]
source [file join $here sta_load.tcl]

# ---- the environment: the bench's data line ------------------------------------
if {![file readable $bench]} {fail 2 "bench '$bench' not found (its environment line is the model's)"}
set fh [open $bench]
set n 0
set envline ""
while {[gets $fh line] >= 0} {
    incr n
    if {[regexp {^\s*set\s+::blockenv\s+\{(.*)\}\s*$} $line -> envline]} break
}
close $fh
if {$envline eq ""} {fail 2 "$bench: no line 'set ::blockenv {delay_ns .. ramp_ns .. load_ff ..}'"}
foreach k {delay_ns ramp_ns load_ff} {
    if {[catch {dict get $envline $k} v] || ![string is double -strict $v] || $v < 0} {
        fail 2 "$bench:$n: '$k' missing or not a number in {$envline}"
    }
    set benv($k) $v
}
if {[info exists env(EH_DELAY_NS)] && $env(EH_DELAY_NS) ne ""} {
    if {![string is double -strict $env(EH_DELAY_NS)] || $env(EH_DELAY_NS) < 0} {
        fail 2 "EH_DELAY_NS '$env(EH_DELAY_NS)' is not a delay in ns"
    }
    set benv(delay_ns) $env(EH_DELAY_NS)
}
set envdelay [expr {$benv(delay_ns) + $benv(ramp_ns) / 2.0}]
puts "environment ($bench:$n): delay_ns $benv(delay_ns) ramp_ns $benv(ramp_ns) load_ff $benv(load_ff):\
 response to the driven rail's 50 % point [format %.3f $envdelay] ns"

# ---- the design, every corner (block/signoff/sta_load.tcl) --------------------------
set corners [sta_load::design $top $env(EH_NETLIST) $env(EH_SPEF) ""]

# ---- the handshake's pins --------------------------------------------------------------
# the acknowledge gate of the input register, and its input from done_out
set ackgate kiinnor
set ackfrom A
set ackto Y
foreach p [list ko ki rst] {
    if {[llength [get_ports -quiet $p]] != 1} {fail 1 "no port '$p': the netlist is not the adder the model knows"}
}
if {[llength [get_pins -quiet $ackgate/$ackto]] != 1} {fail 1 "no pin $ackgate/$ackto (ki_in's driver)"}
set kin $ackgate/$ackto
set dataports [lmap p [get_ports -quiet *] {
    set n [get_full_name $p]
    if {$n in {ko ki rst}} continue
    set n
}]
set inports [lmap n $dataports {if {[get_property [get_ports $n] direction] ne "input"} continue; set n}]
set outports [lmap n $dataports {if {[get_property [get_ports $n] direction] ne "output"} continue; set n}]
# input register: the cells an input port drives; output register: the
# drivers of the output ports
# (a port's net has the port's name)
proc portnet {port} {
    set net [get_nets -quiet $port]
    if {[llength $net] != 1} {fail 1 "no net of port $port"}
    return $net
}
proc driven_cells {port} {
    set net [portnet $port]
    lmap p [get_pins -quiet -of_objects $net -filter "direction==input"] {get_full_name [get_cells -of_objects $p]}
}
proc driver_pin {port} {
    set net [portnet $port]
    set d [get_pins -quiet -of_objects $net -filter "direction==output"]
    if {[llength $d] != 1} {fail 1 "port $port has [llength $d] drivers"}
    return [get_full_name $d]
}
set rpins {}
set rport [dict create]
foreach p $inports {
    foreach c [driven_cells $p] {
        set y [get_full_name [get_pins -of_objects [get_cells $c] -filter "direction==output"]]
        if {[dict exists $rport $y]} {fail 1 "$c takes two input ports"}
        dict set rport $y $p
        lappend rpins $y
    }
}
set spins {}
set sport [dict create]
foreach p $outports {
    set y [driver_pin $p]
    dict set sport $y $p
    lappend spins $y
}
puts "handshake: [llength $inports] input ports -> [llength $rpins] input-register outputs;\
 [llength $spins] output-register outputs -> [llength $outports] output ports; ki_in at $kin"
if {[llength $rpins] == 0 || [llength $spins] == 0} {fail 1 "no register found"}

# ---- the environment in STA, and the explicit loop cut ------------------------------------
set_input_transition [expr {$benv(ramp_ns) * 0.6}] [get_ports [concat $inports ki rst]]
set_load [expr {$benv(load_ff) / 1000.0}] [get_ports [concat $outports ko]]
set_disable_timing -from $ackfrom -to $ackto [get_cells $ackgate]
set loops {}
foreach e [sta::disabled_edges_sorted] {
    if {[$e is_disabled_loop]} {
        set from [get_full_name [[$e from] pin]]
        set to [get_full_name [[$e to] pin]]
        if {"$from $to" ne "$ackgate/$ackfrom $kin"} {lappend loops "$from->$to"}
    }
}
if {[llength $loops]} {fail 1 "OpenSTA cut a loop elsewhere than $ackgate $ackfrom->$ackto: $loops"}
puts "loop cut: $ackgate $ackfrom->$ackto (set_disable_timing; OpenSTA's only loop cut)"
puts "the input ports' transition [format %.3f [expr {$benv(ramp_ns) * 0.6}]] ns (20-80 % of the ramp), output loads $benv(load_ff) fF"

# ---- segments -------------------------------------------------------------------------------
proc obj {n} {
    set p [get_ports -quiet $n]
    if {[llength $p]} {return $p}
    return [get_pins $n]
}
# the worst path delay from pin P (edge EP: rise|fall) to pin Q (edge EQ), or ""
proc seg {p ep q eq c} {
    set ends [find_timing_paths -unconstrained -path_delay max -corner $c \
        -${ep}_through [obj $p] -${eq}_through [obj $q] -group_path_count 1 -endpoint_path_count 1]
    set best ""
    foreach pe $ends {
        set ap ""
        set aq ""
        foreach pt [get_property $pe points] {
            set n [get_full_name [get_property $pt pin]]
            if {$n eq $p && $ap eq ""} {set ap [get_property $pt arrival]}
            if {$n eq $q && $ap ne ""} {set aq [get_property $pt arrival]}
        }
        if {$ap ne "" && $aq ne ""} {
            set d [expr {$aq - $ap}]
            if {$best eq "" || $d > $best} {set best $d}
        }
    }
    return $best
}
# the cut arc: {delay slew} per input edge, from report_dcalc
proc cutarc {gate from to c} {
    sta::redirect_string_begin
    report_dcalc -from [get_pins $gate/$from] -to [get_pins $gate/$to] -corner $c -max -digits 6
    set txt [sta::redirect_string_end]
    set r [dict create]
    set cur ""
    foreach line [split $txt \n] {
        if {[regexp "^$from (\\^|v) -> $to (\\^|v)\\s*\$" $line -> ei eo]} {
            set cur [expr {$ei eq "^" ? "rise" : "fall"}]
            continue
        }
        if {$cur eq ""} continue
        if {[regexp {^Delay = ([-0-9.eE+]+)} $line -> d]} {dict set r $cur delay $d}
        if {[regexp {^Slew = ([-0-9.eE+]+)} $line -> s]} {dict set r $cur slew $s}
    }
    foreach e {rise fall} {
        if {![dict exists $r $e delay] || ![dict exists $r $e slew]} {
            fail 1 "report_dcalc of $gate $from->$to at $c not understood:\n$txt"
        }
    }
    return $r
}
# the kind of an event: r^ rv (input register), s^ sv (output register), or itself
proc kind {node} {
    global rpins spins
    set pin [string range $node 0 end-1]
    if {$pin in $rpins} {return r[string index $node end]}
    if {$pin in $spins} {return s[string index $node end]}
    return $node
}
proc opp {e} {expr {$e eq "rise" ? "fall" : "rise"}}
proc mark {e} {expr {$e eq "rise" ? "^" : "v"}}

# the event graph of one corner: edges {from to delay shift what}
proc graph {c} {
    global rpins spins rport sport kin ackgate ackfrom ackto envdelay
    set arc [cutarc $ackgate $ackfrom $ackto $c]
    # the slew the done_out transition gives ki_in (the rise of done_out
    # makes ki_in fall)
    foreach e {rise fall} {
        set_assigned_transition -corner $c -[opp $e] -max [dict get $arc $e slew] [get_pins $kin]
    }
    set E {}
    foreach e {rise fall} {
        set m [mark $e]
        # sender, and the receiver's response to the outputs' last rail
        lappend E [list ko[mark $e] in$m $envdelay 0 "sender: ko[mark $e] -> inputs $e"]
        foreach r $rpins {
            set p [dict get $rport $r]
            set d [seg $p $e $r $e $c]
            if {$d eq ""} {fail 1 "$c: no $e path $p -> $r"}
            lappend E [list in$m "$r$m" $d 0 "$p$m -> $r$m"]
            # ki_in rise lets DATA in (the next cycle), ki_in fall lets NULL in
            set d [seg $kin $e $r $e $c]
            if {$d eq ""} {fail 1 "$c: no $e path $kin -> $r"}
            lappend E [list kin$m "$r$m" $d [expr {$e eq "rise"}] "ki_in$m ($kin) -> $r$m"]
            # input completion: DATA in makes ko fall, NULL makes it rise (next cycle)
            set d [seg $r $e ko [opp $e] $c]
            if {$d eq ""} {fail 1 "$c: no path $r$m -> ko[mark [opp $e]]"}
            lappend E [list "$r$m" ko[mark [opp $e]] $d [expr {$e eq "fall"}] "$r$m -> ko[mark [opp $e]]"]
            foreach s $spins {
                set d [seg $r $e $s $e $c]
                if {$d ne ""} {lappend E [list "$r$m" "$s$m" $d 0 "$r$m -> $s$m"]}
            }
        }
        foreach s $spins {
            set d [seg ki $e $s $e $c]
            if {$d eq ""} {fail 1 "$c: no $e path ki -> $s"}
            lappend E [list ki$m "$s$m" $d [expr {$e eq "rise"}] "ki$m -> $s$m"]
            # output completion to done_out, then the cut arc to ki_in
            set d [seg $s $e $ackgate/$ackfrom $e $c]
            if {$d eq ""} {fail 1 "$c: no $e path $s -> $ackgate/$ackfrom"}
            set a [dict get $arc $e delay]
            lappend E [list "$s$m" kin[mark [opp $e]] [expr {$d + $a}] 0 \
                "$s$m -> done_out$m ($ackgate/$ackfrom) [format %.3f $d] + cut arc $ackfrom$m->$ackto[mark [opp $e]] [format %.3f $a] -> ki_in[mark [opp $e]]"]
            # the receiver sees the output port
            set p [dict get $sport $s]
            set d [seg $s $e $p $e $c]
            if {$d eq ""} {fail 1 "$c: no $e path $s -> $p"}
            lappend E [list "$s$m" ki[mark [opp $e]] [expr {$d + $envdelay}] 0 \
                "$s$m -> port $p [format %.3f $d] + receiver: ki[mark [opp $e]]"]
        }
    }
    return $E
}

# ---- max-plus ----------------------------------------------------------------------------------
# x(k, v) = max over edges u->v (x(k - shift, u) + delay); x(0, ko^) = 0
proc cycle {E} {
    global NCYC NPER
    set nodes {}
    set in [dict create]
    foreach e $E {
        lassign $e u v d sh
        foreach nd [list $u $v] {if {$nd ni $nodes} {lappend nodes $nd}}
        dict lappend in $v $e
    }
    # the order within a cycle: the shift-0 edges must form no loop
    set indeg [dict create]
    foreach nd $nodes {dict set indeg $nd 0}
    foreach e $E {if {[lindex $e 3] == 0} {dict incr indeg [lindex $e 1]}}
    set order {}
    set ready [lmap nd $nodes {if {[dict get $indeg $nd]} continue; set nd}]
    while {[llength $ready]} {
        set ready [lassign $ready nd]
        lappend order $nd
        foreach e $E {
            lassign $e u v d sh
            if {$sh == 0 && $u eq $nd} {
                dict incr indeg $v -1
                if {[dict get $indeg $v] == 0} {lappend ready $v}
            }
        }
    }
    if {[llength $order] != [llength $nodes]} {fail 1 "the events of one cycle form a loop"}
    set NEG -1e30
    for {set k 0} {$k < $NCYC} {incr k} {
        foreach v $order {
            set best $NEG
            set why ""
            if {$k == 0 && $v eq "ko^"} {set best 0.0; set why start}
            if {[dict exists $in $v]} {
                foreach e [dict get $in $v] {
                    lassign $e u - d sh
                    set ku [expr {$k - $sh}]
                    if {$ku < 0} continue
                    set t [expr {$x($ku,$u) + $d}]
                    if {$x($ku,$u) > $NEG / 2 && $t > $best} {set best $t; set why $e}
                }
            }
            set x($k,$v) $best
            set from($k,$v) $why
        }
    }
    set last [expr {$NCYC - 1}]
    set lambda [expr {($x($last,kov) - $x([expr {$last - $NPER}],kov)) / double($NPER)}]
    set steps {}
    for {set k [expr {$last - $NPER + 1}]} {$k <= $last} {incr k} {
        lappend steps [format %.4f [expr {$x($k,kov) - $x([expr {$k - 1}],kov)}]]
    }
    # the critical circuit: latest causes back from kov of the last cycle
    set trail {}
    set k $last
    set v kov
    set seen [dict create]
    while {![dict exists $seen $v]} {
        dict set seen $v [llength $trail]
        set e $from($k,$v)
        if {$e in {start {}}} {fail 1 "the trace reached the start: NCYC too small"}
        lappend trail [list $k $v $e]
        lassign $e u - d sh
        set k [expr {$k - $sh}]
        set v $u
    }
    set i [dict get $seen $v]
    set circ [lreverse [lrange $trail $i end]]
    set tokens [expr {[lindex $trail $i 0] - $k}]
    set w [expr {$x([lindex $trail $i 0],$v) - $x($k,$v)}]
    return [list $lambda $steps $circ $tokens $w $v]
}

set code 0
foreach c $corners {
    puts "\n======== corner $c ========"
    set E [graph $c]
    # the largest segment of each kind
    set kinds [dict create]
    foreach e $E {
        lassign $e u v d sh what
        set key "[kind $u] -> [kind $v]"
        if {![dict exists $kinds $key] || $d > [lindex [dict get $kinds $key] 0]} {
            dict set kinds $key [list $d $what]
        }
    }
    puts "segments: [llength $E]; the largest of each kind:"
    dict for {key v} $kinds {puts [format "  %-14s %7.3f ns  %s" $key [lindex $v 0] [lindex $v 1]]}
    lassign [cycle $E] lambda steps circ tokens w v0
    puts "kov to kov over the last $NPER cycles: $steps"
    puts "critical circuit ([llength $circ] segments, $tokens cycle(s), [format %.3f $w] ns), from $v0:"
    set t 0.0
    foreach step $circ {
        lassign $step k v e
        lassign $e u - d sh what
        set t [expr {$t + $d}]
        puts [format "  %8.3f  %7.3f  %-22s %s" $t $d $v $what]
    }
    puts [format "LOOP %s cycle=%.3f circuit=%d/%d delay_ns=%s ramp_ns=%s load_ff=%s" \
        $c $lambda [llength $circ] $tokens $benv(delay_ns) $benv(ramp_ns) $benv(load_ff)]
    if {abs($lambda - $w / $tokens) > 1e-6} {
        puts "LOOP-ERROR $c: the circuit ([format %.4f [expr {$w / $tokens}]] ns per cycle) is not the growth rate ([format %.4f $lambda]): not periodic after $NCYC cycles"
        set code 1
    }
}
exit $code
