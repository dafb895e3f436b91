# damage: one input of the stress block's netlist (th22_1's B, first instance) tied to a net nothing drives: the netlist check must fail on that pin
source $ROOT/tests/damage/common.inc
KITLEF=${FLOW_HOME:-/opt/orfs/flow}/platforms/sky130hd/lef/sky130_fd_sc_hd_merged.lef
LEF=$ROOT/build/sky130_eh_sc_hd.lef
tclsh $ROOT/block/stress/gen.tcl $LEF $KITLEF $D/stress.v || { echo "the generator failed"; exit 0; }
# just inside: the generated netlist passes, or the case proves nothing
tclsh $ROOT/block/stress/check_netlist.tcl $D/good.res $D/stress.v $LEF $KITLEF > /dev/null
grep -q '^PASS' $D/good.res 2>/dev/null || { echo "the generated netlist does not pass: the case proves nothing"; exit 0; }
inst=$(sed -n 's/^ *sky130_eh_sc_hd__th22_1 \([^ ]*\) .*/\1/p' $D/stress.v | head -1)
sed "/ $inst (/s/\.B([^)]*)/.B(n_undriven)/" $D/stress.v > $D/damaged.v
cmp -s $D/stress.v $D/damaged.v && { echo "the edit changed nothing"; exit 0; }
diff $D/stress.v $D/damaged.v
tclsh $ROOT/block/stress/check_netlist.tcl $TMPD/res $D/damaged.v $LEF $KITLEF
# a FAIL for another reason than this damage is not this damage caught
if grep -q '^FAIL' $TMPD/res && ! grep -q "net n_undriven (loads $inst/B) has no driver" $TMPD/res; then
  echo "the FAIL is not the one this damage must give"
  sed -i 's/^FAIL/OTHER-FAIL/' $TMPD/res
fi
