# damage: th22ndr_1's input pfets at L 0.15 instead of 0.5 in a copy of its extracted netlist (3x stronger against the MOS-NDR load): the hold state's yb level must break the output inverter's noise margin and the levels check must fail
C=sky130_eh_sc_hd__th22ndr_1
source $ROOT/tests/damage/common.inc
sed '/sky130_fd_pr__pfet_01v8_hvt .* l=0.5$/s/l=0.5$/l=0.15/' $B/$C.rc.spice > $D/$C.rc.spice
[ $(diff $B/$C.rc.spice $D/$C.rc.spice | grep -c '^>') = 2 ] || { echo "expected to shorten exactly the two input pfets"; exit 0; }
check ndr-levels $TMPD/res cell=$C corner=tt spec=$ROOT/cells/$C/$C.tcl netlist=$D/$C.rc.spice node=yb dir=$D/levels
