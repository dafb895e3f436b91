# gen.tcl -- build one cell's layout in Magic from its cell file.
#
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc \
#         tcl/gen.tcl <cellfile> <outdir>
#
# Devices come only from the kit's generators (magic::gencell_makecell); this
# file places them on the row template of floorplan.tcl and paints the frame,
# poly straps and pads, li1/met1 wiring and labels. Output: <outdir>/<cell>.mag,
# .gds, .lef, written under temporary names and renamed only when all succeeded.

set here [file dirname [file normalize [info script]]]
source $here/cellspec.tcl
source $here/floorplan.tcl
source $here/route.tcl

namespace eval gen {}

proc gen::rect {layer x1 y1 x2 y2} {
    box values [fp::fmt $x1]um [fp::fmt $y1]um [fp::fmt $x2]um [fp::fmt $y2]um
    paint $layer
}

# A device from the kit generator, centred on (x, y) (it is symmetric, so
# source and drain sides need no flip). gtd: gate edge to contact centre.
proc gen::device {dev x y gtd} {
    set model [dict get $dev model]
    set p [dict merge [sky130::${model}_defaults] [dict create \
        w [dict get $dev w] l [dict get $dev l] nf 1 m 1 guard 0 \
        topc 0 botc 0 viasrc 0 viadrn 0 viagate 0 \
        gate_to_diffcont $gtd diff_extension [expr {$gtd + 0.145}]]]
    set cell [magic::gencell_makecell sky130::$model {*}$p]
    # the generated cell is symmetric about its gate: place by bbox
    set bb [gen::cellbbox $cell]
    lassign $bb x1 y1 x2 y2
    box values [fp::fmt [expr {$x + $x1}]]um [fp::fmt [expr {$y + $y1}]]um \
               [fp::fmt [expr {$x + $x1}]]um [fp::fmt [expr {$y + $y1}]]um
    getcell $cell
    return $cell
}

# bbox of a cell in um
proc gen::cellbbox {cell} {
    set top [cellname list self]
    pushbox
    load $cell -silent
    select top cell
    set v [box values]
    load $top -silent
    popbox
    set s 0.005
    return [list [expr {[lindex $v 0]*$s}] [expr {[lindex $v 1]*$s}] [expr {[lindex $v 2]*$s}] [expr {[lindex $v 3]*$s}]]
}

# The layout as a list of named steps (each a procedure below), run in
# order on one state dict: spec, plan, route, name.
namespace eval gen {variable steps {devices contacts poly wiring frame labels}}

proc gen::build {cellfile outdir} {
    variable steps
    set spec [cellspec::load $cellfile]
    set t [time {lassign [route::place $spec] plan rt}]
    variable routetime [expr {[lindex $t 0] / 1e6}]
    set st [dict create spec $spec plan $plan route $rt name [dict get $spec name]]
    foreach step $steps {set st [gen::$step $st]}
    gen::wires $st $outdir
    return [dict get $st name]
}

# devices from the kit's generators, placed on the columns, flattened
proc gen::devices {st} {
    dict with st {}
    set tmp ${name}__flat
    load $tmp -silent
    box values 0 0 0 0
    set gx [dict get $plan gx]
    set dcol [dict get $plan dcol]
    foreach r {n p} {
        set devs [dict get $plan rows $r devs]
        for {set k 0} {$k < [llength $devs]} {incr k} {
            set dev [dict get $spec devices [lindex $devs $k]]
            set w [dict get $dev w]
            set l [dict get $dev l]
            set y [expr {$r eq "n" ? $fp::NTOP - $w / 2.0 : $fp::PTOP - $w / 2.0}]
            set gtd [fp::r5 [expr {[lindex $dcol $k] - $l / 2.0}]]
            gen::device $dev [lindex $gx $k] $y $gtd
        }
    }
    select top cell
    flatten $name
    load $name -silent
    cellname delete $tmp
    box values 0 0 0 0
    # the pfet generator wells its whole device: keep nwell to the row's edge
    set W [dict get $plan W]
    box values -1um -1um [fp::fmt [expr {$W + 1}]]um ${fp::NWELL}um
    erase nwell
    return $st
}

