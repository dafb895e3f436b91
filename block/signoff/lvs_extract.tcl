# lvs_extract.tcl -- Magic extraction of a routed block from its GDS, for netgen.
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc \
#         block/signoff/lvs_extract.tcl
# env: EH_GDS  routed GDS (6_final.gds)       required
#      EH_TOP  top cell                        required
#      EH_OUT  SPICE netlist to write          required
#      EH_FLAT 1 = flatten the layout before extraction (default 0: hierarchical,
#              every standard cell is its own subckt, so netgen compares each
#              cell's devices with its reference and the block at cell level)
# prints "EXTRACT <top> <out>"; exit 0, or 2 with "EXTRACT-ERROR ..." on a problem.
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
    extract do local
    extract all
    ext2spice lvs
    ext2spice -o $out
    cd /
    file delete -force $scratch
    if {![file exists $out] || [file size $out] == 0} {fail "no netlist written to '$out'"}
    puts "EXTRACT $top $out"
}
if {[catch {main} msg]} {fail "script error: $msg"}
exit 0
