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

# shapes that make up each pin, for the port labels (LEF takes label areas)
proc gen::pinrect {net layer x1 y1 x2 y2} {
    variable pinshapes
    dict lappend pinshapes $net [list $layer $x1 $y1 $x2 $y2]
    gen::rect $layer $x1 $y1 $x2 $y2
}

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

proc gen::build {cellfile outdir} {
    set spec [cellspec::load $cellfile]
    set plan [fp::plan $spec]
    variable pinshapes [dict create]
    set name [dict get $spec name]
    set W [dict get $plan W]
    set H $fp::H
    set tmp ${name}__flat
    load $tmp -silent
    box values 0 0 0 0

    # --- devices -------------------------------------------------------
    set gx [dict get $plan gx]
    set dcol [dict get $plan dcol]
    foreach r {n p} {
        set devs [dict get $plan ${r}devs]
        for {set k 0} {$k < [llength $devs]} {incr k} {
            set dev [dict get $spec devices [lindex $devs $k]]
            set w [dict get $dev w]
            set l [dict get $dev l]
            set y [expr {$r eq "n" ? $fp::NTOP - $w / 2.0 : $fp::PBOT + $w / 2.0}]
            set gtd [fp::r5 [expr {[lindex $dcol $k] - $l / 2.0}]]
            gen::device $dev [lindex $gx $k] $y $gtd
        }
    }
    # flatten the generated devices into one cell
    select top cell
    flatten $name
    load $name -silent
    cellname delete $tmp
    box values 0 0 0 0

    # the pfet generator wells its whole device: keep nwell to the row's edge
    box values -1um -1um [fp::fmt [expr {$W + 1}]]um 1.305um
    erase nwell

    # --- gate straps and pads -----------------------------------------
    set nodes [dict get $plan nx]
    for {set k 0} {$k < [llength $gx]} {incr k} {
        set x [lindex $gx $k]
        set wn [dict get $spec devices [lindex [dict get $plan ndevs] $k] w]
        set wp [dict get $spec devices [lindex [dict get $plan pdevs] $k] w]
        # poly from the n gate top to the p gate bottom, as wide as the
        # shorter gate so long gates leave no notch against the pad
        set ln [dict get $spec devices [lindex [dict get $plan ndevs] $k] l]
        set lp [dict get $spec devices [lindex [dict get $plan pdevs] $k] l]
        set hs [expr {min($ln, $lp) / 2.0}]
        gen::rect poly [expr {$x - $hs}] $fp::NTOP [expr {$x + $hs}] $fp::PBOT
        gen::rect poly [expr {$x - 0.135}] [expr {$fp::PADY - 0.165}] [expr {$x + 0.135}] [expr {$fp::PADY + 0.165}]
        gen::rect li   [expr {$x - 0.085}] [expr {$fp::PADY - 0.165}] [expr {$x + 0.085}] [expr {$fp::PADY + 0.165}]
        gen::rect pc   [expr {$x - 0.085}] [expr {$fp::PADY - 0.085}] [expr {$x + 0.085}] [expr {$fp::PADY + 0.085}]
    }
    # a bridge: two neighbouring columns of one net joined in poly
    foreach k [dict get $plan bridges] {
        gen::rect poly [lindex $gx $k] [expr {$fp::PADY - 0.165}] [lindex $gx [expr {$k+1}]] [expr {$fp::PADY + 0.165}]
    }
    # input pins reach sideways to their track on a strip as tall as an mcon
    dict for {p v} [dict get $plan pinpads] {
        lassign $v k t
        set x [lindex $gx $k]
        gen::pinrect $p li [expr {min($x, $t) - 0.085}] 1.105 [expr {max($x, $t) + 0.085}] 1.275
        gen::pinrect $p li [expr {$x - 0.085}] [expr {$fp::PADY - 0.165}] [expr {$x + 0.085}] [expr {$fp::PADY + 0.165}]
    }

    # --- supply nodes to the li1 rails ---------------------------------
    foreach r {n p} rail {VGND VPWR} {
        set nets [dict get $plan ${r}nodes]
        for {set k 0} {$k < [llength $nets]} {incr k} {
            set net [lindex $nets $k]
            if {$net in {VGND VPWR} && $net ne $rail} {
                cellspec::failat $spec row$r "cell $name: row $r node $k is on $net; only $rail reaches row $r"
            }
            if {$net ne $rail} continue
            set x [lindex $nodes $k]
            set w [dict get $spec devices [lindex [dict get $plan ${r}devs] [expr {min($k, [llength $nets] - 2)}]] w]
            if {$r eq "n"} {
                gen::rect li [expr {$x - 0.085}] 0 [expr {$x + 0.085}] [expr {$fp::NTOP - $w + 0.1}]
            } else {
                gen::rect li [expr {$x - 0.085}] [expr {$fp::PBOT + $w - 0.1}] [expr {$x + 0.085}] $H
            }
        }
    }

    # --- links: n node to p node outboard of the end gate ---------------
    foreach {side v} [dict get $plan links] {
        lassign $v net xo xn
        set a [expr {min($xo, $xn) - 0.085}]
        set b [expr {max($xo, $xn) + 0.085}]
        gen::pinrect $net li $a [gen::nlibot $spec $plan $side] $b [expr {$fp::NTOP + 0.02}]
        gen::pinrect $net li [expr {$xo - 0.085}] [expr {$fp::NTOP + 0.02}] [expr {$xo + 0.085}] [expr {$fp::PBOT - 0.02}]
        gen::pinrect $net li $a [expr {$fp::PBOT - 0.02}] $b [gen::plitop $spec $plan $side]
    }

    # inner links: straight li1 at the node through the band
    dict for {k net} [dict get $plan inner] {
        set x [lindex $nodes $k]
        set wn [dict get $spec devices [lindex [dict get $plan ndevs] $k] w]
        if {[dict exists $spec pins $net]} {
            gen::pinrect $net li [expr {$x - 0.085}] [expr {$fp::NTOP - 0.1}] [expr {$x + 0.085}] [expr {$fp::PBOT + 0.1}]
        } else {
            gen::rect li [expr {$x - 0.085}] [expr {$fp::NTOP - 0.1}] [expr {$x + 0.085}] [expr {$fp::PBOT + 0.1}]
        }
    }

    # --- met1 wiring, derived from the nets (route.tcl) -----------------
    dict for {net r} [route::route $spec $plan] {
        lassign $r lane rects mcons
        foreach rc $rects {gen::rect m1 {*}$rc}
        foreach m $mcons {
            lassign $m x y term
            gen::rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
            if {[string index $term 0] eq "p"} {
                # the p strip stretched to its mcon where the strip is short
                gen::rect li [expr {$x - 0.085}] 1.55 [expr {$x + 0.085}] [expr {$y + 0.085}]
            }
        }
    }

    # --- row frame -----------------------------------------------------
    gen::rect li 0 -0.085 $W 0.085
    gen::rect li 0 [expr {$H - 0.085}] $W [expr {$H + 0.085}]
    for {set x 0.23} {$x < $W} {set x [expr {$x + 0.46}]} {
        gen::rect mcon [expr {$x - 0.085}] -0.085 [expr {$x + 0.085}] 0.085
        gen::rect mcon [expr {$x - 0.085}] [expr {$H - 0.085}] [expr {$x + 0.085}] [expr {$H + 0.085}]
    }
    gen::pinrect VGND metal1 0 -0.24 $W 0.24
    gen::pinrect VPWR metal1 0 [expr {$H - 0.24}] $W [expr {$H + 0.24}]
    gen::pinrect VPB nwell -0.19 1.305 [expr {$W + 0.19}] 2.91
    gen::pinrect VNB pwell 0 -0.19 $W 1.305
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

    # --- labels and ports in the kit's order ---------------------------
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
        if {![dict exists $pinshapes $p]} {error "cell $name: pin $p has no shape"}
        foreach r [dict get $pinshapes $p] {
            lassign $r layer x1 y1 x2 y2
            if {$layer eq "li"} {set layer locali}
            box values [fp::fmt $x1]um [fp::fmt $y1]um [fp::fmt $x2]um [fp::fmt $y2]um
            label $p FreeSans 0.1um 0 0 0 c $layer
            select area label
            port make $idx
            port use [lindex $use 0]
            port class [lindex $use 1]
            if {[lindex $use 2] eq "abutment"} {port shape abutment}
            select clear
        }
        incr idx
    }
    # internal nets keep their schematic names in the extracted netlist
    set named [concat $order VGND VPWR]
    foreach r {n p} y {0.59 1.98} {
        set nets [dict get $plan ${r}nodes]
        for {set k 0} {$k < [llength $nets]} {incr k} {
            set net [lindex $nets $k]
            if {$net in $named} continue
            set x [lindex $nodes $k]
            box values [fp::fmt $x]um [fp::fmt $y]um [fp::fmt $x]um [fp::fmt $y]um
            label $net FreeSans 0.1um 0 0 0 c locali
            lappend named $net
        }
    }
    select clear
    select top cell
    return $name
}

