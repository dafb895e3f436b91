# damage: the MOS-NDR load's peak device MN1 (nfet L 1.4, gate Y) deleted from a copy of th22ndr_1's extracted netlist: the DC sweep has no falling region and the negative-slope check must fail
C=sky130_eh_sc_hd__th22ndr_1
source $ROOT/tests/damage/common.inc
grep -v '^X[0-9]* .* sky130_fd_pr__nfet_01v8 .* l=1.4$' $B/$C.rc.spice > $D/$C.rc.spice
[ $(( $(wc -l < $B/$C.rc.spice) - $(wc -l < $D/$C.rc.spice) )) = 1 ] || { echo "expected to delete exactly one device"; exit 0; }
check ndr-sweep $TMPD/res cell=$C corner=tt spec=$ROOT/cells/$C/$C.tcl netlist=$D/$C.rc.spice node=yb dir=$D/sweep pvcr=1.5
