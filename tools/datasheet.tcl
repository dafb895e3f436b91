# datasheet.tcl -- one page per cell, generated from the cell file and the
# committed Liberty of both corners (docs/datasheets/<cell>.md), and the index
# docs/datasheets/README.md.
#   tclsh tools/datasheet.tcl OUTDIR TTLIB SSLIB BUILDDIR CELLFILE ...
# The layout picture <cell>.png (KLayout, verify/render.py) sits next to the
# page; the page links it. An MOS-NDR cell's page also gives its load's DC
# sweep (BUILDDIR/<cell>/ndr/iv_<corner>.txt) and links its plot
# <cell>_iv.png.
set root [file dirname [file dirname [file normalize [info script]]]]
source $root/char/liberty.tcl
source $root/char/kitcomp.tcl

lassign $argv outdir ttlib sslib builddir
set files [lrange $argv 4 end]
proc slurp {f} {set fh [open $f]; set t [read $fh]; close $fh; return $t}
set libs [dict create tt [slurp $ttlib] ss [slurp $sslib]]
set cornername {tt "tt 25 °C 1.80 V" ss "ss 100 °C 1.60 V"}

# the text of a cell's group, and of its pin's group
proc cellgroup {text cell} {
    set at [string first "cell (\"$cell\")" $text]
    if {$at < 0} {error "$cell not in the Liberty"}
    return [lib::group $text $at]
}
proc pingroup {c pin} {
    set at [string first "pin (\"$pin\")" $c]
    if {$at < 0} {error "no pin $pin"}
    return [lib::group $c $at]
}
proc attr {g name} {
    if {![regexp "\\m$name : (\[-0-9.\]+);" $g -> v]} {error "no $name"}
    return $v
}
# the 2-D table 'kind' of the timing or internal_power group of Y related to
# pin p: {index_1 index_2 rows}
proc table {c p group kind} {
    set y [pingroup $c Y]
    set from 0
    while {[set at [string first "$group ()" $y $from]] >= 0} {
        set g [lib::group $y $at]
        set from [expr {$at + 1}]
        if {![regexp "related_pin : \"$p\";" $g]} continue
        if {![regexp "$kind \\(\"\[^\"\]*\"\\) \[\{\]\\s*index_1\\(\"(\[^\"\]*)\"\\);\\s*index_2\\(\"(\[^\"\]*)\"\\);\\s*values\\((\[^;\]*)\\);" $g -> a b v]} {
            error "pin $p: no $kind in $group"
        }
        set rows {}
        foreach {- r} [regexp -all -inline {"([^"]*)"} $v] {lappend rows [lmap x [split $r ,] {string trim $x}]}
        return [list [lmap x [split $a ,] {string trim $x}] [lmap x [split $b ,] {string trim $x}] $rows]
    }
    error "no $group of Y related to $p"
}

# the picked table points: the kit's middle slew, a light and a heavy load
set PICK {3 {1 4}}