# the generator's diffusion contacts and li1 give way to one strip per node
# (fp::nodecontacts); a width step keeps the poly-to-diffusion space; a node
# that spans a break of the other row gets diffusion between its columns
proc gen::contacts {st} {
    dict with st {}
    set W [dict get $plan W]
    box values -1um -1um [fp::fmt [expr {$W + 1}]]um 3.72um
    erase ndiffc
    erase pdiffc
    erase li
    set gx [dict get $plan gx]
    set dcol [dict get $plan dcol]
    foreach r {n p} diff {ndiff pdiff} cont {ndiffc pdiffc} top [list $fp::NTOP $fp::PTOP] {
        set rows [dict get $plan rows $r]
        set widths [dict get $rows widths]
        set nodes [dict get $rows nodes]
        # diffusion back under the contact columns of each device
        for {set k 0} {$k < [llength $widths]} {incr k} {
            set w [lindex $widths $k]
            foreach x [list [expr {[lindex $gx $k] - [lindex $dcol $k]}] [expr {[lindex $gx $k] + [lindex $dcol $k]}]] {
                gen::rect $diff [expr {$x - 0.085}] [expr {$top - $w}] [expr {$x + 0.085}] $top
            }
        }
        # width steps at shared nodes: the wider diffusion stops 0.09 past
        # the node where the narrower gate's poly runs on field
        for {set k 0} {$k < [llength $widths] - 1} {incr k} {
            if {($k + 1) in [dict get $plan breaks]} continue
            set wl [lindex $widths $k]; set wr [lindex $widths [expr {$k+1}]]
            if {abs($wl - $wr) < 1e-9} continue
            set x [expr {[lindex $gx $k] + [lindex $dcol $k]}]
            set lo [expr {$top - max($wl, $wr)}]
            set hi [expr {$top - min($wl, $wr)}]
            if {$wl > $wr} {
                gen::unpaint $diff [expr {$x + 0.09}] $lo [expr {$x + 0.3}] $hi
            } else {
                gen::unpaint $diff [expr {$x - 0.3}] $lo [expr {$x - 0.09}] $hi
            }
        }
        # a node on both sides of a break of the other row: diffusion between
        for {set i 0} {$i < [llength $nodes] - 1} {incr i} {
            lassign [lindex $nodes $i] xa na ba
            lassign [lindex $nodes [expr {$i+1}]] xb nb bb
            if {$ba != $bb || $na ne $nb} continue
            set w [expr {min([lindex $widths [expr {$ba-1}]], [lindex $widths $ba])}]
            gen::rect $diff $xa [expr {$top - $w}] $xb $top
        }
        for {set i 0} {$i < [llength $nodes]} {incr i} {
            lassign [fp::nodecontacts $plan $r $i] strip ys
            set x [lindex $nodes $i 0]
            foreach y $ys {
                gen::rect $cont [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
            }
        }
    }
    # every fixed li1 shape: rails, strips, pads, links (route::fixed)
    foreach s [dict get $route fixed] {
        lassign $s layer rect
        if {$layer eq "li"} {gen::rect li {*}$rect}
    }
    return $st
}

# gate straps from the n gate to the p gate, poly pads, bridges
proc gen::poly {st} {
    dict with st {}
    set gx [dict get $plan gx]
    for {set k 0} {$k < [llength $gx]} {incr k} {
        set x [lindex $gx $k]
        set nd [dict get $spec devices [lindex [dict get $plan ndevs] $k]]
        set pd [dict get $spec devices [lindex [dict get $plan pdevs] $k]]
        # as wide as the shorter gate, so long gates leave no notch at the pad
        set hs [expr {min([dict get $nd l], [dict get $pd l]) / 2.0}]
        gen::rect poly [expr {$x - $hs}] $fp::NTOP [expr {$x + $hs}] [expr {$fp::PTOP - [dict get $pd w]}]
        gen::rect poly [expr {$x - 0.135}] [expr {$fp::PADY - 0.165}] [expr {$x + 0.135}] [expr {$fp::PADY + 0.165}]
        gen::rect pc   [expr {$x - 0.085}] [expr {$fp::PADY - 0.085}] [expr {$x + 0.085}] [expr {$fp::PADY + 0.085}]
    }
    foreach k [dict get $plan bridges] {
        gen::rect poly [lindex $gx $k] [expr {$fp::PADY - 0.165}] [lindex $gx [expr {$k+1}]] [expr {$fp::PADY + 0.165}]
    }
    return $st
}

# the router's li1, mcon and met1
proc gen::wiring {st} {
    dict with st {}
    dict for {net ws} [dict get $route wires] {
        foreach s $ws {
            lassign $s layer rect
            gen::rect [dict get {li li m1 m1 mcon mcon} $layer] {*}$rect
        }
    }
    return $st
}

# rails, wells, mask hints, LEF properties
proc gen::frame {st} {
    dict with st {}
    set W [dict get $plan W]
    set H $fp::H
    for {set x 0.23} {$x < $W} {set x [expr {$x + 0.46}]} {
        gen::rect mcon [expr {$x - 0.085}] -0.085 [expr {$x + 0.085}] 0.085
        gen::rect mcon [expr {$x - 0.085}] [expr {$H - 0.085}] [expr {$x + 0.085}] [expr {$H + 0.085}]
    }
    gen::rect metal1 0 -0.24 $W 0.24
    gen::rect metal1 0 [expr {$H - 0.24}] $W [expr {$H + 0.24}]
    gen::rect nwell -0.19 $fp::NWELL [expr {$W + 0.19}] 2.91
    gen::rect pwell 0 -0.19 $W $fp::NWELL
    set u [expr {round($W / 0.005)}]
    # mask hints (5 nm units): implants, hvtp and the npc band as the kit's
    property MASKHINTS_NSDM 0 -38 $u 203
    property MASKHINTS_PSDM 0 271 $u 582
    property MASKHINTS_HVTP 0 250 $u 544
    property MASKHINTS_NPC 0 195 $u 269
    property MASKHINTS_STDCELL 0 0 $u 544
    property FIXED_BBOX 0 0 $u 544
    property LEFclass CORE
    property LEFsite unithd
    property LEFsymmetry "X Y"
    return $st
}

# ports in the kit's order (every li1 shape of a signal pin carries its
# label, the rails and wells theirs); internal nets keep their names
proc gen::labels {st} {
    dict with st {}
    set W [dict get $plan W]
    set H $fp::H
    # a signal pin's label sits on its via landing (Magic gives the port
    # all li1 connected to it)
    set shapes [dict create]
    dict for {net a} [dict get $route access] {
        lassign $a x y
        dict set shapes $net [list [list locali [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]]]
    }
    dict set shapes VGND [list [list metal1 0 -0.24 $W 0.24]]
    dict set shapes VPWR [list [list metal1 0 [expr {$H - 0.24}] $W [expr {$H + 0.24}]]]
    dict set shapes VPB [list [list nwell -0.19 $fp::NWELL [expr {$W + 0.19}] 2.91]]
    dict set shapes VNB [list [list pwell 0 -0.19 $W $fp::NWELL]]
    set idx 1
    set order {}
    dict for {p dir} [dict get $spec pins] {if {$dir eq "input"} {lappend order $p}}
    lappend order VGND VNB VPB VPWR
    dict for {p dir} [dict get $spec pins] {if {$dir eq "output"} {lappend order $p}}
    foreach p $order {
        switch $p {
            VGND {set use "ground bidirectional abutment"}
            VPWR {set use "power bidirectional abutment"}
            VNB  {set use "ground bidirectional"}
            VPB  {set use "power bidirectional"}
            default {set use "signal [dict get $spec pins $p]"}
        }
        if {![dict exists $shapes $p]} {error "cell $name: pin $p has no shape"}
        foreach r [dict get $shapes $p] {
            lassign $r layer x1 y1 x2 y2
            box values [fp::fmt $x1]um [fp::fmt $y1]um [fp::fmt $x2]um [fp::fmt $y2]um
            label $p FreeSans 0.1um 0 0 0 c $layer
        }
        # by name: a well's box holds other labels too
        port $p make $idx
        port $p index $idx
        port $p use [lindex $use 0]
        port $p class [lindex $use 1]
        if {[lindex $use 2] eq "abutment"} {port $p shape abutment}
        incr idx
    }
    set named [concat $order VGND VPWR]
    # on the strip's li1 beside its contacts
    foreach r {n p} y [list [expr {$fp::NMCY - 0.16}] [expr {$fp::PLICY - 0.13}]] {
        foreach node [dict get $plan rows $r nodes] {
            lassign $node x net
            if {$net in $named} continue
            box values [fp::fmt $x]um [fp::fmt $y]um [fp::fmt $x]um [fp::fmt $y]um
            label $net FreeSans 0.1um 0 0 0 c locali
            lappend named $net
        }
    }
    select clear
    select top cell
    return $st
}

# the wiring as data (for the damage tests and reports): <outdir>/<cell>.wires
proc gen::wires {st outdir} {
    dict with st {}
    file mkdir $outdir
    set fh [open [file join $outdir .stage.$name.wires] w]
    set fw [dict create]
    dict for {net ws} [dict get $route wires] {
        dict set fw $net [lmap s $ws {list [lindex $s 0] [lmap v [lindex $s 1] {fp::fmt $v}]}]
    }
    puts $fh [list gx [dict get $plan gx] nx [dict get $plan nx] gates [dict get $plan gates] W [dict get $plan W] \
                  g0 [dict get $plan g0] access [dict get $route access] tries [dict get $route tries] \
                  routetime [format %.2f $gen::routetime] wires $fw]
    close $fh
}

proc gen::unpaint {layer x1 y1 x2 y2} {
    box values [fp::fmt $x1]um [fp::fmt $y1]um [fp::fmt $x2]um [fp::fmt $y2]um
    erase $layer
}

# Magic gives a pin all the geometry connected to its label, met1 included.
# Pins of this library are li1 only (as the kit's): move a signal pin's met1
# into the obstructions, where the router must keep off it.
proc gen::lefli1 {file} {
    set fh [open $file]
    set lines [split [read $fh] \n]
    close $fh
    set out {}
    set moved {}
    set pin ""
    set layer ""
    foreach l $lines {
        if {[regexp {^  PIN (\S+)} $l -> pin]} {
        } elseif {[regexp {^  END (\S+)} $l -> p] && $p eq $pin} {
            set pin ""
        }
        if {[regexp {^\s+LAYER (\S+) ;} $l -> layer]} {
            if {$pin ni {"" VPWR VGND VPB VNB} && $layer ne "li1"} continue
        }
        if {$pin ni {"" VPWR VGND VPB VNB} && $layer ne "li1" && [regexp {^\s+RECT } $l]} {
            lappend moved [string trim $l]
            continue
        }
        if {[string trim $l] eq "OBS" && [llength $moved]} {
            lappend out $l
            set obs 1
            continue
        }
        if {[info exists obs] && [regexp {^\s+LAYER met1 ;} $l]} {
            lappend out $l
            foreach r $moved {lappend out "        $r"}
            set moved {}
            continue
        }
        # an OBS without met1, or no OBS at all: give the met1 its own
        if {[llength $moved] && (([info exists obs] && $l eq "  END") || (![info exists obs] && [regexp {^END \S+$} $l]))} {
            if {![info exists obs]} {lappend out "  OBS"}
            lappend out "      LAYER met1 ;"
            foreach r $moved {lappend out "        $r"}
            if {![info exists obs]} {lappend out "  END"}
            set moved {}
        }
        lappend out $l
    }
    if {[llength $moved]} {error "LEF $file: met1 of a signal pin found no met1 OBS to go to"}
    set fh [open $file w]
    puts -nonewline $fh [join $out \n]
    close $fh
}

proc gen::write {name outdir} {
    file mkdir $outdir
    load $name -silent
    select top cell
    # write under temporary names; rename only after everything succeeded
    set stage [file join $outdir .stage.$name]
    file delete -force $stage
    file mkdir $stage
    set here [pwd]
    cd $stage
    save $name
    gds write $name
    lef write $name
    cd $here
    gen::lefli1 $stage/$name.lef
    foreach ext {mag gds lef} {
        file rename -force $stage/$name.$ext $outdir/$name.$ext
    }
    file rename -force $outdir/.stage.$name.wires $outdir/$name.wires
    file delete -force $stage
}

if {[info exists env(EH_CELLFILE)]} {
    set cellfile $env(EH_CELLFILE)
    set outdir $env(EH_OUTDIR)
    if {[catch {
        set name [gen::build $cellfile $outdir]
        gen::write $name $outdir
    } err]} {
        puts stderr "ERROR: $err"
        # nothing half-written stays behind
        set base [file rootname [file tail $cellfile]]
        catch {file delete -force [file join $outdir .stage.$base] [file join $outdir .stage.$base.wires]}
        exit 1
    }
    puts "generated $name"
    quit -noprompt
}
