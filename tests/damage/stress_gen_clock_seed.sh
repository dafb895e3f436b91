# damage: the stress generator seeded from the clock instead of its fixed seed: the determinism check (two runs byte-equal) must fail
source $ROOT/tests/damage/common.inc
KITLEF=${FLOW_HOME:-/opt/orfs/flow}/platforms/sky130hd/lef/sky130_fd_sc_hd_merged.lef
LEF=$ROOT/build/sky130_eh_sc_hd.lef
sed 's/^lcg_seed \$seed$/lcg_seed [clock clicks]/' $ROOT/block/stress/gen.tcl > $D/gen.tcl
cmp -s $ROOT/block/stress/gen.tcl $D/gen.tcl && { echo "the edit changed nothing"; exit 0; }
tclsh $ROOT/block/stress/check_gen.tcl $TMPD/res $D/gen.tcl $LEF $KITLEF $D/runs
if grep -q '^FAIL' $TMPD/res && ! grep -q "not deterministic" $TMPD/res; then
  echo "the FAIL is not the one this damage must give"
  sed -i 's/^FAIL/OTHER-FAIL/' $TMPD/res
fi
