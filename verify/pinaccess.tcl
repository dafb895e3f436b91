# pinaccess.tcl -- can OpenROAD's detailed router reach every signal pin of a
# cell? (openroad script)
#
#   env EH_CELL     the cell under test, a master of EH_LEF
#       EH_LEF      its LEF (for a kit reference cell: the kit's merged LEF)
#       EH_DIR      the run folder (the DEF is written there)
#       EH_SETTING  alone | crowded
#       EH_KITLEF   crowded: the LEF of the kit neighbours
#       EH_KIT      crowded: the kit neighbours (master names)
#
# alone: the cell is placed four times, in every orientation a row gives it
#   (N, FN in an N row; FS, S in a flipped row), 4 sites apart, with nothing
#   else in the die.
# crowded: the cell abuts, at zero spacing, copies of itself and every kit
#   neighbour, each plain and mirrored, on its left and on its right. Four
#   rows (N, FS, N, FS, sharing their rails as a placed block does) hold the
#   cell plain in the first N and FS rows and mirrored in the second ones; a
#   row is the chain K0 X K1 X ... K(n-1) X K0 over the n neighbour variants
#   (kind x plain/mirrored), so every variant is once on the cell's left and
#   once on its right, in every orientation the cell takes.
#
# Both settings go through the same DEF writer: each pin of each instance
# (ours and the kit's) on a net of its own, the sky130hd platform's tracks,
# then `pin_access` looks for access points as the router of a real block
# does. pin_access stops with an error (DRT-0073 no access point, DRT-0085 no
# access pattern combination in a row) or returns normally. It judges each
# instance's access points against that instance's own shapes only, so in
# the crowded setting the access vias it chose are also built and checked
# against the neighbours with the router's own DRC (pa::neighbour_check).
# Prints one line
#   PINACCESS <cell> <setting> ok <instances> <pins>
# when pin_access returned normally, every signal pin of every instance has
# an access point the router prefers, the placed design is the one asked for
# and (crowded) no neighbour blocks an access via;
#   PINACCESS <cell> <setting> fail <reason>
# otherwise. A run that prints neither (crash, missing LEF, script error) is a
# failure to the caller (verify/check.tcl). One thread, fixed placement: the
# same answer every run.

namespace eval pa {}

# a master of the loaded libraries, or an error
proc pa::master {name} {
    set m [[ord::get_db] findMaster $name]
    if {$m eq "NULL"} {error "pinaccess: master $name is not in the LEFs read"}
    return $m
}

# short name of a master for instance names and reports
proc pa::short {name} {
    regsub {^sky130_[a-z]+_sc_hd__} $name {} s
    return $s
}

# the rows of a setting: a list of {rowOrient items}; an item is {gap SITES}
# or {inst NAME MASTER ORIENT ROLE NOTE} (ROLE dut: the cell under test; nb: a
# neighbour)
proc pa::layout {setting cell kit} {
    switch $setting {
        alone {
            set rows {}
            foreach {ro orients} {N {N FN} FS {FS S}} {
                set items [list [list gap 4]]
                foreach o $orients {
                    lappend items [list inst u_$o $cell $o dut alone] [list gap 4]
                }
                lappend rows [list $ro $items]
            }
            return $rows
        }
        crowded {
            # neighbour variants: the cell itself and each kit cell, plain and
            # mirrored (the kit list may hold the cell under test: once only)
            set kinds [list $cell]
            foreach k $kit {if {$k ni $kinds} {lappend kinds $k}}
            set variants {}
            foreach k $kinds {foreach m {plain mirrored} {lappend variants [list $k $m]}}
            set n [llength $variants]
            set rows {}
            set r 0
            foreach {ro xm} {N plain FS plain N mirrored FS mirrored} {
                # in an N row plain = N, mirrored = FN; in an FS row FS and S
                set orient [dict create plain $ro mirrored [dict get {N FN FS S} $ro]]
                set xo [dict get $orient $xm]
                set items [list [list gap 4]]
                for {set i 0} {$i <= $n} {incr i} {
                    lassign [lindex $variants [expr {$i % $n}]] k m
                    set ko [dict get $orient $m]
                    set role [expr {$k eq $cell ? "dut" : "nb"}]
                    lappend items [list inst n${r}_${i}_[pa::short $k]_$ko $k $ko $role neighbour]
                    if {$i < $n} {
                        set next [lindex $variants [expr {($i + 1) % $n}]]
                        set note "left=[pa::short $k]:$ko right=[pa::short [lindex $next 0]]:[dict get $orient [lindex $next 1]]"
                        lappend items [list inst x${r}_${i}_$xo $cell $xo dut $note]
                    }
                }
                lappend items [list gap 4]
                lappend rows [list $ro $items]
                incr r
            }
            return $rows
        }
        default {error "pinaccess: setting '$setting' is neither alone nor crowded"}
    }
}

