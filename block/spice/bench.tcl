# bench.tcl -- the routed ncl_add4 at transistor level: the Magic-extracted
# block (parasitic C) in ngspice, driven through the four-phase handshake by
# an environment of XSPICE digital code models, for the vectors below.
#
#   tclsh block/spice/bench.tcl corner=tt|ss netlist=<ext.spice> verilog=<6_final.v> \
#         dir=<run folder> res=<verdict file> [top=ncl_add4] [power=VDD] [ground=VSS]
#         [estimate=<loop.tcl output>]
#
#   netlist: EH_MODE=c block/signoff/lvs_extract.tcl of the routed GDS
#   verilog: the routed netlist: the extracted subckt's ports and devices are
#            checked against its ports and cell instances
#   power, ground: the block's supply ports (ORFS sky130hd: VDD, VSS)
# Writes <dir>/<top>_<corner>.sp (deck), .log (ngspice), .dat (waveforms)
# and the verdict file: one line "PASS|FAIL block-spice-<corner> <top> ...",
# as verify/check.tcl writes them. Exit 0 PASS, 1 FAIL, 2 bad input.

set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $here]]
source [file join $root char bench.tcl]
source [file join $root tcl verdict.tcl]

# The environment, in one place (the STA estimate of the loop reads it):
#   delay_ns  response of sender and receiver: from the acknowledge (ko; for
#             the receiver the last output rail) crossing VDD/2 to the start
#             of the ramp of the rails it drives (ki)
#   ramp_ns   0-100 % ramp of every driven rail, ki and rst
#   load_ff   capacitance on every output pin (s, cout, ko)
set ::blockenv {delay_ns 0.1 ramp_ns 0.1 load_ff 5}

# Simulation window: rst falls at reset_ns; the transient ends at most
# bound_ns per vector later. That is a limit only (2.4x the slowest cycle
# measured, ss 24.7 ns): the run stops when the last vector's NULL is back,
# plus margin_ns; a stalled handshake runs to the limit (tt: 105 s).
# maxstep_ns: the largest time step (the environment sees the analog nodes
# at time points only). Measured on the first two vectors at tt: from 0.01
# to 0.1 ns the ko edges moved by at most 16 ps and the cycle by 0.07 %
# (3222 time points, 99 s; 610, 42 s).
set ::window {reset_ns 1.0 bound_ns 60 margin_ns 1.0 maxstep_ns 0.1}

# Vectors {a b cin why}: a and b 4-bit binary, msb first. Bit i of the ripple
# carry sees (a_i, b_i, its carry-in); over the set every bit sees each of
# the eight cases exactly once: generate (G: 11), kill (K: 00), propagate
# from a (Pa: 10) and from b (Pb: 01), each with carry-in 0 and 1. So every
# carry rail c1/c0 of every bit is raised by every term of its gate (bit 0
# DIMS minterms, bit 1 thand0, bit 2 g/k and th23w2, bit 3 majority), and
# both cin and cout rails carry DATA. Checked at run time (coverage table).
set ::vectors {
    {1111 0000 1 "Pa1 in every bit: cin1 propagated to cout1 through all four"}
    {1111 0000 0 "Pa0 in every bit: cin0 propagated to cout0 through all four"}
    {0000 0000 0 "K0 in every bit"}
    {0000 1110 1 "b0 K1 (the carry-in 1 killed), b1-b3 Pb0"}
    {0010 0111 0 "b0 Pb0, b1 G0, b2 Pb1, b3 K1"}
    {0100 1101 1 "b0 Pb1, b1 K1, b2 G0, b3 Pb1 (cout1 generated in bit 2)"}
    {1001 1011 0 "b0 G0, b1 Pb1, b2 K1, b3 G0"}
    {1111 1111 1 "G1 in every bit"}
}

proc die {msg} {puts stderr "block-spice: $msg"; exit 2}

