# mc.tcl -- mismatch Monte Carlo of the MOS-NDR cells (issue 5).
#
#   tclsh char/mc.tcl job CELLFILE NETLIST CORNER N SEED DIR OUT.dat
#       one cell at one corner: N samples as N instances of the extracted
#       cell in ONE ngspice session on the kit's <corner>_mm model section
#       (MC_MM_SWITCH=1: every instance draws its own device mismatch when
#       the netlist is expanded; the seed comes from DIR/.spiceinit). Two
#       analyses on the same instances:
#         - DC: every input high, each instance's yb forced through its own
#           1 mOhm from one swept node: the MOS-NDR load's I(V) (peak,
#           valley) and the output inverter's Y(yb) (V_IL, V_IH);
#         - the proof's walk (every input subset, DATA/NULL/DATA, the 4 uA
#           disturb on yb), the forcing resistors opened: Y and yb at every
#           step's end.
#       Writes per-sample results to OUT.dat; prints progress and a summary.
#   tclsh char/mc.tcl report OUT.md DAT ...
#       the margins table (reports/ndr_mc.md)

set _mc_here [file dirname [file normalize [info script]]]
source [file join $_mc_here liberty.tcl]

namespace eval mc {}

proc mc::stats {l} {
    set n [llength $l]
    set m [expr {[tcl::mathop::+ {*}$l] / double($n)}]
    set v 0.0
    foreach x $l {set v [expr {$v + ($x - $m) ** 2}]}
    set sd [expr {$n > 1 ? sqrt($v / ($n - 1)) : 0.0}]
    return [list $m $sd [tcl::mathfunc::min {*}$l] [tcl::mathfunc::max {*}$l]]
}