# write the DEF of ROWS to FILE; returns the placed instances as a list of
# {name master orient x y role note}
proc pa::rows_def {file rows} {
    set db [ord::get_db]
    set dbu [[$db getTech] getDbUnitsPerMicron]
    set site NULL
    foreach lib [$db getLibs] {
        set s [$lib findSite unithd]
        if {$s ne "NULL"} {set site $s; break}
    }
    if {$site eq "NULL"} {error "pinaccess: no site unithd in the LEFs read"}
    set sw [$site getWidth]
    set sh [$site getHeight]
    # place every row from x = 0, abutting; gaps are empty sites
    set insts {}
    set maxw 0
    set y 0
    foreach row $rows {
        lassign $row ro items
        set x 0
        foreach it $items {
            switch [lindex $it 0] {
                gap {incr x [expr {[lindex $it 1] * $sw}]}
                inst {
                    lassign $it - name mname o role note
                    set m [pa::master $mname]
                    set w [$m getWidth]
                    if {$w % $sw || [$m getHeight] != $sh} {
                        error "pinaccess: $mname is [expr {$w / double($dbu)}] x [expr {[$m getHeight] / double($dbu)}] um, not whole unithd sites"
                    }
                    lappend insts [list $name $mname $o $x $y $role $note]
                    incr x $w
                }
            }
        }
        set maxw [expr {max($maxw, $x)}]
        incr y $sh
    }
    set rowsites [expr {$maxw / $sw}]
    set dieW $maxw
    set dieH $y
    set fh [open $file w]
    puts $fh "VERSION 5.8 ;\nDIVIDERCHAR \"/\" ;\nBUSBITCHARS \"\[\]\" ;\nDESIGN pa ;\nUNITS DISTANCE MICRONS $dbu ;"
    puts $fh "DIEAREA ( 0 0 ) ( $dieW $dieH ) ;"
    set r 0
    foreach row $rows {
        puts $fh "ROW r$r unithd 0 [expr {$r * $sh}] [lindex $row 0] DO $rowsites BY 1 STEP $sw 0 ;"
        incr r
    }
    # the platform's tracks (make_tracks.tcl of sky130hd), in um
    foreach {layer xo xp yo yp} {li1 0.23 0.46 0.17 0.34 met1 0.17 0.34 0.17 0.34
                                 met2 0.23 0.46 0.23 0.46 met3 0.34 0.68 0.34 0.68
                                 met4 0.46 0.92 0.46 0.92 met5 1.70 3.40 1.70 3.40} {
        foreach v {xo xp yo yp} {set $v [expr {round([set $v] * $dbu)}]}
        puts $fh "TRACKS X $xo DO [expr {($dieW - $xo) / $xp + 1}] STEP $xp LAYER $layer ;"
        puts $fh "TRACKS Y $yo DO [expr {($dieH - $yo) / $yp + 1}] STEP $yp LAYER $layer ;"
    }
    # a gcell grid (two rows square) for the router's DRC (check_drc needs one)
    set g [expr {2 * $sh}]
    puts $fh "GCELLGRID X 0 DO [expr {$dieW / $g + 1}] STEP $g ;"
    puts $fh "GCELLGRID Y 0 DO [expr {$dieH / $g + 1}] STEP $g ;"
    puts $fh "COMPONENTS [llength $insts] ;"
    foreach i $insts {
        lassign $i n mname o x y
        puts $fh "- $n $mname + PLACED ( $x $y ) $o ;"
    }
    puts $fh "END COMPONENTS"
    # every signal pin of every instance on a net of its own
    set nets {}
    foreach i $insts {
        lassign $i n mname
        foreach p [pa::signal_pins $mname] {lappend nets "- n_${n}_$p ( $n $p ) ;"}
    }
    puts $fh "NETS [llength $nets] ;"
    puts $fh [join $nets \n]
    puts $fh "END NETS\nEND DESIGN"
    close $fh
    return $insts
}