# ---- vectors ----------------------------------------------------------------
namespace eval vec {}
# per bit the case it sees: G K Pa Pb and the carry-in
proc vec::cases {a b cin} {
    set c $cin
    set l {}
    for {set i 0} {$i < 4} {incr i} {
        set ai [expr {($a >> $i) & 1}]
        set bi [expr {($b >> $i) & 1}]
        lappend l [dict get {11 G 00 K 10 Pa 01 Pb} $ai$bi]$c
        set c [expr {($ai & $bi) | ($ai & $c) | ($bi & $c)}]
    }
    return $l
}
proc vec::parse {} {
    set out {}
    foreach v $::vectors {
        lassign $v a b cin why
        if {![regexp {^[01]{4}$} $a] || ![regexp {^[01]{4}$} $b] || $cin ni {0 1}} {
            die "bad vector '$v' in $::argv0"
        }
        set a [expr 0b$a]
        set b [expr 0b$b]
        lappend out [list $a $b $cin [expr {$a + $b + $cin}] $why]
    }
    return $out
}
# every bit must see all eight cases; returns the missing ones
proc vec::coverage {vecs} {
    set seen {}
    foreach v $vecs {
        set i 0
        foreach c [vec::cases {*}[lrange $v 0 2]] {dict lappend seen $i $c; incr i}
    }
    set miss {}
    puts "coverage: the cases each bit sees (G generate, K kill, Pa/Pb propagate from a/b; then carry-in)"
    for {set i 0} {$i < 4} {incr i} {
        set s [lsort -unique [dict get $seen $i]]
        puts [format "  bit %d: %s" $i $s]
        foreach c {G0 G1 K0 K1 Pa0 Pa1 Pb0 Pb1} {if {$c ni $s} {lappend miss "bit$i:$c"}}
    }
    return $miss
}

# ---- the extracted netlist ----------------------------------------------------
namespace eval net {}
# a SPICE number with its scale suffix (the kit writes w=650000u)
proc net::num {x} {
    if {![regexp -nocase {^([-+0-9.eE]+)(meg|[fpnumk])?$} $x -> v u]} {return $x}
    set m [dict get {"" 1 f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6} [string tolower $u]]
    return [expr {$v * $m}]
}
# subckts of a SPICE file: dict name -> {ports devs insts nodes ncap}
#   devs: its devices (X cards of sky130_fd_pr__ models) as {model w l}, w
#   and l in um; insts: {cell nodes} of subckt instances; nodes: every node
proc net::load {file} {
    set fh [open $file]
    set text [read $fh]
    close $fh
    set text [regsub -all {\n\+} $text " "]
    set out {}
    set cur ""
    foreach line [split $text \n] {
        set w [regexp -all -inline {\S+} $line]
        if {![llength $w]} continue
        set k [string tolower [lindex $w 0]]
        if {$k eq ".subckt"} {
            set cur [lindex $w 1]
            dict set out $cur [dict create ports [lrange $w 2 end] devs {} insts {} nodes {} ncap 0]
            continue
        }
        if {$k eq ".ends"} {set cur ""; continue}
        if {$cur eq "" || [string index $k 0] ni {x c}} continue
        set args [lsearch -all -inline -not [lrange $w 1 end] *=*]
        if {[string index $k 0] eq "c"} {
            dict with out $cur {incr ncap; lappend nodes {*}[lrange $args 0 1]}
            continue
        }
        # an X card's model is its last word without '='
        set model [lindex $args end]
        set nl [lrange $args 0 end-1]
        set par {}
        foreach kv [lsearch -all -inline [lrange $w 1 end] *=*] {
            lassign [split $kv =] pk pv
            dict set par [string tolower $pk] [net::num $pv]
        }
        dict with out $cur {
            lappend nodes {*}$nl
            if {[string match sky130_fd_pr__* $model]} {
                # by model, W and L (kit diodes and the like: their own sizes)
                set key $model
                foreach pk [expr {[dict exists $par w] ? {w l} : [lsort [dict keys $par]]}] {
                    append key [format " %s=%.3f" $pk [dict get $par $pk]]
                }
                lappend devs $key
            } else {
                lappend insts [list $model $nl]
            }
        }
    }
    return $out
}

# A copy of the netlist with each subckt's capacitors in one order: Magic
# writes the same caps in an order that changes from run to run (two
# extractions of one GDS: 4228 equal caps, permuted), and ngspice's result
# follows the order in its last digits. Sorted by their two nodes (in
# order) and value, renumbered.
proc net::canonical {in out} {
    set fh [open $in]
    set text [read $fh]
    close $fh
    set lines [split [regsub -all {\n\+} $text " "] \n]
    set res {}
    set caps {}
    foreach l $lines {
        if {[regexp -nocase {^c\S*\s+(\S+)\s+(\S+)\s+(.*)$} $l -> a b v]} {
            lappend caps [list {*}[lsort [list $a $b]] $v]
            continue
        }
        if {[string match -nocase .ends* $l]} {
            set k 0
            foreach c [lsort -index 2 [lsort -index 1 [lsort -index 0 $caps]]] {
                lappend res "C$k [join $c { }]"
                incr k
            }
            set caps {}
        }
        lappend res $l
    }
    set fh [open $out.tmp w]
    puts -nonewline $fh [join $res \n]
    close $fh
    file rename -force $out.tmp $out
}