# bottom of the n li1 strip / top of the p li1 strip at an end node
proc gen::nlibot {spec plan side} {
    set k [expr {$side eq "l" ? 0 : "end"}]
    set w [dict get $spec devices [lindex [dict get $plan ndevs] $k] w]
    return [expr {$fp::NTOP - $w + 0.06}]
}
proc gen::plitop {spec plan side} {
    set k [expr {$side eq "l" ? 0 : "end"}]
    set w [dict get $spec devices [lindex [dict get $plan pdevs] $k] w]
    return [expr {$fp::PBOT + $w - 0.06}]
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
    set seen 0
    foreach l $lines {
        if {[regexp {^  PIN (\S+)} $l -> pin]} {
            set seen 0
        } elseif {[regexp {^  END (\S+)} $l -> p] && $p eq $pin} {
            set pin ""
        } elseif {[regexp {^    (DIRECTION|USE) } $l]} {
            set seen 1
        } elseif {[regexp {^    PORT} $l] && $pin eq "VNB" && !$seen} {
            # Magic writes the pwell pin without direction and use: a router
            # takes it for a signal to reach (OpenROAD pin_access fails on
            # it). Give it the kit's.
            lappend out "    DIRECTION INOUT ;" "    USE GROUND ;"
            set seen 1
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
        catch {file delete -force [file join $outdir .stage.[file rootname [file tail $cellfile]]]}
        exit 1
    }
    puts "generated $name"
    quit -noprompt
}
