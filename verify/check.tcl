# check.tcl -- run one check and write its verdict.
#
#   tclsh verify/check.tcl CHECK RESFILE key=value ...
#
# Every check takes explicit files (so damage tests can hand it a damaged
# copy), prints what it measured, and writes RESFILE with one line
#   PASS|FAIL <check> <subject> <detail>
# It exits 1 on FAIL; tests/summary.tcl tallies the verdict files.

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root tcl cellspec.tcl]
source [file join $root char bench.tcl]
source [file join $root char liberty.tcl]

set PDK $env(PDK_ROOT)/sky130A
set MAGICRC $PDK/libs.tech/magic/sky130A.magicrc

proc magic {script args} {
    # args: env pairs for the script
    global MAGICRC
    foreach {k v} $args {set ::env($k) $v}
    set rc [catch {exec magic -dnull -noconsole -rcfile $MAGICRC $script 2>@1} out]
    foreach {k v} $args {unset ::env($k)}
    return $out
}

source [file join $root tcl verdict.tcl]
proc verdict {resfile ok check subject detail} {
    verdict::write $resfile $ok $check $subject $detail
    # the verdict file stays (it is .PRECIOUS to make) and make -k goes on
    exit [expr {$ok ? 0 : 1}]
}

lassign $argv check resfile
set opt [dict create]
foreach a [lrange $argv 2 end] {
    if {![regexp {^([a-z]+)=(.*)$} $a -> k v]} {error "bad argument '$a'"}
    dict set opt $k $v
}
proc opt {k} {
    global opt
    if {![dict exists $opt $k]} {error "missing $k="}
    return [dict get $opt $k]
}