# devices of a subckt with everything under it
proc net::flatdevs {nl cell} {
    if {![dict exists $nl $cell]} {return {}}
    set l [dict get $nl $cell devs]
    foreach i [dict get $nl $cell insts] {lappend l {*}[net::flatdevs $nl [lindex $i 0]]}
    return $l
}
# nets of a subckt with everything under it, its ports left out
proc net::flatnets {nl cell} {
    set ports [dict get $nl $cell ports]
    set n 0
    foreach x [lsort -unique [dict get $nl $cell nodes]] {if {$x ni $ports} {incr n}}
    foreach i [dict get $nl $cell insts] {incr n [net::flatnets $nl [lindex $i 0]]}
    return $n
}

# The top's ports against the routed Verilog module's (buses bit by bit) and
# the supplies; its devices (model, W, L; flat or in cell subckts) against
# those of the routed netlist's instances, each cell's from its reference
# (our CDLs, the kit's SPICE). Cells the flow adds with no Verilog instance
# (taps, fill) hold no device, so a decap or a lost cell shows here.
proc net::check {nl top vfile refs power ground} {
    set fh [open $vfile]
    set v [read $fh]
    close $fh
    if {![regexp "module\\s+$top\\s*\\(" $v]} {return [list "no module $top in '$vfile'"]}
    set vports {}
    foreach {- dir range name} [regexp -all -inline {\m(input|output)\s+(\[\d+:\d+\]\s*)?(\w+)\s*;} $v] {
        if {$range eq ""} {lappend vports $name; continue}
        regexp {\[(\d+):(\d+)\]} $range -> hi lo
        for {set i $lo} {$i <= $hi} {incr i} {lappend vports "$name\[$i\]"}
    }
    set vcells {}
    foreach {- cell} [regexp -all -line -inline {^\s*(sky130_\w+)\s+\S+\s*\(} $v] {dict incr vcells $cell}
    if {![dict exists $nl $top]} {return [list "no subckt $top in the extracted netlist"]}
    set errs {}
    set ports [dict get $nl $top ports]
    foreach p [concat $vports $power $ground] {
        if {$p ni $ports} {lappend errs "port $p of the routed netlist is not a port of the extracted $top"}
    }
    foreach p $ports {
        if {$p ni $vports && $p ne $power && $p ne $ground} {lappend errs "extracted port $p is not in the routed netlist"}
    }
    set rnl {}
    foreach f $refs {set rnl [dict merge $rnl [net::load $f]]}
    set want {}
    dict for {c n} $vcells {
        if {![dict exists $rnl $c]} {lappend errs "no reference subckt for $c"; continue}
        for {set i 0} {$i < $n} {incr i} {lappend want {*}[net::flatdevs $rnl $c]}
    }
    set got [net::flatdevs $nl $top]
    set count {}
    foreach d $want {dict incr count $d 1}
    foreach d $got {dict incr count $d 1000000}
    puts "netlist: devices by model, W and L (um): from the routed netlist's [tcl::mathop::+ {*}[dict values $vcells]] cells and their references, and extracted"
    puts [format "  %-44s %8s %8s" device routed extracted]
    foreach d [lsort [dict keys $count]] {
        set nw [expr {[dict get $count $d] % 1000000}]
        set ng [expr {[dict get $count $d] / 1000000}]
        puts [format "  %-44s %8d %8d%s" $d $nw $ng [expr {$nw == $ng ? "" : "  DIFFERS"}]]
        if {$nw != $ng} {lappend errs "$d: $ng extracted, $nw in the routed netlist's cells"}
    }
    puts [format "  %-44s %8d %8d" total [llength $want] [llength $got]]
    return $errs
}

# ---- the deck -----------------------------------------------------------------
# node name of a port: a1[2] -> a1_2
proc node {p} {return [string map {[ _ ] {}} $p]}

proc deck {corner netlist top ports power ground vecs file} {
    set c [bench::corner $corner]
    set vdd [dict get $c vdd]
    dict with ::blockenv {}
    dict with ::window {}
    set n [llength $vecs]
    set s [bench::header $corner]
    # KLU: the same time points and values as the default solver, 17 % less
    # time (measured on the first two vectors at tt)
    append s ".option klu\n"
    append s ".include \"$netlist\"\n"
    set conn {}
    foreach p $ports {
        lappend conn [expr {$p eq $power ? "vdd" : ($p eq $ground ? "0" : [node $p])}]
    }
    append s "Xblk [join $conn { }] $top\n"
    set outs {cout1 cout0}
    set ins {cin1 cin0}
    for {set i 0} {$i < 4} {incr i} {
        lappend outs s1_$i s0_$i
        lappend ins a1_$i a0_$i b1_$i b0_$i
    }
    foreach o [concat ko $outs] {append s "Cl_$o $o 0 ${load_ff}f\n"}
    append s "Vrst rst 0 PWL(0 $vdd ${reset_ns}n $vdd [expr {$reset_ns + $ramp_ns}]n 0)\n"
    # digital models; every gate 1 ps, the delay buffers make up delay_ns
    set g 1e-12
    set d [expr {$delay_ns * 1e-9}]
    append s "* environment: XSPICE digital models\n"
    append s ".model adc adc_bridge(in_low=[expr {$vdd / 2}] in_high=[expr {$vdd / 2}] rise_delay=$g fall_delay=$g)\n"
    append s ".model dac dac_bridge(out_low=0 out_high=$vdd out_undef=[expr {$vdd / 2}] t_rise=${ramp_ns}n t_fall=${ramp_ns}n)\n"
    foreach m {and or nor buffer inverter} {append s ".model g$m d_$m\(rise_delay=$g fall_delay=$g)\n"}
    append s ".model dff d_dff(clk_delay=$g set_delay=$g reset_delay=$g rise_delay=$g fall_delay=$g)\n"
    append s ".model srl d_srlatch(sr_delay=$g enable_delay=$g set_delay=$g reset_delay=$g rise_delay=$g fall_delay=$g)\n"
    append s ".model pu d_pullup(load=0)\n.model pd d_pulldown(load=0)\n"
    # sender path: ko -> adc -> and(rst') -> buffer -> and(vector bit) -> dac
    append s ".model dsend d_buffer(rise_delay=[expr {$d - 3 * $g}] fall_delay=[expr {$d - 3 * $g}])\n"
    # receiver path: rail -> adc -> or -> and/nor -> latch -> buffer -> dac
    append s ".model drecv d_buffer(rise_delay=[expr {$d - 4 * $g}] fall_delay=[expr {$d - 4 * $g}])\n"
    append s "Aone one pu\nAzero zero pd\n"
    append s "Aadc \[ko rst [join $outs { }]\] \[dko drst [lmap o $outs {string cat d$o}]\] adc\n"
    # sender: go = ko and not rst. A one-hot token (t0 = reset, t1..tn the
    # vectors, done after the last) moves on every rise of go, so the next
    # vector is set up 4 ps after ko rises, long before go (delayed) drives
    # it; the rails fall delay_ns after ko falls, the vector unchanged
    append s "Anrst drst dnrst ginverter\nAgo \[dko dnrst\] dgo gand\nAgod dgo dgod dsend\n"
    append s "At0 zero dgo drst zero dt0 dt0n dff\n"
    for {set k 1} {$k <= $n} {incr k} {
        append s "At$k dt[expr {$k - 1}] dgo zero drst dt$k dt${k}n dff\n"
    }
    append s "Adonein \[dt$n ddone\] ddonein gor\nAdone ddonein dgo zero drst ddone ddonen dff\n"
    # the vector bits: the true rail is the OR of the tokens whose vector has
    # the bit 1, the false rail of those where it is 0 (neither: NULL)
    set k 0
    set bits {}
    foreach v $vecs {
        incr k
        lassign $v a b cin
        for {set i 0} {$i < 4} {incr i} {
            dict lappend bits a[expr {($a >> $i) & 1}]_$i dt$k
            dict lappend bits b[expr {($b >> $i) & 1}]_$i dt$k
        }
        dict lappend bits cin$cin dt$k
    }
    foreach r $ins {
        # the one-hot lines of this rail, or none (then never raised)
        set l [expr {[dict exists $bits $r] ? [dict get $bits $r] : {}}]
        if {![llength $l]} {append s "Av$r zero dv$r gbuffer\n"} else {append s "Av$r \[[join $l { }] zero\] dv$r gor\n"}
        append s "Ar$r \[dgod dv$r\] dr$r gand\n"
    }
    append s "Adacin \[[lmap r $ins {string cat dr$r}]\] \[$ins\] dac\n"
    # receiver: an output pair is DATA when either rail is high; all five
    # DATA sets the latch (ki falls), all five NULL resets it (ki rises)
    set pres {}
    foreach o {cout s_0 s_1 s_2 s_3} {
        set r1 [expr {$o eq "cout" ? "dcout1" : "ds1_[string index $o end]"}]
        set r0 [expr {$o eq "cout" ? "dcout0" : "ds0_[string index $o end]"}]
        append s "Ap$o \[$r1 $r0\] dp$o gor\n"
        lappend pres dp$o
    }
    append s "Aall \[$pres\] dall gand\nAnone \[$pres\] dnone gnor\n"
    append s "Alat dall dnone one zero drst dseen dkin srl\n"
    append s "Akid dkin dkid drecv\n"
    # finish: the token is past the last vector and the receiver has seen
    # its NULL; then margin_ns more
    append s ".model dmargin d_buffer(rise_delay=${margin_ns}n fall_delay=${margin_ns}n)\n"
    append s "Afin \[ddone dkin\] dfin0 gand\nAfinm dfin0 dfin dmargin\n"
    append s "Adacout \[dkid dfin\] \[ki fin\] dac\n"
    set tend [expr {$reset_ns + $n * $bound_ns}]
    append s ".control\nset num_threads=1\nstop when v(fin) > [expr {$vdd / 2}]\n"
    append s "tran 10p [format %.3f $tend]n 0 ${maxstep_ns}n\n"
    append s "set wr_singlescale\nset wr_vecnames\n"
    append s "wrdata [file rootname $file].dat.tmp [join [lmap x [concat rst ko ki fin $outs $ins] {string cat v( $x )}] { }]\n"
    append s ".endc\n.end\n"
    set fh [open $file.tmp w]
    puts -nonewline $fh $s
    close $fh
    file rename -force $file.tmp $file
    return $tend
}

# ---- the waveforms --------------------------------------------------------------
namespace eval wave {}
# wrdata file (one time column, a header of names) -> dict name -> values
proc wave::load {file} {
    set fh [open $file]
    gets $fh head
    set names [lmap h $head {regsub {^v\((.*)\)$} $h {\1}}]
    set data [dict create]
    foreach n $names {dict set data $n {}}
    while {[gets $fh line] >= 0} {
        if {[llength $line] != [llength $names]} continue
        foreach n $names x $line {dict lappend data $n $x}
    }
    close $fh
    return $data
}
# crossings of level after t0: list of {time dir}, dir 1 rising 0 falling,
# linearly interpolated between the time points (a point exactly at the
# level counts as below: the environment's linear ramps hit it)
proc wave::cross {t v level t0} {
    set out {}
    set pt [lindex $t 0]
    set pv [lindex $v 0]
    foreach x $t y $v {
        if {$x > $t0 && ($pv > $level) != ($y > $level)} {
            lappend out [list [expr {$pt + ($level - $pv) * ($x - $pt) / ($y - $pv)}] [expr {$y > $pv}]]
        }
        set pt $x
        set pv $y
    }
    return $out
}
# value at time tx (linear)
proc wave::at {t v tx} {
    set i [lsearch -sorted -real -bisect $t $tx]
    if {$i < 0} {return [lindex $v 0]}
    if {$i >= [llength $t] - 1} {return [lindex $v end]}
    set t0 [lindex $t $i]; set t1 [lindex $t [expr {$i + 1}]]
    set v0 [lindex $v $i]; set v1 [lindex $v [expr {$i + 1}]]
    return [expr {$t1 > $t0 ? $v0 + ($v1 - $v0) * ($tx - $t0) / ($t1 - $t0) : $v0}]
}
proc times {l dir} {lmap c $l {if {[lindex $c 1] == $dir} {lindex $c 0} else continue}}
proc ns {t} {if {$t eq ""} {return -}; format %.3f [expr {$t * 1e9}]}
proc bin {x n} {
    set s ""
    for {set i [expr {$n - 1}]} {$i >= 0} {incr i -1} {append s [expr {($x >> $i) & 1}]}
    return $s
}
proc stats {l} {
    if {![llength $l]} {return {- - -}}
    set m [tcl::mathfunc::min {*}$l]
    set x [tcl::mathfunc::max {*}$l]
    return [list $m [expr {[tcl::mathop::+ {*}$l] / [llength $l]}] $x]
}

# ---- main ------------------------------------------------------------------------
proc verdict {ok detail {code ""}} {
    global opt
    verdict::write [dict get $opt res] $ok block-spice-[dict get $opt corner] [dict get $opt top] $detail
    exit [expr {$code ne "" ? $code : !$ok}]
}

# run only as a program: sourcing this file (for ::blockenv) runs nothing
if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    set opt [dict create top ncl_add4 power VDD ground VSS]
    foreach a $argv {
        if {![regexp {^([a-z]+)=(.*)$} $a -> k v]} {die "bad argument '$a' (key=value)"}
        dict set opt $k $v
    }
    foreach k {corner netlist verilog dir res} {
        if {![dict exists $opt $k]} {die "missing $k= (usage: see the head of $argv0)"}
    }
    if {[catch {bench::corner [dict get $opt corner]} e]} {die $e}
    foreach k {netlist verilog} {
        if {![file readable [dict get $opt $k]]} {verdict 0 "input: $k file '[dict get $opt $k]' not found" 2}
    }
    set corner [dict get $opt corner]
    set top [dict get $opt top]
    set dir [file normalize [dict get $opt dir]]
    set vdd [dict get [bench::corner $corner] vdd]
    file mkdir $dir
    puts "block-spice $top corner $corner: [bench::corner $corner]"
    puts "environment: $::blockenv"
    puts "window: $::window"

    # 1. the vectors
    set vecs [vec::parse]
    set n [llength $vecs]
    set miss [vec::coverage $vecs]
    if {[llength $miss]} {verdict 0 "vectors do not exercise every carry case: $miss"}

    # 2. the netlist: ports, cells and devices
    set netlist [file normalize [dict get $opt netlist]]
    if {[catch {net::load $netlist} nl]} {verdict 0 "input: cannot read '$netlist': $nl" 2}
    set refs [concat [glob -nocomplain $root/cells/*/*.cdl] \
                  [file join $env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]]
    set errs [net::check $nl $top [dict get $opt verilog] $refs [dict get $opt power] [dict get $opt ground]]
    if {[llength $errs]} {
        foreach e $errs {puts "  NETLIST-ERROR $e"}
        verdict 0 "extracted netlist '$netlist': [lindex $errs 0] ([llength $errs] errors)"
    }
    set ndev [llength [net::flatdevs $nl $top]]
    set nnet [expr {[net::flatnets $nl $top] + [llength [dict get $nl $top ports]]}]
    set ncap [dict get $nl $top ncap]
    foreach i [dict get $nl $top insts] {incr ncap [dict get $nl [lindex $i 0] ncap]}
    puts "netlist: $ndev devices, $nnet nets, $ncap capacitors (flat), ports in the order instantiated:"
    puts "  [dict get $nl $top ports]"

    # 3. the deck and the run (one thread)
    set deck [file join $dir ${top}_$corner.sp]
    set dat [file rootname $deck].dat
    file delete -force $dat $dat.tmp
    set canon [file join $dir [file rootname [file tail $netlist]].canon.spice]
    net::canonical $netlist $canon
    set tend [deck $corner $canon $top [dict get $nl $top ports] [dict get $opt power] [dict get $opt ground] $vecs $deck]
    puts "deck $deck: $n vectors, transient to at most [format %.1f [expr {$tend}]] ns"
    set env(OMP_NUM_THREADS) 1
    puts "running ngspice (log [file rootname $deck].log) ..."
    flush stdout
    set t0 [clock milliseconds]
    bench::run $deck
    set wall [expr {([clock milliseconds] - $t0) / 1000.0}]
    if {![file exists $dat.tmp]} {verdict 0 "ngspice wrote no waveforms (log [file rootname $deck].log)"}
    file rename -force $dat.tmp $dat
    set w [wave::load $dat]
    set t [dict get $w time]
    set tsim [lindex $t end]
    puts "ngspice: [format %.1f $wall] s on one thread, [ns $tsim] ns simulated, [llength $t] time points"

    # 4. the checks
    dict with ::blockenv {}
    dict with ::window {}
    set trel [expr {($reset_ns + $ramp_ns) * 1e-9}]
    set half [expr {$vdd / 2}]
    set fails {}
    foreach s {ko ki} {
        set c [wave::cross $t [dict get $w $s] $half $trel]
        set dirs [lmap x $c {lindex $x 1}]
        set want [lrepeat $n 0 1]
        set want [concat {*}[lrepeat $n {0 1}]]
        if {$dirs ne $want} {
            lappend fails "$s moved [llength [times $c 0]] times down and [llength [times $c 1]] up (want $n each, alternating from high)"
        }
        set edges($s) $c
    }
    set kofall [times $edges(ko) 0]
    set kifall [times $edges(ki) 0]
    # a rail pair both high at any time point after reset
    set pairs {{cout1 cout0}}
    for {set i 0} {$i < 4} {incr i} {lappend pairs [list s1_$i s0_$i]}
    foreach p $pairs {
        lassign $p r1 r0
        set first ""
        set cnt 0
        foreach x $t y1 [dict get $w $r1] y0 [dict get $w $r0] {
            if {$x > $trel && $y1 > $half && $y0 > $half} {
                incr cnt
                if {$first eq ""} {set first $x}
            }
        }
        if {$cnt} {lappend fails "$r1 and $r0 both high at $cnt time points from [ns $first] ns"}
    }
    # every output rail rises once per vector whose sum sets it, and never else
    set outs [concat {*}$pairs]
    foreach r $outs {
        set rises($r) [llength [times [wave::cross $t [dict get $w $r] $half $trel] 1]]
    }
    # per vector: the outputs when the receiver answers (ki at VDD/2, falling)
    puts "\nper vector (outputs at ki's fall; cycle: ko fall to ko fall)"
    puts [format "  %2s %4s %4s %3s %-28s %5s %5s %-10s %9s %9s %8s %s" # a b cin why want got pairs "ko-fall" "ki-fall" cycle ok]
    set k 0
    set got_ok 0
    set cycles {}
    set want_rises [dict create]
    foreach r $outs {dict set want_rises $r 0}
    foreach v $vecs {
        lassign $v a b cin sum why
        set exp [bin $sum 5]
        set bits {cout s_3 s_2 s_1 s_0}
        foreach b5 $bits e [split $exp ""] {
            set r [expr {$b5 eq "cout" ? "cout$e" : "s${e}_[string index $b5 end]"}]
            dict incr want_rises $r
        }
        set tk [lindex $kifall $k]
        set got ""
        set pv ""
        if {$tk ne ""} {
            foreach b5 $bits {
                set r1 [expr {$b5 eq "cout" ? "cout1" : "s1_[string index $b5 end]"}]
                set r0 [expr {$b5 eq "cout" ? "cout0" : "s0_[string index $b5 end]"}]
                set v1 [expr {[wave::at $t [dict get $w $r1] $tk] > $half}]
                set v0 [expr {[wave::at $t [dict get $w $r0] $tk] > $half}]
                append pv "$v1$v0 "
                append got [expr {$v1 && !$v0 ? 1 : (!$v1 && $v0 ? 0 : "x")}]
            }
        } else {set got "none"}
        set tf [lindex $kofall $k]
        set cyc [expr {$k > 0 && $tf ne "" && [lindex $kofall [expr {$k - 1}]] ne "" ? $tf - [lindex $kofall [expr {$k - 1}]] : ""}]
        if {$cyc ne ""} {lappend cycles $cyc}
        set ok [expr {$got eq $exp}]
        if {$ok} {incr got_ok} else {lappend fails "vector [expr {$k + 1}] ([bin $a 4]+[bin $b 4]+$cin): got $got, want $exp"}
        puts [format "  %2d %4s %4s %3d %-28s %5s %5s %-10s %9s %9s %8s %s" [expr {$k + 1}] [bin $a 4] [bin $b 4] $cin \
            [string range $why 0 27] $exp $got [string trim $pv] [ns $tf] [ns $tk] [ns $cyc] [expr {$ok ? "ok" : "WRONG"}]]
        incr k
    }
    foreach r $outs {
        if {$rises($r) != [dict get $want_rises $r]} {
            lappend fails "$r rose $rises($r) times, the sums raise it [dict get $want_rises $r] times"
        }
    }
    # the environment's response as simulated (VDD/2 to VDD/2): sender, ko
    # to the first input rail that follows it; receiver, the last output rail
    # that completes a wavefront to ki
    set ins {cin1 cin0}
    for {set i 0} {$i < 4} {incr i} {lappend ins a1_$i a0_$i b1_$i b0_$i}
    set resp {tx {} rx {}}
    foreach dir {0 1} {
        set l {}
        foreach r $ins {lappend l {*}[times [wave::cross $t [dict get $w $r] $half $trel] $dir]}
        set l [lsort -real $l]
        foreach tk [times $edges(ko) $dir] {
            set nx [lindex $l [expr {[lsearch -sorted -real -bisect $l $tk] + 1}]]
            if {$nx ne ""} {dict lappend resp tx [expr {$nx - $tk}]}
        }
        # ki falls on all outputs DATA (rails rising), rises on all NULL
        set l {}
        foreach r $outs {lappend l {*}[times [wave::cross $t [dict get $w $r] $half $trel] [expr {!$dir}]]}
        set l [lsort -real $l]
        foreach tk [times $edges(ki) $dir] {
            set i [lsearch -sorted -real -bisect $l $tk]
            if {$i >= 0} {dict lappend resp rx [expr {$tk - [lindex $l $i]}]}
        }
    }

    # 5. summary
    lassign [stats $cycles] cmin cmean cmax
    puts "\nsummary ($top, $corner: [bench::corner $corner])"
    puts [format "  %-34s %s" "netlist" "$ndev devices, $nnet nets, $ncap capacitors"]
    puts [format "  %-34s %s" "vectors received, sums right" "$got_ok of $n (ki fell [llength $kifall] times, ko [llength $kofall])"]
    puts [format "  %-34s %s" "DATA-to-DATA cycle (ko fall), ns" [expr {$cmin eq "-" ? "-" : "min [ns $cmin] mean [ns $cmean] max [ns $cmax] over [llength $cycles] cycles"}]]
    # beside it, the STA estimate of the same loop (block/signoff/loop.tcl's
    # "LOOP <corner> cycle=<ns>" line, given as estimate=): reported, not judged
    set sta "-"
    if {[dict exists $opt estimate]} {
        set fh [open [dict get $opt estimate]]; set lt [read $fh]; close $fh
        if {![regexp -line "^LOOP $corner cycle=(\\S+) " $lt -> sta]} {set sta "none for $corner in [dict get $opt estimate]"}
    }
    puts [format "  %-34s %s" "  STA estimate of the loop, ns" $sta]
    # its two halves: ko low (DATA acknowledged until NULL is), ko high
    set halves {0 {} 1 {}}
    set prev ""
    foreach c $edges(ko) {
        if {$prev ne ""} {dict lappend halves [lindex $prev 1] [expr {[lindex $c 0] - [lindex $prev 0]}]}
        set prev $c
    }
    foreach {k what} {0 "  ko low (fall to rise)" 1 "  ko high (rise to fall)"} {
        lassign [stats [dict get $halves $k]] hmin hmean hmax
        puts [format "  %-34s %s" $what [expr {$hmin eq "-" ? "-" : "min [ns $hmin] mean [ns $hmean] max [ns $hmax]"}]]
    }
    puts [format "  %-34s %s" "environment response, ns" "delay_ns + ramp_ns / 2 = [format %.3f [expr {$delay_ns + $ramp_ns / 2}]] set; as simulated:"]
    foreach {k what} {tx "sender (ko to input rail)" rx "receiver (last output to ki)"} {
        lassign [stats [dict get $resp $k]] rmin rmean rmax
        puts [format "  %-34s %s" "  $what" [expr {$rmin eq "-" ? "-" : "min [ns $rmin] mean [ns $rmean] max [ns $rmax] over [llength [dict get $resp $k]]"}]]
    }
    puts [format "  %-34s %s" "ngspice" "[format %.1f $wall] s wall, one thread, [ns $tsim] of at most [format %.1f $tend] ns"]
    foreach f $fails {puts "  FAILED: $f"}
    if {[llength $fails]} {verdict 0 "[llength $fails] failures: [lindex $fails 0]"}
    verdict 1 [format "%d/%d vectors right, cycle min/mean/max %s/%s/%s ns (STA estimate %s ns), %d devices, ngspice %.0f s" \
        $got_ok $n [ns $cmin] [ns $cmean] [ns $cmax] $sta $ndev $wall]
}
