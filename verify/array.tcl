# array.tcl -- DRC test benches of one cell, built in Magic, written as GDS:
#   <cell>_taps : the cell between two sky130_fd_sc_hd__tapvpwrvgnd_1
#   <cell>_arr  : rows N, FS, N of the cell abutting kit cells on both sides,
#                 itself and its mirror, taps every few cells
# env: EH_TOP cell, EH_MAG its .mag, EH_OUTDIR output folder
set top $env(EH_TOP)
set f [file normalize $env(EH_MAG)]
set outdir [file normalize $env(EH_OUTDIR)]
# benches are rebuilt from nothing: an old bench on the search path would be
# loaded and added to
foreach b [list ${top}_taps ${top}_arr] {file delete -force $outdir/$b.mag $outdir/$b.gds}
addpath [file dirname $f]
addpath $env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/mag
set K sky130_fd_sc_hd__
# kit neighbours with no edge conflicts among themselves (TOOLCHAIN.md), and
# more that showed none in these benches. Not dfrbp_1 and clkinv_1: a
# mirrored dfrbp_1 beside a tap above a flipped clkinv_1 makes an nsdm.1
# of the kit's own (reproduced with kit inv_1 in our cell's place:
# study/ndr/nsdm_repro), whatever cell completes the row.
set kit {inv_1 inv_2 nand2_1 nand3_1 nor2_1 a21oi_1 a22oi_1 o21ai_1 and2_1 or2_1
         xor2_1 mux2_1 buf_1 buf_2 clkbuf_1 dfxtp_1 dfrtp_1 dlxtp_1 conb_1
         decap_3 decap_4 fill_1 fill_2 fill_4
         nor3_1 nor4_1 nand4_1 o22ai_1 a31oi_1 o211ai_1 and3_1 and4_1 or3_1 or4_1
         maj3_1 xnor2_1 inv_4 buf_4 sdfxtp_1 einvp_1 a2bb2o_1 o2bb2ai_1}

proc width {c} {
    load $c -silent
    set b [property FIXED_BBOX]
    if {$b eq ""} {select top cell; set b [box values]}
    return [expr {([lindex $b 2] - [lindex $b 0]) * 0.005}]
}

# place cell c with its origin column at x; row r (odd rows flipped, FS)
# mirror: also mirrored left-right
proc put {parent c x r mirror} {
    global wcache
    if {![info exists wcache($c)]} {set wcache($c) [width $c]; load $parent -silent}
    set w $wcache($c)
    set y [expr {$r * 2.72}]
    if {$r % 2} {
        set o [expr {$mirror ? "180" : "v"}]
        set py [expr {$y + 2.72}]
    } else {
        set o [expr {$mirror ? "h" : ""}]
        set py $y
    }
    set px [expr {$mirror ? $x + $w : $x}]
    if {[info exists ::env(EH_DEBUG)]} {puts "PUT $c x=$x r=$r m=$mirror px=$px"}
    getcell $c {*}$o child 0 0 parent [format %.3f $px]um [format %.3f $py]um
    return [expr {$x + $w}]
}

# bench 1: between taps
load ${top}_taps -silent
set x 0
set x [put ${top}_taps ${K}tapvpwrvgnd_1 $x 0 0]
set x [put ${top}_taps $top $x 0 0]
set x [put ${top}_taps ${K}tapvpwrvgnd_1 $x 0 0]

# bench 2: three rows; the sequence puts every kit cell on both sides of the
# cell (plain and mirrored) and the cell against itself on both edges
load ${top}_arr -silent
set seq {}
foreach k $kit {
    lappend seq [list ${K}$k 0] [list $top 0] [list ${K}$k 1] [list $top 1]
}
lappend seq [list $top 0] [list $top 0] [list $top 1] [list $top 1] [list $top 0]
# taps stand in columns shared by all rows, as the flow's tapcell puts them
set tapcol 10.12
for {set r 0} {$r < 3} {incr r} {
    set x 0
    set next $tapcol
    set x [put ${top}_arr ${K}tapvpwrvgnd_1 $x $r 0]
    # rotate the sequence per row so vertical neighbours differ too
    set s [concat [lrange $seq [expr {$r * 7}] end] [lrange $seq 0 [expr {$r * 7 - 1}]]]
    foreach e $s {
        lassign $e c m
        if {![info exists wcache($c)]} {set wcache($c) [width $c]; load ${top}_arr -silent}
        if {$x + $wcache($c) > $next + 1e-6} {
            while {$x < $next - 1e-6} {set x [put ${top}_arr ${K}fill_1 $x $r 0]}
            set x [put ${top}_arr ${K}tapvpwrvgnd_1 $x $r 0]
            set next [expr {$next + $tapcol}]
        }
        set x [put ${top}_arr $c $x $r $m]
    }
    while {$x < $next - 1e-6} {set x [put ${top}_arr ${K}fill_1 $x $r 0]}
    set x [put ${top}_arr ${K}tapvpwrvgnd_1 $x $r 0]
}
foreach b [list ${top}_taps ${top}_arr] {
    load $b -silent
    select top cell
    gds write $outdir/$b.gds
    save $outdir/$b.mag
}
quit -noprompt