switch $check {
    drc-magic {
        # full-style Magic DRC of the two benches (between taps, abutment array)
        set top [opt cell]
        set dir [opt dir]
        set counts {}
        set detail {}
        foreach b {taps arr} {
            # Magic would make an empty cell of a missing file and find no error
            if {![file exists $dir/${top}_$b.mag] || [file size $dir/${top}_$b.mag] == 0} {
                verdict $resfile 0 $check $top "no bench $dir/${top}_$b.mag"
            }
            set out [magic $here/drc_magic.tcl EH_MAG $dir/${top}_$b.mag EH_TOP ${top}_$b]
            if {![regexp -line "^DRC ${top}_$b (\\d+)" $out -> n]} {
                verdict $resfile 0 $check $top "magic did not report on ${top}_$b"
            }
            lappend counts $n
            append detail "$b=$n "
            if {$n} {puts [join [lrange [split $out \n] end-40 end] \n]}
        }
        verdict $resfile [expr {[lindex $counts 0] == 0 && [lindex $counts 1] == 0}] $check $top [string trim $detail]
    }
    drc-klayout {
        # the kit's deck, feol+beol+offgrid, on the two benches
        # (verify/drc_klayout.sh, one thread: make runs the cells in parallel)
        set top [opt cell]
        set dir [opt dir]
        set detail {}
        set ok 1
        foreach b {taps arr} {
            set rc [catch {exec env DRC_THREADS=1 sh $here/drc_klayout.sh $dir/${top}_$b.gds ${top}_$b $dir/kldrc_$b 2>@1} out]
            if {![regexp -line "^DRC-KLAYOUT ${top}_$b (\\d+)\$" $out -> n] || ![regexp -line "^PINONLY ${top}_$b (\\d+)\$" $out -> p]} {
                puts $out
                verdict $resfile 0 $check $top "no verdict on ${top}_$b from drc_klayout.sh (exit $rc)"
            }
            if {$rc || $n || $p} {set ok 0; puts $out}
            append detail "$b=$n "
            if {$p} {append detail "($p pin shapes not drawn) "}
        }
        verdict $resfile $ok $check $top [string trim $detail]
    }
    lvs {
        # extracted layout against the hand-written CDL; netgen exits 0 on a
        # mismatch, so the report decides: unique match and no property errors
        set top [opt cell]
        set lay [opt layout]
        set cdl [opt cdl]
        set dir [opt dir]
        set rep $dir/$top.lvs.out
        file delete -force $rep
        catch {exec netgen -batch lvs "$lay $top" "$cdl $top" \
                   $PDK/libs.tech/netgen/sky130A_setup.tcl $rep > $dir/$top.lvs.log 2>@1}
        if {![file exists $rep]} {verdict $resfile 0 $check $top "netgen wrote no report"}
        set fh [open $rep]; set text [read $fh]; close $fh
        set match [regexp {Final result: Circuits match uniquely\.} $text]
        set prop [regexp {Property errors were found} $text]
        set ok [expr {$match && !$prop}]
        if {!$ok} {puts [exec tail -40 $rep]}
        verdict $resfile $ok $check $top [expr {$ok ? "match" : ($match ? "property errors" : "mismatch")}]
    }
    func {
        # extracted (C) netlist walked through every subset, DATA/NULL/DATA,
        # against the NCL model, at one corner
        set top [opt cell]
        set corner [opt corner]
        set spec [cellspec::load [opt spec]]
        set t [time {set r [bench::walkcheck $corner [list [list $top [file normalize [opt netlist]] $spec]] [opt dir]/func_$corner]}]
        lassign [dict get $r $top] ok n fails
        foreach f [lrange $fails 0 9] {puts "  $f"}
        verdict $resfile $ok $check $top "$corner steps=$n fails=[llength $fails] [format %.1fs [expr {[lindex $t 0]/1e6}]]"
    }
    rowinv {
        set top [opt cell]
        set rc [catch {exec python3 $here/rowinv.py [opt gds] [opt lef] $top 2>@1} out]
        puts $out
        verdict $resfile [expr {$rc == 0}] $check $top [lindex [split [string trim $out] \n] end]
    }
    kitxor {
        set top [opt cell]
        set rc [catch {exec python3 $here/kitxor.py [opt gds] $top 2>@1} out]
        puts $out
        verdict $resfile [expr {$rc == 0}] $check $top [lindex [split [string trim $out] \n] end]
    }
    vlint {
        # the library's Verilog models compile in iverilog and pass Verilator's
        # -Wall lint, with and without power pins (DECLFILENAME is off: one
        # file holds every model, as the merged kit files do)
        set v [opt verilog]
        set fh [open $v]; set text [read $fh]; close $fh
        set mods [regexp -all -inline -line {^module (\S+)} $text]
        set n 0
        set errs {}
        foreach d {{} {-DUSE_POWER_PINS}} {
            if {[catch {exec iverilog -g2012 {*}$d -o [opt dir]/vlint.vvp $v 2>@1} e]} {lappend errs "iverilog $d: $e"}
        }
        foreach {- m} $mods {
            foreach d {{} {+define+USE_POWER_PINS}} {
                if {[catch {exec verilator --lint-only -Wall -Wno-DECLFILENAME {*}$d --top-module $m $v 2>@1} e]} {
                    lappend errs "verilator $m $d: [lindex [split $e \n] 0]"
                }
            }
            incr n
        }
        foreach e $errs {puts "  $e"}
        verdict $resfile [expr {$n > 0 && [llength $errs] == 0}] $check [file tail $v] "$n models, [llength $errs] errors"
    }
    block-func {
        # the block's gate-level simulation (block/tb_ncl_add4.v): every
        # (a, b, cin) through the four-phase handshake, against a + b + cin;
        # our Verilog models with their specify delays, the kit's for the
        # kit cells
        set kit $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog
        set dir [opt dir]
        file mkdir $dir
        set net [opt netlist]
        if {[catch {exec iverilog -g2012 -gspecify -DFUNCTIONAL -DUNIT_DELAY=#1 -I$kit -o $dir/tb.vvp \
                        [opt tb] $net [opt models] $kit/primitives.v $kit/sky130_fd_sc_hd.v 2>@1} e]} {
            puts $e
            verdict $resfile 0 $check [file tail $net] "iverilog failed"
        }
        catch {exec vvp -n $dir/tb.vvp 2>@1} out
        set lines [split $out \n]
        foreach l [lrange [lsearch -all -inline -regexp $lines {^tb: }] 0 20] {puts $l}
        set ok [regexp -line {^tb: PASS (\d+) vectors$} $out -> n]
        set last [lindex [lsearch -all -inline -regexp $lines {^tb: (PASS|FAIL)}] end]
        verdict $resfile [expr {$ok && $n == 512}] $check [file tail $net] [string range $last 4 end]
    }
    pinaccess {
        # OpenROAD's detailed router looks for an access point on every
        # signal pin of the cell (verify/pinaccess.tcl). setting=alone: the
        # cell alone in the four row orientations; setting=crowded: abutting
        # itself and the kit cells kit= (from kitlef=), plain and mirrored,
        # on both sides, in both row flips; every pin of every instance
        # (the kit's too) must be reached.
        set cell [opt cell]
        set setting [opt setting]
        set dir [opt dir]
        set check pinaccess-$setting
        file mkdir $dir
        set ::env(EH_LEF) [opt lef]
        set ::env(EH_CELL) $cell
        set ::env(EH_DIR) $dir
        set ::env(EH_SETTING) $setting
        switch $setting {
            alone {}
            crowded {
                set ::env(EH_KITLEF) [opt kitlef]
                set ::env(EH_KIT) [opt kit]
            }
            default {verdict $resfile 0 pinaccess $cell "setting '$setting' is neither alone nor crowded"}
        }
        if {![info exists ::env(FLOW_HOME)]} {set ::env(FLOW_HOME) /opt/orfs/flow}
        set t [time {set rc [catch {exec openroad -no_init -exit $here/pinaccess.tcl 2>@1} out]}]
        set secs [format %.1fs [expr {[lindex $t 0] / 1e6}]]
        set lines [split $out \n]
        # the pins it names: DRT-0073 (no access point) or an audit finding
        # (lost), a neighbour's metal on the chosen access via (blocked)
        set lost {}
        set blocked {}
        foreach l $lines {
            if {[regexp {No access point for (\S+)/(\S+)} $l -> i p]
                || [regexp {^PAAUDIT (\S+)/(\S+) } $l -> i p]} {
                lappend lost $i/$p
            }
            if {[regexp {^PANEIGHBOUR (\S+)/(\S+) (.*)$} $l -> i p w] && ![dict exists $blocked $i/$p]} {
                dict set blocked $i/$p $w
            }
        }
        set lost [lsort -unique $lost]
        foreach l $lines {
            if {[regexp {^PAINST \S+ \S+ \S+ dut |^(PADRC|PANEIGHBOUR|PAAUDIT) |DRT-0073|DRT-0085} $l]} {puts "  $l"}
        }
        set ok [regexp -line "^PINACCESS $cell $setting ok (\\d+) (\\d+)\$" $out -> ninst npins]
        set failed [regexp -line "^PINACCESS $cell $setting fail (.*)\$" $out -> why]
        # a run that did not finish is no verdict of pin_access: FAIL
        if {(!$ok && !$failed) || ($ok && $rc)} {
            puts [join [lrange $lines end-15 end] \n]
            verdict $resfile 0 $check $cell "pin_access did not run (openroad exit [expr {$rc ? [lindex $::errorCode end] : 0}]) $secs"
        }
        if {$ok} {
            if {$setting eq "alone"} {
                set detail "every pin reached in N FN FS S"
            } else {
                set detail "every pin of $ninst instances reached ($npins pins): abutting itself and [join [lmap k [opt kit] {regsub {^sky130_fd_sc_hd__} $k {}}] {, }], plain and mirrored, both sides, N FN FS S"
            }
        } else {
            # the cell under test's pins (by pin name), then the kit's (by
            # instance); pinaccess.tcl names each instance's role
            set role {}
            foreach l $lines {
                if {[regexp {^PAINST (\S+) \S+ \S+ (dut|nb)} $l -> i r]} {dict set role $i $r}
            }
            set own {}
            set ownb {}
            set kit {}
            foreach m [concat $lost [dict keys $blocked]] {
                lassign [split $m /] i p
                if {[dict exists $role $i] && [dict get $role $i] eq "nb"} {
                    lappend kit $m
                } elseif {$m in $lost} {
                    lappend own $p
                } else {
                    lappend ownb $p
                }
            }
            set parts {}
            if {[llength $own]} {lappend parts "no access point for [join [lsort -unique $own] {, }]"}
            set ownb [lsort -unique $ownb]
            if {[dict exists $blocked -/-]} {
                lappend parts "a DRC violation on the access vias that names no pin: [dict get $blocked -/-]"
                set ownb [lsearch -all -inline -not -exact $ownb -]
            }
            if {[llength $ownb]} {
                foreach first [lsort [dict keys $blocked]] {
                    set i [lindex [split $first /] 0]
                    if {$i ne "-" && !([dict exists $role $i] && [dict get $role $i] eq "nb")} break
                }
                lappend parts "a neighbour blocks the access via of [join $ownb {, }] (first: $first [dict get $blocked $first])"
            }
            if {[llength $kit]} {lappend parts "kit instances: [join [lsort -unique $kit] {, }]"}
            set detail [expr {[llength $parts] ? [join $parts {; }] : $why}]
        }
        verdict $resfile $ok $check $cell "$detail $secs"
    }
    same {
        # a committed view equals its regeneration byte for byte
        set a [opt committed]
        set b [opt built]
        set ok [expr {[file exists $a] && [file exists $b]}]
        if {$ok} {
            set fa [open $a rb]; set fb [open $b rb]
            set ok [expr {[read $fa] eq [read $fb]}]
            close $fa; close $fb
        }
        verdict $resfile $ok $check [file tail $a] [expr {$ok ? "identical" : "differs from $b"}]
    }
    same-files {
        # every named file of a committed folder equals its regeneration
        set bad {}
        set names [opt files]
        foreach f $names {
            set a [file join [opt committed] $f]
            set b [file join [opt built] $f]
            set ok [expr {[file exists $a] && [file exists $b]}]
            if {$ok} {
                set fa [open $a rb]; set fb [open $b rb]
                set ok [expr {[read $fa] eq [read $fb]}]
                close $fa; close $fb
            }
            if {!$ok} {lappend bad $f}
        }
        verdict $resfile [expr {![llength $bad]}] $check [opt committed] \
            [expr {[llength $bad] ? "differ: [join $bad {, }]" : "[llength $names] files identical"}]
    }
    lib-sta {
        # OpenSTA reads the library with no warning and lists, per cell, an
        # arc from every input to Y with both edges
        set lib [file normalize [opt lib]]
        set cells [opt cells]
        set fh [open $lib]; regexp {library \("([^"]+)"\)} [read $fh] -> lname; close $fh
        set scr [file rootname $lib].sta.tcl
        set fh [open $scr w]
        puts $fh "read_liberty $lib"
        foreach c $cells {puts $fh "report_lib_cell $lname/$c"}
        puts $fh exit
        close $fh
        catch {exec sta -no_init -no_splash -exit $scr 2>@1} out
        set errs {}
        foreach l [split $out \n] {
            if {[regexp -nocase {warning|error} $l]} {lappend errs $l}
        }
        set narcs 0
        foreach c $cells {
            set spec [cellspec::load [file join $root cells $c $c.tcl]]
            if {![regexp "Cell $c\n(.*?)(\nCell |\$)" $out -> rep]} {lappend errs "$c not reported"; continue}
            foreach p [ncl::inputs $spec] {
                if {![regexp " $p -> Y\n  combinational\n  \\^ -> \\^\n  v -> v" $rep]} {
                    lappend errs "$c: no arc $p -> Y with both edges"
                } else {incr narcs}
            }
        }
        puts $out
        foreach e $errs {puts "  $e"}
        verdict $resfile [expr {[llength $errs] == 0 && $narcs > 0}] $check [file tail $lib] \
            "[llength $cells] cells, $narcs arcs, [llength $errs] warnings/errors"
    }
    lib-interp {
        # one arc (the first input, both edges) re-simulated at a slew and a
        # load between grid points agrees with the tables' bilinear
        # interpolation within 10 %
        set top [opt cell]
        set corner [opt corner]
        set spec [cellspec::load [opt spec]]
        set p [lindex [ncl::inputs $spec] 0]
        set fh [open [opt lib]]; set text [read $fh]; close $fh
        set tabs [lib::tables $text $top $p]
        lassign [dict get $tabs cell_rise] i1 i2
        set n1 [llength $i1]; set n2 [llength $i2]
        if {$n1 < 4 || $n2 < 5} {verdict $resfile 0 $check $top "tables too small ($n1 x $n2)"}
        # geometric middles of the 3rd/4th slew and the 4th/5th load
        set s [expr {sqrt([lindex $i1 2] * [lindex $i1 3])}]
        set l [expr {sqrt([lindex $i2 3] * [lindex $i2 4])}]
        set d [bench::charrun $corner $top [file normalize [opt netlist]] $spec [list [list [expr {$s * 1e-9}]] [list [expr {$l * 1e-12}]]] \
                   [opt dir] "\[interp $top $corner\]" 0]
        lassign [dict get $d arc,$p,0,0] dr tr df tf
        set ok 1
        set detail "$p s=[format %.4f $s]ns l=[format %.5f $l]pF"
        puts [format "%-16s %10s %10s %8s" table simulated interpolated error]
        foreach {kind v} [list cell_rise $dr rise_transition $tr cell_fall $df fall_transition $tf] {
            set v [expr {$v * 1e9}]
            set t [lib::bilinear [dict get $tabs $kind] $s $l]
            set e [expr {($t - $v) / $v}]
            puts [format "%-16s %8.4fns %8.4fns %+7.2f%%" $kind $v $t [expr {$e * 100}]]
            if {abs($e) > 0.10} {set ok 0}
            append detail " $kind [format %+.1f%% [expr {$e * 100}]]"
        }
        verdict $resfile $ok $check $top "$corner $detail"
    }
    lib-converge {
        # the characterization's time-step settings against a run 10x
        # tighter (reltol 1e-4, chgtol 1e-19, stepdiv 100) at the grid's four
        # corners: every delay, transition, energy and pin charge within tol
        # (settings="var value ..." overrides bench variables of the run
        # under test: the damage case uses it)
        set top [opt cell]
        set corner [opt corner]
        set tol [opt tol]
        set spec [cellspec::load [opt spec]]
        lassign [bench::kitgrid [lib::drive $top]] slews loads
        set grid [list [list [lindex $slews 0] [lindex $slews end]] [list [lindex $loads 0] [lindex $loads end]]]
        set settings [expr {[dict exists $opt settings] ? [dict get $opt settings] : {}}]
        set keep [lmap {k v} $settings {list $k [set bench::$k]}]
        foreach {k v} $settings {set bench::$k $v}
        set d [bench::charrun $corner $top [file normalize [opt netlist]] $spec $grid [file join [opt dir] run] "\[converge $top $corner\]" 0]
        foreach kv $keep {lassign $kv k v; set bench::$k $v}
        set keep [lmap k {reltol chgtol stepdiv} {list $k [set bench::$k]}]
        set bench::reltol 1e-4; set bench::chgtol 1e-19; set bench::stepdiv 100
        set r [bench::charrun $corner $top [file normalize [opt netlist]] $spec $grid [file join [opt dir] tight] "\[converge $top $corner tight\]" 0]
        foreach kv $keep {lassign $kv k v; set bench::$k $v}
        set names {cell_rise rise_transition cell_fall fall_transition rise_energy fall_energy cap_rise cap_fall}
        set worst [lrepeat 8 0.0]
        set where [lrepeat 8 ""]
        dict for {k v} $r {
            if {![string match arc,* $k]} continue
            foreach a [dict get $d $k] b $v n $names i {0 1 2 3 4 5 6 7} {
                set e [expr {abs($a - $b) / abs($b)}]
                if {$e > [lindex $worst $i]} {lset worst $i $e; lset where $i "$k [format %.4g/%.4g $a $b]"}
            }
        }
        set ok 1
        set detail "$corner"
        foreach n $names w $worst at $where {
            puts [format "%-16s %6.2f%%  %s" $n [expr {$w * 100}] $at]
            if {$w > $tol} {set ok 0}
            append detail " $n [format %.1f%% [expr {$w * 100}]]"
        }
        verdict $resfile $ok $check $top $detail
    }
    ndr-sweep {
        # the MOS-NDR load of the extracted cell, swept alone (inputs high):
        # its I(V) must really fall somewhere -- a peak before a valley with
        # a peak-to-valley current ratio of at least pvcr=
        set top [opt cell]
        set corner [opt corner]
        set spec [cellspec::load [opt spec]]
        set iv [bench::ivsweep $corner $top [file normalize [opt netlist]] $spec [opt node] [opt dir]]
        set pv [bench::peakvalley $iv]
        dict with pv {}
        set ok [expr {$vp < $vv && $pvcr >= [opt pvcr]}]
        set detail [format "%s peak %.2f uA at %.3f V, valley %.2f uA at %.3f V, PVCR %.2f" \
                        $corner [expr {$ip * 1e6}] $vp [expr {$iv * 1e6}] $vv $pvcr]
        puts $detail
        verdict $resfile $ok $check $top $detail
    }
    ndr-levels {
        # the reduced-swing internal node of an MOS-NDR cell, extracted, in
        # every state the gate can hold, against the noise margins of the
        # output inverter it drives: below that inverter's V_IL when Y = 1,
        # above its V_IH when Y = 0 (unity-gain points of the cell's own
        # Y(yb) from the DC sweep); prints the levels and the margins
        set top [opt cell]
        set corner [opt corner]
        set spec [cellspec::load [opt spec]]
        set node [opt node]
        set net [file normalize [opt netlist]]
        lassign [bench::unitygain [bench::ivsweep $corner $top $net $spec $node [opt dir]]] vil vih
        lassign [bench::kitgrid 1] slews loads
        # a state the gate cannot hold fails the check (the walk says which)
        if {[catch {bench::charrun $corner $top $net $spec \
                   [list [list [lindex $slews 0]] [list [lindex $loads 0]]] [opt dir] "" 1 $node} d]} {
            puts $d
            verdict $resfile 0 $check $top "$corner: [lindex [split $d \n] 0] [string trim [lindex [split $d \n] 1]]"
        }
        set ok 1
        set hi 9.0; set lo 0.0
        puts [format "inverter V_IL %.3f V, V_IH %.3f V" $vil $vih]
        puts [format "%-12s %2s %8s" state Y $node]
        dict for {k v} $d {
            if {![string match leak,* $k]} continue
            lassign $v high y w lv
            puts [format "%-12s %2d %7.3fV" [expr {$high eq "" ? "NULL" : [join $high ""]}] $y $lv]
            if {$y} {
                set lo [expr {max($lo, $lv)}]
                if {$lv >= $vil} {set ok 0}
            } else {
                set hi [expr {min($hi, $lv)}]
                if {$lv <= $vih} {set ok 0}
            }
        }
        verdict $resfile $ok $check $top [format "%s %s: low level at most %.3f V (V_IL %.3f, margin %.3f V), high level at least %.3f V (V_IH %.3f, margin %.3f V)" \
            $corner $node $lo $vil [expr {$vil - $lo}] $hi $vih [expr {$hi - $vih}]]
    }
    mc-small {
        # 'make mc' kept from rotting: a few Monte Carlo samples of an
        # MOS-NDR cell must all be measured and must differ (the mismatch
        # section really draws per instance: the peak currents spread)
        # (variant= overrides the model section variant: the damage case)
        source [file join $here .. char mc.tcl]
        set n [opt n]
        set variant [expr {[dict exists $opt variant] ? [dict get $opt variant] : "mm"}]
        mc::job [opt spec] [opt netlist] [opt corner] $n 1 [opt dir] [file join [opt dir] mc.dat] $variant
        set fh [open [file join [opt dir] mc.dat]]; set r [read $fh]; close $fh
        set sm [dict get $r samples]
        lassign [mc::stats [lmap x $sm {dict get $x ip}]] m sd
        set ok [expr {[llength $sm] == $n && $sd > 1e-3 * $m}]
        verdict $resfile $ok $check [opt cell] [format "%s %d samples, peak %.2f uA sd %.3f uA, %s" [opt corner] [llength $sm] \
            [expr {$m * 1e6}] [expr {$sd * 1e6}] [mc::summaryline $r]]
    }
    block-route {
        # a routed block (issue 13): the flow ran to its end (the routed GDS
        # is there) and the detailed router's last count of violations is 0
        set top [opt top]
        set log [opt log]
        if {![file exists [opt gds]]} {verdict $resfile 0 $check $top "no routed GDS [opt gds]: the flow stopped (log [opt flowlog])"}
        if {![file exists $log]} {verdict $resfile 0 $check $top "no detailed-route log $log"}
        set fh [open $log]; set text [read $fh]; close $fh
        set counts [regexp -all -inline {Number of violations = (\d+)} $text]
        if {![llength $counts]} {verdict $resfile 0 $check $top "no violation count in $log"}
        set n [lindex $counts end]
        set ant [lindex [regexp -all -inline {Found (\d+) antenna violations} $text] end]
        verdict $resfile [expr {$n == 0}] $check $top "detailed route: $n violations ([expr {[llength $counts] / 2}] counts in the log, the last taken), antenna: [expr {$ant eq "" ? "not reported" : $ant}]"
    }
    block-count {
        # nothing removed, swapped or added: the routed netlist has, for every
        # cell, the source's instances (same names); only the flow's physical
        # cells (taps, fill: phys=) are new
        set top [opt top]
        set phys [opt phys]
        set inst {}
        foreach k {source final} {
            set fh [open [opt $k]]; set text [read $fh]; close $fh
            set m {}
            foreach {- cell name} [regexp -all -line -inline {^\s*(sky130_\w+)\s+(\S+)\s*\(} $text] {
                if {$k eq "final" && $cell in $phys} continue
                dict lappend m $cell $name
            }
            if {![dict size $m]} {verdict $resfile 0 $check $top "no cell instance in [opt $k]"}
            dict set inst $k $m
        }
        set bad {}
        set total 0
        foreach cell [lsort -unique [concat [dict keys [dict get $inst source]] [dict keys [dict get $inst final]]]] {
            set a [expr {[dict exists $inst source $cell] ? [lsort [dict get $inst source $cell]] : {}}]
            set b [expr {[dict exists $inst final $cell] ? [lsort [dict get $inst final $cell]] : {}}]
            puts [format "  %-32s source %3d final %3d" $cell [llength $a] [llength $b]]
            incr total [llength $a]
            if {$a ne $b} {lappend bad "[regsub {^sky130_(\w\w)_sc_hd__} $cell {\1:}] [llength $a]->[llength $b]"}
        }
        verdict $resfile [expr {![llength $bad]}] $check $top [expr {[llength $bad] ? "differs: [join $bad {, }]" \
            : "$total instances of [dict size [dict get $inst source]] cells, each as in the source"}]
    }
    block-drc-klayout {
        # the kit's deck (feol, beol, offgrid) on the routed block's sign-off
        # GDS; every pin shape must be drawn (PINONLY 0)
        set top [opt top]
        set rc [catch {exec sh $here/drc_klayout.sh [opt gds] $top [opt dir] 2>@1} out]
        puts $out
        if {![regexp -line "^DRC-KLAYOUT $top (\\d+)\$" $out -> n] || ![regexp -line "^PINONLY $top (\\d+)\$" $out -> p]} {
            verdict $resfile 0 $check $top "no verdict from drc_klayout.sh (exit $rc)"
        }
        verdict $resfile [expr {$rc == 0 && $n == 0 && $p == 0}] $check $top "$n errors, $p pin shapes not drawn"
    }
    block-drc-magic {
        # Magic drc(full) of the routed block; each error placed inside a
        # cell (found on that cell alone) or over it (block/signoff/drc_magic.tcl)
        set top [opt top]
        set out [magic $root/block/signoff/drc_magic.tcl EH_GDS [opt gds] EH_TOP $top EH_DEF [opt def]]
        puts [join [lsearch -all -inline -regexp [split $out \n] {^(DRC-MAGIC|REASON|ERR|INSIDE|OVER|TOP)}] \n]
        if {![regexp -line "^DRC-MAGIC $top (\\d+)\$" $out -> n]} {
            verdict $resfile 0 $check $top "magic did not report: [lindex [lsearch -all -inline [split $out \n] DRC-MAGIC-ERROR*] 0]"
        }
        verdict $resfile [expr {$n == 0}] $check $top "$n errors"
    }
    block-lvs {
        # Magic-extracted sign-off GDS against the powered routed netlist,
        # our cells' hand-written CDL and the kit's SPICE (block/signoff/lvs.sh)
        set top [opt top]
        set rc [catch {exec sh $root/block/signoff/lvs.sh [opt gds] $top [opt odb] [opt dir] 2>@1} out]
        puts $out
        set ok [expr {$rc == 0 && [regexp -line "^LVS $top match\$" $out]}]
        verdict $resfile $ok $check $top [expr {$ok ? "match" : [lindex [split [string trim $out] \n] 0]}]
    }
    default {error "unknown check $check"}
}