# the access vias the router may land on an li1 pin: the tech's default
# single-cut vias from li1 to met1, one of each shape (sky130hd: L1M1_PR =
# _MR, L1M1_PR_M = _R, L1M1_PR_C)
proc pa::access_vias {} {
    set vias {}
    set seen {}
    foreach v [lsort -command {apply {{a b} {string compare [$a getName] [$b getName]}}} \
                   [[[ord::get_db] getTech] getVias]] {
        set cuts 0
        set shape {}
        foreach b [$v getBoxes] {
            if {[[$b getTechLayer] getType] eq "CUT"} {incr cuts}
            lappend shape [list [[$b getTechLayer] getName] [$b xMin] [$b yMin] [$b xMax] [$b yMax]]
        }
        set shape [lsort $shape]
        if {[$v isDefault] && $cuts == 1 && [[$v getBottomLayer] getName] eq "li1"
            && [[$v getTopLayer] getName] eq "met1" && $shape ni $seen} {
            lappend vias [$v getName]
            lappend seen $shape
        }
    }
    if {![llength $vias]} {error "pinaccess: the tech has no li1-met1 via"}
    return $vias
}

# put VIA at every preferred access point of every signal pin of every
# instance, as a wire of the pin's net; returns how many
proc pa::realize {via} {
    set v [[[ord::get_db] getTech] findVia $via]
    set n 0
    foreach inst [[ord::get_db_block] getInsts] {
        lassign [$inst getLocation] ix iy
        foreach it [$inst getITerms] {
            if {[$it getSigType] ne "SIGNAL"} continue
            foreach ap [$it getPrefAccessPoints] {
                # the point is relative to the placed instance's origin
                lassign [$ap getPoint] px py
                set w [[$it getNet] getWire]
                if {$w eq "NULL"} {set w [odb::dbWire_create [$it getNet]]}
                set enc [odb::dbWireEncoder]
                $enc begin $w
                $enc newPath [$ap getLayer] ROUTED
                $enc addPoint [expr {$ix + $px}] [expr {$iy + $py}]
                $enc addTechVia $v
                $enc end
                incr n
            }
        }
    }
    return $n
}

proc pa::wired {} {
    set n 0
    foreach net [[ord::get_db_block] getNets] {if {[$net getWire] ne "NULL"} {incr n}}
    return $n
}

proc pa::unrealize {} {
    foreach net [[ord::get_db_block] getNets] {
        set w [$net getWire]
        if {$w ne "NULL"} {odb::dbWire_destroy $w}
    }
}