set index {}
foreach f [lsort $files] {
    set spec [cellspec::load $f]
    set name [dict get $spec name]
    regexp {__([a-z0-9]+)_([0-9]+)$} $name -> gate drive
    set ins [ncl::inputs $spec]
    set sites [dict get $spec sites]
    set w [expr {$sites * 0.46}]
    set area [expr {$w * 2.72}]
    set hyst [ncl::hysteretic $spec]
    set fn [dict get $spec function]
    set sop [join [lmap t [ncl::minterms $spec] {join $t ""}] +]
    set s "# $name\n\n"
    # ---- function
    if {[lindex $fn 0] eq "threshold"} {
        set wl [lmap {p wt} [lindex $fn 1] {expr {$wt == 1 ? $p : "$p×$wt"}}]
        set fdesc "[string toupper $gate]: weighted inputs [join $wl {, }], threshold [lindex $fn 2]"
    } else {
        set fdesc "[string toupper $gate]: set function given as a sum of products"
    }
    append s "**Function.** $fdesc. "
    if {$hyst} {
        append s "Y goes to 1 when the set function **$sop** is true (DATA) and holds 1 until every input is 0 (NULL); from 0 it holds until the set function is true. "
        append s "Symbol: `Y = [string toupper $gate]([join $ins {, }])`; state: Y⁺ = $sop + Y·([join $ins +]).\n\n"
    } else {
        append s "Y = **$sop**: the set function equals the hold function, so the gate has no state. "
        append s "Symbol: `Y = [string toupper $gate]([join $ins {, }])`.\n\n"
    }
    append s "| [join $ins { | }] | Y⁺ |\n|[string repeat ---| [expr {[llength $ins] + 1}]]\n"
    foreach r [ncl::table $spec] {
        lassign $r row nx
        if {$nx eq "hold"} {set nx "Y (hold)"}
        append s "| [join $row { | }] | $nx |\n"
    }
    append s "\n"
    # ---- circuit: the cell file's opening comment
    set fh [open $f]
    set intro {}
    foreach line [split [read $fh] \n] {
        if {![regexp {^#\s?(.*)$} $line -> t]} break
        lappend intro $t
    }
    close $fh
    if {[llength $intro]} {
        append s "**Circuit** (from the cell file):\n\n```\n[join $intro \n]\n```\n\n"
    }
    # ---- an MOS-NDR load's DC sweep
    if {[string match *ndr_* $name]} {
        append s "**MOS-NDR load, DC sweep** (the extracted cell, every input high so the input pfets are off, yb forced from 0 to VDD; `make test` check `ndr-sweep`):\n\n"
        append s "| corner | peak µA | at V | valley µA | at V | peak/valley |\n|---|---|---|---|---|---|\n"
        foreach corner {tt ss} {
            set fh [open [file join $builddir $name ndr iv_$corner.txt]]
            set iv {}
            foreach line [split [read $fh] \n] {if {[llength $line] >= 4} {lappend iv [list [lindex $line 0] [lindex $line 1] [lindex $line 3]]}}
            close $fh
            set pv [bench::peakvalley $iv]
            append s [format "| %s | %.1f | %.3f | %.1f | %.3f | %.2f |\n" $corner [expr {[dict get $pv ip] * 1e6}] [dict get $pv vp] \
                          [expr {[dict get $pv iv] * 1e6}] [dict get $pv vv] [dict get $pv pvcr]]
        }
        append s "\n!\[$name MOS-NDR load I(V) at tt and ss\](${name}_iv.png)\n\n"
    }
    # ---- devices
    set devs [dict get $spec devices]
    set counts {}
    set dummies 0
    dict for {d v} $devs {
        dict incr counts [dict get $v model]
        if {[dict get $v d] eq [dict get $v s]} {incr dummies}
    }
    append s "**Devices.** [dict size $devs] transistors"
    if {$dummies} {append s " ($dummies of them dummies: source = drain, no function)"}
    append s ": [join [lmap {m c} $counts {string cat "$c × `$m`"}] {, }]. "
    append s "The hand-written CDL `cells/$name/$name.cdl` is the LVS reference; circuit styles in `docs/circuits.md`.\n\n"
    append s "| device | model | drain | gate | source | W um | L um |\n|---|---|---|---|---|---|---|\n"
    foreach d [lsort [dict keys $devs]] {
        set v [dict get $devs $d]
        append s "| $d | [dict get $v model] | [dict get $v d] | [dict get $v g] | [dict get $v s] | [dict get $v w] | [dict get $v l] |\n"
    }
    append s "\n"
    # ---- size
    append s [format "**Size.** %d sites × 2.72 um = %.2f × 2.72 um = %.2f um²" $sites $w $area]
    if {![catch {kitcomp::get ${gate}_$drive} comp]} {
        append s " (kit composite [dict get $comp desc]: see `reports/kit_compare.md`)"
    }
    append s ".\n\n"
    # ---- pins and timing
    foreach corner {tt ss} {
        set c [cellgroup [dict get $libs $corner] $name]
        append s "### [dict get $cornername $corner]\n\n"
        append s "| pin | capacitance pF | rise pF | fall pF |\n|---|---|---|---|\n"
        foreach p $ins {
            set g [pingroup $c $p]
            append s "| $p | [attr $g capacitance] | [attr $g rise_capacitance] | [attr $g fall_capacitance] |\n"
        }
        lassign $PICK si ljs
        set tab [table $c [lindex $ins 0] timing cell_rise]
        set slew [lindex $tab 0 $si]
        append s "\nArcs at input slew $slew ns (each input decides Y from the state its arc starts in; energies are the Liberty's internal energy per transition):\n\n"
        append s "| arc | load pF | delay ns | transition ns | internal energy pJ |\n|---|---|---|---|---|\n"
        foreach p $ins {
            foreach {edge dk tk ek arrow} {rise cell_rise rise_transition rise_power ↑ fall cell_fall fall_transition fall_power ↓} {
                set td [table $c $p timing $dk]
                set tt [table $c $p timing $tk]
                set te [table $c $p internal_power $ek]
                foreach lj $ljs {
                    append s "| $p$arrow → Y$arrow | [lindex $td 1 $lj] | [lindex $td 2 $si $lj] | [lindex $tt 2 $si $lj] | [lindex $te 2 $si $lj] |\n"
                }
            }
        }
        # leakage: mean (the cell's value) and the range over the held states
        set lk {}
        set from 0
        while {[set at [string first "leakage_power ()" $c $from]] >= 0} {
            set g [lib::group $c $at]
            lappend lk [attr $g value]
            set from [expr {$at + 1}]
        }
        set lk [lsort -real $lk]
        append s "\nLeakage: [attr $c cell_leakage_power] nW mean over [llength $lk] held states (from [lindex $lk 0] to [lindex $lk end] nW).\n\n"
    }
    append s "### Layout\n\n!\[$name layout: li1, met1 and the devices\]($name.png)\n\n"
    append s "Generated by `tools/datasheet.tcl` from `cells/$name/$name.tcl` and `lib/*.lib`.\n"
    lib::write [file join $outdir $name.md] $s
    lappend index [list $name $sop $hyst $sites $area [dict size $devs]]
}

set s "# Datasheets\n\nOne page per cell, generated (`make datasheets`) from the cell files and the committed Liberty.\n\n"
append s "| cell | set function | state | transistors | sites | area um² |\n|---|---|---|---|---|---|\n"
foreach r $index {
    lassign $r name sop hyst sites area nt
    append s [format "| \[%s\](%s.md) | %s | %s | %d | %d | %.2f |\n" $name $name $sop [expr {$hyst ? "hold" : "none"}] $nt $sites $area]
}
lib::write [file join $outdir README.md] $s
puts "datasheets: [llength $index] cells written to $outdir"
