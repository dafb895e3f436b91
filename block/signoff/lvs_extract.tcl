# lvs_extract.tcl -- Magic extraction of a routed block from its GDS: the LVS
# netlist for netgen, or (EH_MODE=c) the simulation netlist with parasitic C.
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc \
#         block/signoff/lvs_extract.tcl
# env: EH_GDS  routed GDS (6_final.gds)       required
#      EH_TOP  top cell                        required
#      EH_OUT  SPICE netlist to write          required
#      EH_FLAT 1 = flatten the layout before extraction (default 0: hierarchical,
#              every standard cell is its own subckt, so netgen compares each
#              cell's devices with its reference and the block at cell level)
#      EH_MODE lvs = devices and connectivity only, for netgen (default)
#              c   = the same netlist with every parasitic capacitance, to the
#                    substrate and between nets (cthresh 0: none dropped), for
#                    ngspice (block/spice/bench.tcl). Use it with EH_FLAT=1:
#                    hierarchical, Magic writes the parent's corrections of
#                    the cells' caps as negative caps (422 in ncl_add4) and
#                    took 18 s; flat, none are negative and it takes 1 s.
# prints "EXTRACT <top> <out> <mode>"; exit 0, or 2 with "EXTRACT-ERROR ..." on a problem.
proc fail {msg} {puts "EXTRACT-ERROR $msg"; exit 2}
proc main {} {
    global env
    foreach v {EH_GDS EH_TOP EH_OUT} {
        if {![info exists env($v)] || $env($v) eq ""} {fail "env $v is not set"}
    }
    set gds [file normalize $env(EH_GDS)]
    set top $env(EH_TOP)
    set out [file normalize $env(EH_OUT)]
    set flat [expr {[info exists env(EH_FLAT)] && $env(EH_FLAT) eq "1"}]
    set mode [expr {[info exists env(EH_MODE)] ? $env(EH_MODE) : "lvs"}]
    if {$mode ni {lvs c}} {fail "EH_MODE '$mode' is not lvs or c"}
    if {![file readable $gds]} {fail "GDS '$gds' not found"}
    # .ext files go to a scratch folder, not next to the GDS or the caller's cwd
    set scratch [exec mktemp -d /tmp/eh-lvsx.XXXXXXXX]
    cd $scratch
    # readonly (cells keep their GDS, no conversion for writing) is faster, but
    # a read-only top cannot be renamed, which the flat mode needs
    gds readonly [expr {$flat ? "false" : "true"}]
    # the router's via cells carry no devices: flattening them on input keeps
    # hundreds of one-net subckts out of the netlist
    gds flatglob VIA_*
    gds flatglob *_VIA*
    gds read $gds
    if {[lsearch -exact [cellname list allcells] $top] < 0} {fail "no cell '$top' in '$gds'"}
    load $top -silent
    if {$flat} {
        # flat copy under the top's own name (the subckt name netgen looks for)
        cellname rename $top ${top}__hier
        flatten $top
        load $top -silent
    }
    select top cell
    extract no all
    if {$mode eq "c"} {
        # capacitance to substrate and coupling between nets, with every
        # option Magic has by default. Not "do capacitance; do coupling" alone:
        # without the lumped-R option Magic 8.3.629 wrote every coupling C
        # 40-250x too large (th22_1 read from the library GDS: B-Y 11.96 fF
        # against 0.2475 fF with all options, as the cell's own extraction
        # from its .mag gives; 340 fF in all against 5.1 fF)
        extract do all
    }
    extract do local
    extract all
    # the lvs preset first in both modes (hierarchy, ngspice format, no
    # renaming), so the c netlist differs from the lvs one only by its caps
    ext2spice lvs
    if {$mode eq "c"} {ext2spice cthresh 0}
    # written under a temporary name: a failed run leaves no netlist behind
    file delete -force $out
    ext2spice -o $out.tmp
    if {[file exists $out.tmp]} {file rename -force $out.tmp $out}
    cd /
    file delete -force $scratch
    if {![file exists $out] || [file size $out] == 0} {fail "no netlist written to '$out'"}
    puts "EXTRACT $top $out $mode"
}
if {[catch {main} msg]} {fail "script error: $msg"}
exit 0