# the detailed router's own DRC (check_drc) of a DEF with the access vias
# as wires. It runs in a fresh openroad: once the router holds a design it
# does not see every later wire edit (measured: a second check after the
# vias were swapped reported the first ones). Returns the violations as
# {type layer srcs bbox}; errors when the run did not read the NWIRED
# wired nets it was given.
proc pa::drc {def nwired} {
    set rpt [file rootname $def].drc.rpt
    file delete -force $rpt
    set ::env(EH_DRCDEF) $def
    set rc [catch {exec openroad -no_init -exit $::pa::script 2>@1} out]
    unset ::env(EH_DRCDEF)
    if {![regexp -line {^PADRCRUN wired=(\d+)$} $out -> wired] || ![file exists $rpt]} {
        error "pinaccess: check_drc of $def did not run:\n[join [lrange [split $out \n] end-10 end] \n]"
    }
    if {$wired != $nwired} {error "pinaccess: check_drc read $wired wired nets, $nwired were built"}
    set fh [open $rpt]; set text [read $fh]; close $fh
    set viol {}
    foreach {- type srcs bbox layer} [regexp -all -inline -line \
            {^violation type: (.*)\n\s*srcs: (.*)\n\s*bbox = (.*) on Layer (\S+)} $text] {
        lappend viol [list [string trim $type] $layer [string trim $srcs] $bbox]
    }
    if {[llength $viol] != [regexp -all -line {^violation type:} $text]} {
        error "pinaccess: cannot read the DRC report $rpt"
    }
    return $viol
}

# crowded: pin_access takes each instance's access points from its own
# shapes only (a neighbour's metal is not looked at) and, between abutting
# instances, only prices a conflict of their edge access vias instead of
# refusing it. So the access vias pin_access chose are built (each shape of
# li1-met1 via in turn, on every pin at once) and the router's DRC is run
# over the rows: a pin is reached when, for at least one via shape, no
# violation names its net. Minimum area is not counted (a lone via pad is
# below it: the router adds the wire, and pin_access ignores it too). A
# violation that names no pin's net counts against "-". Returns a list of
# {inst pin violations-with-the-first-via}.
proc pa::neighbour_check {insts dir} {
    set nets [dict create - {- -}]
    foreach i $insts {
        set n [lindex $i 0]
        foreach p [pa::signal_pins [lindex $i 1]] {dict set nets n_${n}_$p [list $n $p]}
    }
    set clean {}
    set first {}
    set runs 0
    foreach via [pa::access_vias] {
        set nv [pa::realize $via]
        set nw [pa::wired]
        set def $dir/pinaccess-crowded-$via.def
        ::write_def $def
        pa::unrealize
        set viol [pa::drc $def $nw]
        incr runs
        set dirty {}
        set counted 0
        foreach v $viol {
            lassign $v type layer srcs bbox
            if {$type eq "Min Area"} continue
            incr counted
            set named 0
            foreach s $srcs {
                if {[regexp {^net:(\S+)$} $s -> net] && [dict exists $nets $net]} {
                    dict lappend dirty $net "$type on $layer with [join [lsearch -all -inline -not $srcs $s] {, }] at $bbox"
                    set named 1
                }
            }
            if {!$named} {dict lappend dirty - "$type on $layer, $srcs at $bbox"}
        }
        puts "PADRC $via vias=$nv violations=[llength $viol] counted=$counted pins-hit=[dict size $dirty]"
        foreach net [dict keys $nets] {
            if {![dict exists $dirty $net]} {dict set clean $net $via}
        }
        if {$runs == 1} {set first $dirty}
        if {![dict size $dirty]} break
    }
    set lost {}
    foreach net [dict keys $nets] {
        if {![dict exists $clean $net]} {
            lassign [dict get $nets $net] n p
            lappend lost [list $n $p [dict get $first $net]]
        }
    }
    return $lost
}

proc pa::signal_pins {mname} {
    set pins {}
    foreach mt [[pa::master $mname] getMTerms] {
        if {[$mt getSigType] eq "SIGNAL"} {lappend pins [$mt getName]}
    }
    return $pins
}

