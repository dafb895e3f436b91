# kitcomp.tcl -- the kit composites our gates are compared with: for each of
# our cells, the smallest composite of sky130_fd_sc_hd cells with the same
# set/hold behaviour, and its SPICE wrapper (the kit cells' extracted
# netlists wired as the composite, ports in our cell's order).
#
# Gates without state: the kit OR. TH22: maj3 with Y fed back. The other
# gates with hysteresis: kit cell(s) for the set function s, the OR of the
# inputs o, and a21o making Y = s + Y.o with Y fed back (a composite, not a
# proven minimum).
#
# kitcomp::get SUFFIX          -> dict {desc TEXT insts {{kitcell {pin net ...}} ...}}
#                                 SUFFIX: th22_1 ...; error when there is none
# kitcomp::kitcells            -> every kit cell any composite uses
# kitcomp::wrapper NAME SUFFIX PORTS NETLISTS -> .subckt text: NAME with PORTS
#                                 (our cell's port order); NETLISTS: kit cell
#                                 -> its extracted netlist (port order read
#                                 from its .subckt line)

namespace eval kitcomp {
    variable composites {
        th12_1   {desc "or2_1"                  insts {{or2_1  {A A B B X Y}}}}
        th12_2   {desc "or2_2"                  insts {{or2_2  {A A B B X Y}}}}
        th13_1   {desc "or3_1"                  insts {{or3_1  {A A B B C C X Y}}}}
        th22_1   {desc "maj3_1, Y fed back"     insts {{maj3_1 {A A B B C Y X Y}}}}
        th22_2   {desc "maj3_2, Y fed back"     insts {{maj3_2 {A A B B C Y X Y}}}}
        th22ndr_1 {desc "maj3_1, Y fed back"    insts {{maj3_1 {A A B B C Y X Y}}}}
        th44ndr_1 {desc "and4 + or4 + a21o"     insts {{and4_1 {A A B B C C D D X s}}
                                                       {or4_1  {A A B B C C D D X o}}
                                                       {a21o_1 {A1 Y A2 o B1 s X Y}}}}
        th23_1   {desc "maj3 + or3 + a21o"      insts {{maj3_1 {A A B B C C X s}}
                                                       {or3_1  {A A B B C C X o}}
                                                       {a21o_1 {A1 Y A2 o B1 s X Y}}}}
        th33_1   {desc "and3 + or3 + a21o"      insts {{and3_1 {A A B B C C X s}}
                                                       {or3_1  {A A B B C C X o}}
                                                       {a21o_1 {A1 Y A2 o B1 s X Y}}}}
        th44_1   {desc "and4 + or4 + a21o"      insts {{and4_1 {A A B B C C D D X s}}
                                                       {or4_1  {A A B B C C D D X o}}
                                                       {a21o_1 {A1 Y A2 o B1 s X Y}}}}
        th23w2_1 {desc "a21o (A+BC) + or3 + a21o" insts {{a21o_1 {A1 B A2 C B1 A X s}}
                                                       {or3_1  {A A B B C C X o}}
                                                       {a21o_1 {A1 Y A2 o B1 s X Y}}}}
        th33w2_1 {desc "o21a (A(B+C)) + or3 + a21o" insts {{o21a_1 {A1 B A2 C B1 A X s}}
                                                       {or3_1  {A A B B C C X o}}
                                                       {a21o_1 {A1 Y A2 o B1 s X Y}}}}
        th34w2_1 {desc "o31a (A(B+C+D)) + a31o (BCD + it) + or4 + a21o"
                                                insts {{o31a_1 {A1 B A2 C A3 D B1 A X t}}
                                                       {a31o_1 {A1 B A2 C A3 D B1 t X s}}
                                                       {or4_1  {A A B B C C D D X o}}
                                                       {a21o_1 {A1 Y A2 o B1 s X Y}}}}
        th24comp_1 {desc "o22a ((A+B)(C+D)) + or4 + a21o"
                                                insts {{o22a_1 {A1 A A2 B B1 C B2 D X s}}
                                                       {or4_1  {A A B B C C D D X o}}
                                                       {a21o_1 {A1 Y A2 o B1 s X Y}}}}
        thand0_1 {desc "a22o (AB+BC) + a21o (AD + it) + or4 + a21o"
                                                insts {{a22o_1 {A1 A A2 B B1 B B2 C X t}}
                                                       {a21o_1 {A1 A A2 D B1 t X s}}
                                                       {or4_1  {A A B B C C D D X o}}
                                                       {a21o_1 {A1 Y A2 o B1 s X Y}}}}
        th54w22_1 {desc "o211a (AB(C+D)) + or4 + a21o"
                                                insts {{o211a_1 {A1 C A2 D B1 A C1 B X s}}
                                                       {or4_1  {A A B B C C D D X o}}
                                                       {a21o_1 {A1 Y A2 o B1 s X Y}}}}
    }
}

proc kitcomp::get {suffix} {
    variable composites
    if {![dict exists $composites $suffix]} {error "no kit composite for $suffix"}
    return [dict get $composites $suffix]
}

proc kitcomp::kitcells {} {
    variable composites
    set l {}
    dict for {k v} $composites {
        foreach i [dict get $v insts] {lappend l [lindex $i 0]}
    }
    return [lsort -unique $l]
}

# the port list of a .subckt in a netlist file
proc kitcomp::subcktports {netlist cell} {
    set fh [open $netlist]
    set text [read $fh]
    close $fh
    if {![regexp -nocase -line "^\\.subckt\\s+$cell\\s+(.*)$" $text -> ports]} {
        error "$netlist: no .subckt $cell"
    }
    return [string trim $ports]
}

proc kitcomp::wrapper {name suffix ports netlists} {
    set c [kitcomp::get $suffix]
    set s ".subckt $name [join $ports { }]\n"
    set n 0
    foreach i [dict get $c insts] {
        lassign $i kc map
        set full sky130_fd_sc_hd__$kc
        set conn {}
        foreach p [kitcomp::subcktports [dict get $netlists $kc] $full] {
            if {$p in {VGND VNB VPB VPWR}} {
                lappend conn $p
            } elseif {[dict exists $map $p]} {
                lappend conn [dict get $map $p]
            } else {
                error "$suffix: kit $kc pin $p is not connected in the composite"
            }
        }
        append s "XK$n [join $conn { }] $full\n"
        incr n
    }
    append s ".ends $name\n"
    return $s
}
