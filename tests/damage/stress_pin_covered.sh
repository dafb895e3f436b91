# damage: th22_1's first input pin under a met1 obstruction 0.14 um past its li1 (no via can land on it) in the stress block: the flow must stop at pin access (DRT-0073) on that pin, or route with violations
C=sky130_eh_sc_hd__th22_1
source $ROOT/tests/damage/common.inc
FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}
KITLEF=$FLOW_HOME/platforms/sky130hd/lef/sky130_fd_sc_hd_merged.lef
LEF=$ROOT/build/sky130_eh_sc_hd.lef
# every cell's LEF copied, the damaged one edited, merged as the library LEF is
mkdir -p $D/lefs
for c in $(cat $ROOT/build/cells.list); do cp $ROOT/build/$c/$c.lef $D/lefs/; done
tclsh $ROOT/tcl/merge_lef.tcl $D/good.lef $D/lefs/*.lef
cmp -s $D/good.lef $LEF || { echo "the copies do not merge into $LEF: the case proves nothing"; exit 0; }
PIN=$(tclsh $ROOT/tests/damage/lef_obs.tcl pin $B/$C.lef $D/$C.lef) || { echo "the LEF edit failed"; exit 0; }
cmp -s $B/$C.lef $D/$C.lef && { echo "the edit changed nothing"; exit 0; }
echo "met1 obstruction over $C/$PIN:"; diff $B/$C.lef $D/$C.lef
cp $D/$C.lef $D/lefs/$C.lef
tclsh $ROOT/tcl/merge_lef.tcl $D/damaged.lef $D/lefs/*.lef
tclsh $ROOT/block/stress/gen.tcl $LEF $KITLEF $D/stress.v || { echo "the generator failed"; exit 0; }
grep -q "^ *$C " $D/stress.v || { echo "no $C in the stress netlist: the case proves nothing"; exit 0; }
flow() {  # flow NAME LEF TARGET: the stress block's ORFS flow up to TARGET, in $D/NAME
  env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL make -f $FLOW_HOME/Makefile DESIGN_CONFIG=$ROOT/block/stress/config.mk \
      EH_ROOT=$ROOT EH_LEF=$2 EH_STRESS_V=$D/stress.v WORK_HOME=$D/$1 NUM_CORES=${NUM_CORES:-2} $3 > $D/$1.log 2>&1
}
log() { echo $D/$1/logs/sky130hd/stress/base/$2.log; }
# just inside: the undamaged block (make test's own flow of it, the same
# netlist and LEF) passed pin access and global routing
G=$ROOT/build/flow/stress/logs/sky130hd/stress/base/5_1_grt.log
cmp -s $D/stress.v $ROOT/build/stress.v || { echo "the netlist differs from build/stress.v: the case proves nothing"; exit 0; }
[ -s $G ] && grep -q "DRT-0166\] Complete pin access" $G && ! grep -q "ERROR DRT-0073" $G ||
    { echo "the undamaged block's flow ($G) did not pass pin access: the case proves nothing"; exit 0; }
echo "undamaged: 5_1_grt passed, every pin reached ($G)"
# just past: the damaged copy
if flow damaged $D/damaged.lef grt; then
  # pin access found a way: the detailed router must then end with violations
  flow damaged $D/damaged.lef route
  n=$(sed -n 's/.*Number of violations = \([0-9]*\).*/\1/p' $(log damaged 5_2_route) | tail -1)
  echo "damaged: 5_1_grt passed; 5_2_route ends with ${n:-no count} violations"
  if [ -n "$n" ] && [ "$n" -gt 0 ]; then
    echo "FAIL stress block with $C/$PIN covered: detailed routing ends with $n violations" > $TMPD/res
  elif [ "$n" = 0 ]; then
    echo "PASS stress block with $C/$PIN covered: routed to 0 violations" > $TMPD/res
  fi
else
  g=$(log damaged 5_1_grt)
  e='\[ERROR DRT-0073\]'
  grep "$e" $g
  bad=$(grep "$e" $g | grep -v "No access point for [^ /]*/$PIN ($C)\.$" | head -1)
  if ! grep -q "$e" $g; then
    echo "OTHER-FAIL stress block with $C/$PIN covered: the flow stopped before or outside pin access" > $TMPD/res
    tail -5 $D/damaged.log
  elif [ -n "$bad" ]; then
    echo "OTHER-FAIL stress block with $C/$PIN covered: pin access fails on another pin: $bad" > $TMPD/res
  else
    echo "FAIL stress block with $C/$PIN covered: pin access stops the flow (DRT-0073): $(grep -c "$e" $g) instance pins of $C/$PIN" > $TMPD/res
  fi
fi
cat $TMPD/res 2>/dev/null