# after pin_access: the block holds exactly the instances asked for, each
# signal pin on its net with an access point the router prefers. Returns
# {npins problems}.
proc pa::audit {insts} {
    set block [ord::get_db_block]
    set problems {}
    set npins 0
    if {[llength [$block getInsts]] != [llength $insts]} {
        lappend problems "[llength [$block getInsts]] instances in the block, [llength $insts] placed"
    }
    foreach i $insts {
        lassign $i n mname o x y
        set inst [$block findInst $n]
        if {$inst eq "NULL"} {lappend problems "$n missing"; continue}
        # odb names the DEF orientations N FN FS S as R0 MY MX R180
        set dbo [dict get {N R0 FN MY FS MX S R180} $o]
        if {[[$inst getMaster] getName] ne $mname || [$inst getOrient] ne $dbo} {
            lappend problems "$n is [[$inst getMaster] getName] [$inst getOrient]"
        }
        lassign [$inst getLocation] ix iy
        if {$ix != $x || $iy != $y} {lappend problems "$n at ($ix $iy), not ($x $y)"}
        foreach p [pa::signal_pins $mname] {
            incr npins
            set it [$inst findITerm $p]
            if {[$it getNet] eq "NULL"} {lappend problems "$n/$p has no net"; continue}
            if {[llength [$it getPrefAccessPoints]] == 0} {lappend problems "$n/$p has no preferred access point"}
        }
    }
    return [list $npins $problems]
}

set ::pa::script [file normalize [info script]]
set cell    $::env(EH_CELL)
set setting $::env(EH_SETTING)
set dir     $::env(EH_DIR)
set tlef    $::env(FLOW_HOME)/platforms/sky130hd/lef/sky130_fd_sc_hd.tlef
set lefs    [list [file normalize $::env(EH_LEF)]]
set kit {}
if {$setting eq "crowded"} {
    set kit $::env(EH_KIT)
    if {![llength $kit]} {error "pinaccess: crowded setting with no kit neighbours"}
    # a kit cell under test comes from the kit's LEF: read it once
    set k [file normalize $::env(EH_KITLEF)]
    if {$k ni $lefs} {lappend lefs $k}
}
foreach f [list $tlef {*}$lefs] {
    if {![file readable $f]} {error "pinaccess: cannot read $f"}
}
read_lef $tlef
foreach f $lefs {read_lef $f}

# the DRC run of pa::drc (a child of the crowded run)
if {[info exists ::env(EH_DRCDEF)]} {
    read_def $::env(EH_DRCDEF)
    set wired [pa::wired]
    drt::check_drc -output_file [file rootname $::env(EH_DRCDEF)].drc.rpt
    puts "PADRCRUN wired=$wired"
    exit
}

pa::master $cell
if {![llength [pa::signal_pins $cell]]} {error "pinaccess: $cell has no signal pin"}
set insts [pa::rows_def $dir/pinaccess-$setting.def [pa::layout $setting $cell $kit]]
foreach i $insts {
    lassign $i n mname o x y role note
    puts "PAINST $n [pa::short $mname] $o $role $note"
}
read_def $dir/pinaccess-$setting.def
set_routing_layers -signal met1-met5
set_thread_count 1
# pin_access stops with DRT-0073 at the first pins it cannot reach (it lists
# them) or DRT-0085; it returns normally when every pin has an access point
if {[catch {pin_access} err]} {
    puts "PINACCESS $cell $setting fail $err"
    exit
}
lassign [pa::audit $insts] npins problems
foreach p $problems {puts "PAAUDIT $p"}
if {$setting eq "crowded"} {
    foreach l [pa::neighbour_check $insts $dir] {
        lassign $l n p why
        foreach w $why {puts "PANEIGHBOUR $n/$p $w"}
        lappend problems "$n/$p"
    }
}
if {[llength $problems]} {
    puts "PINACCESS $cell $setting fail [llength $problems] pins: [join $problems {, }]"
} else {
    puts "PINACCESS $cell $setting ok [llength $insts] $npins"
}