proc mc::job {cellfile netlist corner n seed dir out {variant mm}} {
    set spec [cellspec::load $cellfile]
    set name [dict get $spec name]
    set ins [ncl::inputs $spec]
    set vdd [dict get [bench::corner $corner] vdd]
    set steps [ncl::walk $spec]
    set per $bench::period
    set tag "\[mc $name $corner\]"
    file mkdir $dir
    set fh [open [file join $dir .spiceinit] w]
    puts $fh "set rndseed=$seed"
    close $fh
    set s [bench::header $corner $variant]
    # KLU: the N instances make one large sparse matrix (2x faster than
    # ngspice's default solver at 40 samples)
    append s ".option klu\n"
    append s ".include \"[file normalize $netlist]\"\n"
    append s "VF f 0 0\n"
    # the inputs: the walk's waveform plus an offset source that holds every
    # input high for the DC sweep (set to 0 before the walk)
    foreach p $ins {
        append s "V$p w$p 0 [bench::pwl $steps $p $vdd]\n"
        append s "VO$p in$p w$p $vdd\n"
    }
    set sv {}
    for {set k 0} {$k < $n} {incr k} {
        set conn {}
        foreach p [bench::ports $spec] {
            switch $p {
                VGND - VNB {lappend conn 0}
                VPB - VPWR {lappend conn vdd}
                Y {lappend conn y$k}
                default {lappend conn in$p}
            }
        }
        append s "X$k [join $conn { }] $name\n"
        append s "CL$k y$k 0 $bench::cload\n"
        append s "RM$k f m$k 1e-3\nVM$k m$k x$k.yb 0\n"
        if {[ncl::hysteretic $spec]} {append s "ID$k 0 x$k.yb [bench::disturb $steps]\n"}
        lappend sv v(y$k) v(x$k.yb) i(VM$k)
    }
    set dcf [file normalize [file join $dir dc.txt]]
    set trf [file normalize [file join $dir walk.txt]]
    set tend [expr {[llength $steps] * $per}]
    append s ".control\nset noaskquit\nsave [join $sv { }]\n"
    append s "dc VF 0 $vdd 0.01\n"
    set kl {}
    for {set k 0} {$k < $n} {incr k} {lappend kl $k}
    append s "wrdata $dcf [join [lmap k $kl {string cat "i(VM$k) v(y$k)"}] { }]\n"
    append s "echo PROGRESS dc\n"
    foreach p $ins {append s "alter VO$p dc = 0\n"}
    for {set k 0} {$k < $n} {incr k} {append s "alter RM$k = 1e12\n"}
    append s "tran [bench::ns $per] [bench::ns $tend] [bench::ns [expr {0.95 * $per}]] 100p\n"
    append s "linearize [join [lmap k $kl {string cat "v(y$k) v(x$k.yb)"}] { }]\n"
    append s "wrdata $trf [join [lmap k $kl {string cat "v(y$k) v(x$k.yb)"}] { }]\n"
    append s "echo PROGRESS walk\nquit\n.endc\n.end\n"
    set deck [file join $dir mc_$corner.sp]
    set fh [open $deck w]; puts -nonewline $fh $s; close $fh
    file delete $dcf $trf
    puts "$tag $n samples, [llength $steps] walk steps, seed $seed"
    set here [pwd]
    cd $dir
    set pipe [open |[list stdbuf -oL ngspice -b [file normalize [file join $here $deck]] < /dev/null 2>@1] r]
    cd $here
    set lf [open [file join $dir mc_$corner.log] w]
    while {[gets $pipe line] >= 0} {
        puts $lf $line
        if {[regexp {^PROGRESS (\S+)} $line -> w]} {puts "$tag $w done"; flush stdout}
    }
    catch {close $pipe}
    close $lf
    foreach f [list $dcf $trf] {if {![file exists $f]} {error "$name $corner: ngspice wrote no [file tail $f] (see [file join $dir mc_$corner.log])"}}
    # DC: per sample the columns (v, i), (v, y)
    set iv [lrepeat $n {}]
    set fh [open $dcf]
    foreach line [split [read $fh] \n] {
        if {[llength $line] < 4 * $n} continue
        for {set k 0} {$k < $n} {incr k} {
            lset iv $k end+1 [list [lindex $line [expr {4 * $k}]] [lindex $line [expr {4 * $k + 1}]] [lindex $line [expr {4 * $k + 3}]]]
        }
    }
    close $fh
    # walk: per step row the columns (t, y), (t, yb) per sample
    set rows {}
    set fh [open $trf]
    foreach line [split [read $fh] \n] {if {[llength $line] >= 4 * $n} {lappend rows $line}}
    close $fh
    if {[llength $rows] < [llength $steps]} {error "$name $corner: [llength $rows] walk samples for [llength $steps] steps"}
    set samples {}
    for {set k 0} {$k < $n} {incr k} {
        set pv [bench::peakvalley [lindex $iv $k]]
        lassign [bench::unitygain [lindex $iv $k]] vil vih
        set fails 0
        set lo 0.0; set hi $vdd; set nml 9.0; set nmh 9.0
        set q 0
        foreach st $steps {
            set exp [lindex $st 1]
            set row [lindex $rows $q]
            set y [lindex $row [expr {4 * $k + 1}]]
            set yb [lindex $row [expr {4 * $k + 3}]]
            if {[bench::logic $y $vdd] ne $exp} {incr fails}
            if {$exp} {
                set lo [expr {max($lo, $yb)}]
                set nml [expr {min($nml, $vil - $yb)}]
            } else {
                set hi [expr {min($hi, $yb)}]
                set nmh [expr {min($nmh, $yb - $vih)}]
            }
            incr q
        }
        lappend samples [dict create ip [dict get $pv ip] iv [dict get $pv iv] vp [dict get $pv vp] vv [dict get $pv vv] \
                             vil $vil vih $vih lo $lo hi $hi nml $nml nmh $nmh fails $fails]
    }
    set res [dict create cell $name corner $corner n $n seed $seed variant $variant steps [llength $steps] samples $samples]
    lib::write $out "$res\n"
    puts "$tag [mc::summaryline $res]"
}

proc mc::summaryline {res} {
    set sm [dict get $res samples]
    lassign [mc::stats [lmap x $sm {dict get $x ip}]] m sd
    lassign [mc::stats [lmap x $sm {dict get $x iv}]] vm vsd
    set good [llength [lmap x $sm {if {[dict get $x fails]} continue; set x}]]
    return [format "peak %.1f uA sd %.1f, valley %.1f uA sd %.1f, functional %d/%d" \
                [expr {$m * 1e6}] [expr {$sd * 1e6}] [expr {$vm * 1e6}] [expr {$vsd * 1e6}] $good [llength $sm]]
}

proc mc::report {out dats} {
    set s "# MOS-NDR cells: mismatch Monte Carlo\n\n"
    append s "Generated by `char/mc.tcl` (`make mc`). Each sample is one instance of the Magic-extracted R+C cell on the kit's\n"
    append s "`<corner>_mm` model section (device mismatch drawn per instance), all samples in one ngspice session per cell and\n"
    append s "corner, seeded for repeatability. Per sample: the MOS-NDR load's DC sweep (inputs high, yb forced: peak and\n"
    append s "valley current), the output inverter's unity-gain points V_IL / V_IH from the same sweep, and the proof's walk\n"
    append s "(every input subset, DATA/NULL/DATA, 4 µA disturb on yb) with Y and yb read at every step's end.\n\n"
    append s "- swing: the highest yb level while Y = 1 is held or set, the lowest while Y = 0.\n"
    append s "- noise margins: V_IL − yb (Y = 1) and yb − V_IH (Y = 0), the worst step of the walk; negative = the level is\n"
    append s "  inside the inverter's high-gain region.\n"
    append s "- functional yield: samples whose Y matched the NCL model at every step.\n\n"
    append s "This is a report, not a pass mark.\n\n"
    append s "| cell | corner | samples | peak µA mean / sd / min | valley µA mean / sd / max | PVCR min | yb low max V | yb high min V | NM low min V | NM high min V | functional yield |\n"
    append s "|---|---|---|---|---|---|---|---|---|---|---|\n"
    foreach f [lsort $dats] {
        set fh [open $f]; set r [read $fh]; close $fh
        set sm [dict get $r samples]
        lassign [mc::stats [lmap x $sm {dict get $x ip}]] pm psd pmin
        lassign [mc::stats [lmap x $sm {dict get $x iv}]] vm vsd - vmax
        set pvcr [tcl::mathfunc::min {*}[lmap x $sm {expr {[dict get $x ip] / [dict get $x iv]}}]]
        set lo [tcl::mathfunc::max {*}[lmap x $sm {dict get $x lo}]]
        set hi [tcl::mathfunc::min {*}[lmap x $sm {dict get $x hi}]]
        set nml [tcl::mathfunc::min {*}[lmap x $sm {dict get $x nml}]]
        set nmh [tcl::mathfunc::min {*}[lmap x $sm {dict get $x nmh}]]
        set good [llength [lmap x $sm {if {[dict get $x fails]} continue; set x}]]
        set n [llength $sm]
        append s [format "| `%s` | %s | %d | %.1f / %.2f / %.1f | %.1f / %.2f / %.1f | %.2f | %.3f | %.3f | %.3f | %.3f | %d/%d (%.1f %%) |\n" \
            [dict get $r cell] [dict get $r corner] $n [expr {$pm * 1e6}] [expr {$psd * 1e6}] [expr {$pmin * 1e6}] \
            [expr {$vm * 1e6}] [expr {$vsd * 1e6}] [expr {$vmax * 1e6}] $pvcr $lo $hi $nml $nmh $good $n [expr {100.0 * $good / $n}]]
    }
    lib::write $out $s
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    switch [lindex $argv 0] {
        job {
            lassign $argv - cellfile netlist corner n seed dir out
            mc::job $cellfile $netlist $corner $n $seed $dir $out
        }
        report {
            mc::report [lindex $argv 1] [lrange $argv 2 end]
        }
        default {error "usage: mc.tcl job|report ..."}
    }
}
